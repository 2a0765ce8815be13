* testmode: controller sequence, gains and offset read at the pads
.include circuits/pga.spice
.include benches/common/loads.spice
.include benches/common/ctrl.spice

* ---- supplies and references -------------------------------------------------
vdd   vdd 0 {vdd}
vcm   vcm_s 0 0.6
rcm   vcm_s vcm 50
iref  vdd iref 5u

* ---- controller inputs ---------------------------------------------------------
* reset held for 2 us in test mode (idle state), then the sequence with
* hold = 16 clocks a state
vclk  clk_s 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk  clk_s ctl_clk 1k
vrst  rst_s 0 pwl(0 0 2u 0 2.001u {vdd})
rrst  rst_s ctl_rst_n 1k
vten  ten_s 0 {vdd}
rten  ten_s ctl_test_en 1k
vlo   lo_s 0 0
vhi   hi_s 0 {vdd}
rg0   lo_s ctl_gain0 1k
rg1   lo_s ctl_gain1 1k
rg2   lo_s ctl_gain2 1k
rh0   lo_s ctl_hold0 1k
rh1   lo_s ctl_hold1 1k
rh2   lo_s ctl_hold2 1k
rh3   lo_s ctl_hold3 1k
rh4   hi_s ctl_hold4 1k
rh5   lo_s ctl_hold5 1k
rh6   lo_s ctl_hold6 1k
rh7   lo_s ctl_hold7 1k

* ---- signal pins open, tester force pair 25 mV about 0.6 V -----------------
vfp   fp_s 0 0.6125
vfn   fn_s 0 0.5875
rfp   fp_s force_p 50
rfn   fn_s force_n 50
xtpp  tp_p 0 tester_pad
xtpn  tp_n 0 tester_pad

* ---- device under test and ADC ---------------------------------------------------
xpga  vdd 0 inp inn outp outn vcm iref force_p force_n tp_p tp_n
+     ctl_sel0 ctl_sel1 ctl_sel2 ctl_sel3 ctl_sel4
+     ctl_fpos ctl_fneg ctl_fcom ctl_psense ctl_pout ctl_strobe ctl_done
+     strobe done pga
vsamp  samp  0 {vdd}
vsampb sampb 0 0
xadcp outp topp samp sampb vdd 0 adc_input
xadcn outn topn samp sampb vdd 0 adc_input

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(tp_p) v(tp_n) v(strobe) v(outp) v(outn)
tran 5n 40.5u 0 10n
wrdata testmode.dat v(tp_p)-v(tp_n) v(strobe)
wrdata ring.dat v(outp)-v(outn)
.endc
.end
