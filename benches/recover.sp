* recover: code change each way and recovery from overload at 24 dB
.include circuits/pga.spice
.include benches/common/loads.spice

* ---- supplies and references -------------------------------------------------
vdd   vdd 0 {vdd}
vcm   vcm_s 0 0.6
rcm   vcm_s vcm 50
vref  vref 0 {vdd}
iref  vref iref 5u

* ---- control levels: normal mode ----------------------------------------------
* code 0 to 4 at 1.5 us and back at 5 us, 1 ns edges, with the clock stopped
vhi   hi_s 0 {vdd}
vlo   lo_s 0 0
vc0   c0_s 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 5u 0 5.001u {vdd} 6.5u {vdd} 6.501u 0)
vc4   c4_s 0 pwl(0 0 1.5u 0 1.501u {vdd} 5u {vdd} 5.001u 0 6.5u 0 6.501u {vdd})
rs0   c0_s ctl_sel0   1k
rs1   lo_s ctl_sel1   1k
rs2   lo_s ctl_sel2   1k
rs3   lo_s ctl_sel3   1k
rs4   c4_s ctl_sel4   1k
rfpo  lo_s ctl_fpos   1k
rfne  lo_s ctl_fneg   1k
rfco  lo_s ctl_fcom   1k
rpse  lo_s ctl_psense 1k
rpou  lo_s ctl_pout   1k
rstb  lo_s ctl_strobe 1k
rdon  lo_s ctl_done   1k

* ---- signal: 25 mV through the code changes, then twice full scale at 24 dB ----
* 126 mV differential from 9 to 10 us drives the outputs to their limits
vinp  inp_s 0 pwl(0 0.6125 8.5u 0.6125 8.501u 0.6 9u 0.6 9.001u 0.6631 10u 0.6631 10.001u 0.6)
vinn  inn_s 0 pwl(0 0.5875 8.5u 0.5875 8.501u 0.6 9u 0.6 9.001u 0.5369 10u 0.5369 10.001u 0.6)
rinp  inp_s inp 50
rinn  inn_s inn 50

* ---- tester pins idle ----------------------------------------------------------
vfp   fp_s 0 0.6
vfn   fn_s 0 0.6
rfp   fp_s force_p 50
rfn   fn_s force_n 50
xtpp  tp_p 0 tester_pad
xtpn  tp_n 0 tester_pad

* ---- device under test, ADC tracking ----------------------------------------------
xpga  vdd 0 inp inn outp outn adc_samp vcm iref force_p force_n tp_p tp_n
+     ctl_sel0 ctl_sel1 ctl_sel2 ctl_sel3 ctl_sel4
+     ctl_fpos ctl_fneg ctl_fcom ctl_psense ctl_pout ctl_strobe ctl_done
+     strobe done pga
vadc   adc_s 0 {vdd}
radc   adc_s adc_samp 1k
vsamp  samp  0 {vdd}
vsampb sampb 0 0
xadcp outp topp samp sampb vdd 0 adc_input
xadcn outn topn samp sampb vdd 0 adc_input

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(outp) v(outn)
tran 0.5n 18u 0 2n
wrdata recover.dat v(outp)-v(outn)
.endc
.end
