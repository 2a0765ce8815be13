* openin: differential loop gain at every code with both signal inputs open
.include benches/common/loads.spice
.include benches/common/core_open.spice

* ---- supplies, references ----------------------------------------------------
vdd   vdd 0 {vdd}
vcm   vcm_s 0 0.6
rcm   vcm_s vcm 50
iref  vdd iref 5u

* ---- signal pins open, 2 pF of board and pin on each ------------------------
cinp  inp 0 2p
cinn  inn 0 2p

* ---- tester -------------------------------------------------------------------
vfp   fp_s 0 0.6
vfn   fn_s 0 0.6
rfp   fp_s force_p 50
rfn   fn_s force_n 50
xtpp  tp_p 0 tester_pad
xtpn  tp_n 0 tester_pad

* ---- ADC tracking, keeper open ----------------------------------------------------
vsamp  samp  0 {vdd}
vsampb sampb 0 0
vadc   adc_s 0 {vdd}
radc   adc_s adc_samp 1k
xadcp outp topp samp sampb vdd 0 adc_input
xadcn outn topn samp sampb vdd 0 adc_input

.control
set wr_singlescale
set wr_vecnames
op
let vh = v(vdd)
set vhi = "$&vh"

* codes 0 to 4, T = (Tv Ti - 1)/(Tv + Ti + 2) as in the loop bench
foreach code 0 1 2 3 4
  if $code = 1
    alter vsel0 dc=0
    alter vsel1 dc=$vhi
  end
  if $code = 2
    alter vsel1 dc=0
    alter vsel2 dc=$vhi
  end
  if $code = 3
    alter vsel2 dc=0
    alter vsel3 dc=$vhi
  end
  if $code = 4
    alter vsel3 dc=0
    alter vsel4 dc=$vhi
  end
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
  wrdata dm_open_$code loop
  alter izp acmag=0
  alter izn acmag=0
end
.endc
.end
