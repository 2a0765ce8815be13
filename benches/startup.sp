* startup: supply ramp from zero, outputs back to common mode
.include circuits/pga.spice
.include benches/common/loads.spice

* ---- supplies and references -------------------------------------------------
* supply and reference ramp together over 1 us from 1 us
vdd   vdd 0 pwl(0 0 1u 0 2u {vdd})
vcm   vcm_s 0 0.6
rcm   vcm_s vcm 50
iref  vdd iref pwl(0 0 1u 0 2u 5u)

* ---- control levels: normal mode, code 0 ------------------------------------
* static sources in place of the controller, whose decode is combinational
vhi   hi_s 0 pwl(0 0 1u 0 2u {vdd})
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

* ---- signal pins at common mode ----------------------------------------------
vinp  inp_s 0 0.6
vinn  inn_s 0 0.6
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
* ---- ADC tracking -----------------------------------------------------------------
vsamp  samp  0 pwl(0 0 1u 0 2u {vdd})
vsampb sampb 0 0
vadc   adc_s 0 pwl(0 0 1u 0 2u {vdd})
radc   adc_s adc_samp 1k
xadcp outp topp samp sampb vdd 0 adc_input
xadcn outn topn samp sampb vdd 0 adc_input

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(outp) v(outn) v(vcm)
tran 5n 30u 0 20n uic
wrdata startup.dat v(outp) v(outn) v(vcm)
.endc
.end
