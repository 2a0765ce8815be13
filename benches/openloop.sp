* openloop: OTA gain with the ladder as its load, from the 0 dB loop gain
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

* loop gain at 0 dB over beta = 1/2 is the OTA's own gain under the ladder
* load; T = (Tv Ti - 1)/(Tv + Ti + 2) as in the loop bench
alter vzp acmag=1
alter vzn acmag=-1
ac dec 10 1 100k
let tv = -(v(vip)-v(vin))/(v(vipx)-v(vinx))
set pv = $curplot
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=1
alter izn acmag=-1
ac dec 10 1 100k
let iy = (i(vzp)-i(vzn))/2
let ti = iy/(1 - iy)
let loop = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
wrdata dm_ol loop
.endc
.end
