* swing: differential output range at 0 dB, slow ramp of the input
.include circuits/pga.spice
.include benches/common/loads.spice

* ---- supplies and references -------------------------------------------------
vdd   vdd 0 {vdd}
vcm   vcm_s 0 0.6
rcm   vcm_s vcm 50
iref  vdd iref 5u

* ---- control levels: normal mode, code 0 ------------------------------------
* static sources in place of the controller, whose decode is combinational
vhi   hi_s 0 {vdd}
vlo   lo_s 0 0
rs0   hi_s ctl_sel0   1k
rs1   lo_s ctl_sel1   1k
rs2   lo_s ctl_sel2   1k
rs3   lo_s ctl_sel3   1k
rs4   lo_s ctl_sel4   1k
rfpo  lo_s ctl_fpos   1k
rfne  lo_s ctl_fneg   1k
rfco  lo_s ctl_fcom   1k
rpse  lo_s ctl_psense 1k
rpou  lo_s ctl_pout   1k
rstb  lo_s ctl_strobe 1k
rdon  lo_s ctl_done   1k

* ---- signal: differential input about 0.6 V ----------------------------------
* 0 to 1.6 V differential over 16 us, slow against the 0.5 us settling. The
* circuit is symmetric, so the negative swing mirrors the positive one.
vdiff dsrc  0 pwl(0 0 2u 0 18u 1.6 20u 1.6)
einp  inp_s 0 vol='0.6 + v(dsrc)/2'
einn  inn_s 0 vol='0.6 - v(dsrc)/2'
rinp  inp_s inp 50
rinn  inn_s inn 50

* ---- tester pins idle ----------------------------------------------------------
vfp   fp_s 0 0.6
vfn   fn_s 0 0.6
rfp   fp_s force_p 50
rfn   fn_s force_n 50
xtpp  tp_p 0 tester_pad
xtpn  tp_n 0 tester_pad

* ---- device under test and ADC tracking ---------------------------------------------
xpga  vdd 0 inp inn outp outn adc_samp vcm iref force_p force_n tp_p tp_n
+     ctl_sel0 ctl_sel1 ctl_sel2 ctl_sel3 ctl_sel4
+     ctl_fpos ctl_fneg ctl_fcom ctl_psense ctl_pout ctl_strobe ctl_done
+     strobe done pga
vsamp  samp  0 {vdd}
vsampb sampb 0 0
vadc   adc_s 0 {vdd}
radc   adc_s adc_samp 1k
xadcp outp topp samp sampb vdd 0 adc_input
xadcn outn topn samp sampb vdd 0 adc_input

.control
set num_threads=1
option method=gear reltol=1e-4
save v(outp) v(outn) v(dsrc)
tran 2n 20u 0 10n

* the swing ends where the incremental gain has fallen 1% below its value
* near zero input
linearize v(outp) v(outn) v(dsrc)
let vo = v(outp) - v(outn)
* the input ramps by 1.6 V over 16 us
let gain = deriv(vo)/0.1e6
meas tran middle find gain at=3u
let limit = 0.99*middle
meas tran swing_v find vo when gain=limit fall=1 from=3u to=18u
meas tran high_side_v find v(outp) when gain=limit fall=1 from=3u to=18u
meas tran low_side_v find v(outn) when gain=limit fall=1 from=3u to=18u
.endc
.end
