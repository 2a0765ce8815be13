* testmode: controller sequence, gains and offset read at the pads
.include circuits/pga.spice
.include benches/common/loads.spice
.include benches/common/ctrl.spice

* ---- test length -------------------------------------------------------------
* base hold in clocks; the sequence lasts 1 + 48 hold clocks after reset
.param hold=32
.param tdone={8u + (1 + 48*hold)*100n}

* ---- supplies and references -------------------------------------------------
* supply and reference ramp up from zero, and the run starts from every node
* at zero (uic), the unpowered state, as the function bench does
vdd   vdd 0 pwl(0 0 1u {vdd})
vcm   vcm_s 0 0.6
rcm   vcm_s vcm 50
iref  vdd iref pwl(0 0 1u 5u)

* ---- controller inputs ---------------------------------------------------------
* reset held for 8 us in test mode (idle state) while the bias starts; outputs
* leave 45 ns after a clock edge, above the 40 ns maximum step
.param ctl_delay=45n
*
* The clock is the 10 MHz pulse with 1 ns edges written as a function of time.
* A pulse source makes each edge a breakpoint, which costs about 20 time points
* a clock; this one sets none, so its edges reach the controller at the first
* time point past each crossing, at most one maximum step late.
.param tclk=100n tedge=1n
.func clkwave(phase) {min(1, max(0, min(phase, tclk/2 + tedge - phase)/tedge))}
bclk  clk_s 0 v = {vdd}*clkwave(time - tclk*floor(time/tclk))
rclk  clk_s ctl_clk 1k
vrst  rst_s 0 pwl(0 0 8u 0 8.001u {vdd})
rrst  rst_s ctl_rst_n 1k
vten  ten_s 0 pwl(0 0 1u {vdd})
rten  ten_s ctl_test_en 1k
vlo   lo_s 0 0
rg0   lo_s ctl_gain0 1k
rg1   lo_s ctl_gain1 1k
rg2   lo_s ctl_gain2 1k
vh0   h0_s 0 {vdd*(floor(hold/1)   - 2*floor(hold/2))}
vh1   h1_s 0 {vdd*(floor(hold/2)   - 2*floor(hold/4))}
vh2   h2_s 0 {vdd*(floor(hold/4)   - 2*floor(hold/8))}
vh3   h3_s 0 {vdd*(floor(hold/8)   - 2*floor(hold/16))}
vh4   h4_s 0 {vdd*(floor(hold/16)  - 2*floor(hold/32))}
vh5   h5_s 0 {vdd*(floor(hold/32)  - 2*floor(hold/64))}
vh6   h6_s 0 {vdd*(floor(hold/64)  - 2*floor(hold/128))}
vh7   h7_s 0 {vdd*(floor(hold/128) - 2*floor(hold/256))}
rh0   h0_s ctl_hold0 1k
rh1   h1_s ctl_hold1 1k
rh2   h2_s ctl_hold2 1k
rh3   h3_s ctl_hold3 1k
rh4   h4_s ctl_hold4 1k
rh5   h5_s ctl_hold5 1k
rh6   h6_s ctl_hold6 1k
rh7   h7_s ctl_hold7 1k

* ---- signal pins open, tester force pair 25 mV about 0.6 V -----------------
vfp   fp_s 0 0.6125
vfn   fn_s 0 0.5875
rfp   fp_s force_p 50
rfn   fn_s force_n 50
xtpp  tp_p 0 tester_pad
xtpn  tp_n 0 tester_pad

* ---- device under test and ADC ---------------------------------------------------
xpga  vdd 0 inp inn outp outn adc_samp vcm iref force_p force_n tp_p tp_n
+     ctl_sel0 ctl_sel1 ctl_sel2 ctl_sel3 ctl_sel4
+     ctl_fpos ctl_fneg ctl_fcom ctl_psense ctl_pout ctl_strobe ctl_done
+     strobe done pga
vsamp  samp  0 {vdd}
vsampb sampb 0 0
* keeper open while the ADC tracks
vadc   adc_s 0 {vdd}
radc   adc_s adc_samp 1k
xadcp outp topp samp sampb vdd 0 adc_input
xadcn outn topn samp sampb vdd 0 adc_input

* maximum step 40 ns, below the controller's 45 ns output delay, and at least
* one time point in each half clock
.tran 5n {tdone + 5.2u} 0 40n uic

.control
set wr_singlescale
set wr_vecnames
* convabsstep above the supply lets a bridge input take a clock edge in one
* Newton step, and xtrtol keeps the usual truncation tolerance of 7, which
* XSPICE otherwise cuts to 1 for any deck with a code model
option method=gear reltol=1e-4 klu convabsstep=2
set xtrtol=7
save v(tp_p) v(tp_n) v(strobe) v(outp) v(outn) v(done)
run
wrdata testmode.dat v(tp_p)-v(tp_n) v(strobe)
wrdata ring.dat v(outp)-v(outn)
wrdata done.dat v(outp)-v(outn) v(done)
.endc
.end
