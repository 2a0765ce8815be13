* loop: differential and common-mode loop gain, Middlebrook double injection
.include benches/common/loads.spice
.include benches/common/core_open.spice

* ---- supplies, references, signal pins -------------------------------------
vdd   vdd 0 {vdd}
vcm   vcm_s 0 0.6
rcm   vcm_s vcm 50
iref  vdd iref 5u
vinp  inp_s 0 0.6
vinn  inn_s 0 0.6
rinp  inp_s inp 50
rinn  inn_s inn 50

* ---- tester -------------------------------------------------------------------
vfp   fp_s 0 0.6
vfn   fn_s 0 0.6
rfp   fp_s force_p 50
rfn   fn_s force_n 50
xtpp  tp_p 0 tester_pad
xtpn  tp_n 0 tester_pad

* ---- ADC ------------------------------------------------------------------------
vsamp  samp  0 {vdd}
vsampb sampb 0 0
* keeper open while the ADC tracks
vadc   adc_s 0 {vdd}
radc   adc_s adc_samp 1k
xadcp outp topp samp sampb vdd 0 adc_input
xadcn outn topn samp sampb vdd 0 adc_input

.control
set wr_singlescale
set wr_vecnames
option klu
op
let vh = v(vdd)
set vhi = "$&vh"

* scenarios at code 0: 1 ADC tracking, 2 ADC converting with the keeper
* closed, 8 outputs open (ADC converting, keeper open, as at power-up before
* adc_samp is defined); 3 to 6 codes 1 to 4 with the ADC tracking; 7 code 4
* driven through the force gates with the pads on the outputs
foreach sc 1 2 8 3 4 5 6 7

* ---- operating condition ----------------------------------------------------
  if $sc = 2
    alter vsamp dc=0
    alter vsampb dc=$vhi
    alter vadc dc=0
  end
  if $sc = 8
    alter vadc dc=$vhi
  end
  if $sc = 3
    alter vsamp dc=$vhi
    alter vsampb dc=0
    alter vsel0 dc=0
    alter vsel1 dc=$vhi
  end
  if $sc = 4
    alter vsel1 dc=0
    alter vsel2 dc=$vhi
  end
  if $sc = 5
    alter vsel2 dc=0
    alter vsel3 dc=$vhi
  end
  if $sc = 6
    alter vsel3 dc=0
    alter vsel4 dc=$vhi
  end
  if $sc = 7
    alter rinp 1e12
    alter rinn 1e12
    alter vfpos dc=$vhi
    alter vpout dc=$vhi
  end

* ---- differential loop ------------------------------------------------------
* T = (Tv Ti - 1)/(Tv + Ti + 2); Ti uses the current leaving the load side
* through the series source, so a passive split gives T = 0
  alter vzp acmag=1
  alter vzn acmag=-1
  ac dec 20 10 1g
  let tv = -(v(vip)-v(vin))/(v(vipx)-v(vinx))
  set pv = $curplot
  alter vzp acmag=0
  alter vzn acmag=0
  alter izp acmag=1
  alter izn acmag=-1
  ac dec 20 10 1g
  let iy = (i(vzp)-i(vzn))/2
  let ti = iy/(1 - iy)
  let loop = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
  wrdata dm_$sc loop
  alter izp acmag=0
  alter izn acmag=0

* ---- common-mode loop -------------------------------------------------------
  if $sc = 1 or $sc = 2 or $sc = 8
    alter vzc acmag=1
    ac dec 20 10 1g
    let tv = -v(vcmfb)/v(vcmfbx)
    set pv = $curplot
    alter vzc acmag=0
    alter izc acmag=1
    ac dec 20 10 1g
    let iy = i(vzc)
    let ti = iy/(1 - iy)
    let loop = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
    wrdata cm_$sc loop
    alter izc acmag=0
  end

* ---- local common-mode loops, broken at the load gates -------------------------
  if $sc = 1 or $sc = 2
    foreach stage 1 2
      alter vz$stage acmag=1
      ac dec 20 10 1g
      let tv = -v(cm$stage)/v(cm{$stage}x)
      set pv = $curplot
      alter vz$stage acmag=0
      alter iz$stage acmag=1
      ac dec 20 10 1g
      let iy = i(vz$stage)
      let ti = iy/(1 - iy)
      let loop = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
      wrdata cm{$stage}_$sc loop
      alter iz$stage acmag=0
    end
  end
end
.endc
.end
