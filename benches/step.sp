* step: full-scale step at 0 dB with the ADC tracking, settling window only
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

* ---- signal: 1 V differential step at 1.5 us, 1 ns edge -----------------------
vinp  inp_s 0 pwl(0 0.35 1.5u 0.35 1.501u 0.85)
vinn  inn_s 0 pwl(0 0.85 1.5u 0.85 1.501u 0.35)
rinp  inp_s inp 50
rinn  inn_s inn 50

* ---- tester pins idle ----------------------------------------------------------
vfp   fp_s 0 0.6
vfn   fn_s 0 0.6
rfp   fp_s force_p 50
rfn   fn_s force_n 50
xtpp  tp_p 0 tester_pad
xtpn  tp_n 0 tester_pad

* ---- device under test and ADC ---------------------------------------------------
xpga  vdd 0 inp inn outp outn adc_samp vcm iref force_p force_n tp_p tp_n
+     ctl_sel0 ctl_sel1 ctl_sel2 ctl_sel3 ctl_sel4
+     ctl_fpos ctl_fneg ctl_fcom ctl_psense ctl_pout ctl_strobe ctl_done
+     strobe done pga

* ---- ADC tracking, keeper as in the settle bench ---------------------------------
* adc_samp is low until 1 us, so the keeper starts closed and holds the output
* from before the step. The record ends at 5 us, where the settle bench's
* settling window ends and its first conversion starts.
vadc   adc_s 0 pwl(0 0 0.9995u 0 1.0005u {vdd})
radc   adc_s adc_samp 1k
vsamp  samp  0 {vdd}
vsampb sampb 0 0
xadcp outp topp samp sampb vdd 0 adc_input
xadcn outn topn samp sampb vdd 0 adc_input

* preset gates of the settle bench, held off
vpre   pre  0 0
vpreb  preb 0 {vdd}
vpresp presp 0 0.85
vpresn presn 0 0.35
xprenp presp pre  topp 0   sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xprepp presp preb topp vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xprenn presn pre  topn 0   sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xprepn presn preb topn vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u

.control
set wr_singlescale
set wr_vecnames
* default solver: KLU lost the operating point of one ss_cold sample
option method=gear reltol=1e-4
save v(outp) v(outn)
tran 0.1n 5u 0 2n
wrdata step.dat v(outp)-v(outn)
.endc
.end
