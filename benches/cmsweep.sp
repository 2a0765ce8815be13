* cmsweep: output common mode over a full-scale sweep at 0 dB
.include benches/common/loads.spice
.include benches/common/core_open.spice

* ---- supplies, references, signal pins -------------------------------------
vdd   vdd 0 {vdd}
vcm   vcm_s 0 0.6
rcm   vcm_s vcm 50
iref  vdd iref 5u
* inn mirrors inp about 0.6 V, so one sweep spans the differential range
vinp  inp_s 0 0.6
binn  inn_s 0 v=1.2-v(inp_s)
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

* ---- common-mode error over +-0.5 V of differential output ------------------
dc vinp 0.35 0.85 0.01
let cm = (v(outp)+v(outn))/2 - v(vcm)
wrdata cm.dat cm

* ---- common-mode loop at full scale -----------------------------------------
* T = (Tv Ti - 1)/(Tv + Ti + 2) as in the loop bench
alter vinp dc=0.85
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
wrdata cm_fs loop
.endc
.end
