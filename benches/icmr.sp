* icmr: OTA DC gain with the ladder as load over the input common mode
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
set vdd = "$&vh"

* DC gain at 10 Hz from the loop gain over the nominal feedback factor,
* 1/2 at 0 dB as in the openloop bench and 1/(1 + 15.849) at 24 dB, for each
* input common mode in mV
foreach code 0 4
if $code = 4
  alter vsel0 dc=0
  alter vsel4 dc=$vdd
end
set tag = "_code$code"
foreach cm 200 250 300 350 400 450 500 550 600 650 700 750 800 850 900 950 1000
  let vin_cm = $cm/1000
  alter vinp dc=vin_cm
  alter vinn dc=vin_cm
  alter vzp acmag=1
  alter vzn acmag=-1
  ac lin 1 10 10
  let tv = -(v(vip)-v(vin))/(v(vipx)-v(vinx))
  set pv = $curplot
  alter vzp acmag=0
  alter vzn acmag=0
  alter izp acmag=1
  alter izn acmag=-1
  ac lin 1 10 10
  let iy = (i(vzp)-i(vzn))/2
  let ti = iy/(1 - iy)
  let loop = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
  let gain_db = db(loop) + db(2)
  if $code = 4
    let gain_db = db(loop) + db(16.849)
  end
  echo "gain_db_at_$cm$tag = $&gain_db"
  alter izp acmag=0
  alter izn acmag=0
end
end
.endc
.end
