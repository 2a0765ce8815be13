* model_step: full-scale step on the transistors, for measure.model
* ============================================================================
* model_step.sp  deck template of measure.model
* ============================================================================
* The step and the ADC are those of the settle bench, cut short after the
* step has settled. measure.model fills in the code's select sources, the
* input levels of a 1 V differential output step, the run length and the
* output file.
.include ${header}
${cells}
.include ${root}/circuits/pga.spice
.include ${root}/benches/common/loads.spice

* ---- supplies and references -------------------------------------------------
vdd   vdd 0 {vdd}
vcm   vcm_s 0 0.6
rcm   vcm_s vcm 50
iref  vdd iref 5u

* ---- control levels: normal mode, one code ----------------------------------
* static sources in place of the controller, whose decode is combinational
vhi   hi_s 0 {vdd}
vlo   lo_s 0 0
rs0   ${sel0} ctl_sel0   1k
rs1   ${sel1} ctl_sel1   1k
rs2   ${sel2} ctl_sel2   1k
rs3   ${sel3} ctl_sel3   1k
rs4   ${sel4} ctl_sel4   1k
rfpo  lo_s ctl_fpos   1k
rfne  lo_s ctl_fneg   1k
rfco  lo_s ctl_fcom   1k
rpse  lo_s ctl_psense 1k
rpou  lo_s ctl_pout   1k
rstb  lo_s ctl_strobe 1k
rdon  lo_s ctl_done   1k

* ---- signal: step at 1.5 us, 1 ns edge ----------------------------------------
vinp  inp_s 0 pwl(0 ${low} 1.5u ${low} 1.501u ${high})
vinn  inn_s 0 pwl(0 ${high} 1.5u ${high} 1.501u ${low})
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
* ---- ADC tracking from 1 us ------------------------------------------------------
vadc   adc_s 0 pwl(0 0 0.9995u 0 1.0005u {vdd})
radc   adc_s adc_samp 1k
vsamp  samp  0 {vdd}
vsampb sampb 0 0
xadcp  outp topp samp sampb vdd 0 adc_input
xadcn  outn topn samp sampb vdd 0 adc_input

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(outp) v(outn)
tran 0.1n ${stop} 0 2n
wrdata ${out} v(outp)-v(outn)
.endc
.end
