* function: settled gain at every code, normal mode, clock stopped
.include circuits/pga.spice
.include benches/common/loads.spice
.include benches/common/ctrl.spice

* ---- supplies and references -------------------------------------------------
* supply and reference ramp up from zero, and the run starts from every node
* at zero (uic), the unpowered state; the first code starts 6 us later. An
* operating point at zero supply has floating islands at -40 C, whose only
* path to ground is off-state leakage.
.param t0=6u
vdd   vdd 0 pwl(0 0 1u {vdd})
vcm   vcm_s 0 0.6
rcm   vcm_s vcm 50
iref  vdd iref pwl(0 0 1u 5u)

* ---- controller inputs, clock stopped ----------------------------------------
* gain steps 0 to 4 every 6 us with clk low; outputs 25 ns after an input,
* above the 20 ns maximum step
.param ctl_delay=25n
vclk  clk_s   0 0
rclk  clk_s   ctl_clk 1k
vrst  rst_s   0 pwl(0 0 1u {vdd})
rrst  rst_s   ctl_rst_n 1k
vten  ten_s   0 0
rten  ten_s   ctl_test_en 1k
vg0   g0_s 0 pwl(0 0 {t0+6u} 0 {t0+6.001u} {vdd} {t0+12u} {vdd} {t0+12.001u} 0
+ {t0+18u} 0 {t0+18.001u} {vdd} {t0+24u} {vdd} {t0+24.001u} 0)
vg1   g1_s 0 pwl(0 0 {t0+12u} 0 {t0+12.001u} {vdd} {t0+24u} {vdd} {t0+24.001u} 0)
vg2   g2_s 0 pwl(0 0 {t0+24u} 0 {t0+24.001u} {vdd})
rg0   g0_s ctl_gain0 1k
rg1   g1_s ctl_gain1 1k
rg2   g2_s ctl_gain2 1k
vhold hold_s 0 0
rh0   hold_s ctl_hold0 1k
rh1   hold_s ctl_hold1 1k
rh2   hold_s ctl_hold2 1k
rh3   hold_s ctl_hold3 1k
rh4   hold_s ctl_hold4 1k
rh5   hold_s ctl_hold5 1k
rh6   hold_s ctl_hold6 1k
rh7   hold_s ctl_hold7 1k

* ---- signal: +0.5 V then -0.5 V of differential output at each code ----------
* a is the differential input, so each output swings 0.35 to 0.85 V
.param a0=0.5 a1={0.5/1.99526} a2={0.5/3.98107} a3={0.5/7.94328} a4={0.5/15.8489}
vinp  inp_s 0 pwl(0 0.6 {t0} 0.6 {t0+0.01u} {0.6+a0/2} {t0+3u} {0.6+a0/2} {t0+3.01u} {0.6-a0/2} {t0+6u} {0.6-a0/2}
+ {t0+6.01u} {0.6+a1/2} {t0+9u} {0.6+a1/2} {t0+9.01u} {0.6-a1/2} {t0+12u} {0.6-a1/2}
+ {t0+12.01u} {0.6+a2/2} {t0+15u} {0.6+a2/2} {t0+15.01u} {0.6-a2/2} {t0+18u} {0.6-a2/2}
+ {t0+18.01u} {0.6+a3/2} {t0+21u} {0.6+a3/2} {t0+21.01u} {0.6-a3/2} {t0+24u} {0.6-a3/2}
+ {t0+24.01u} {0.6+a4/2} {t0+27u} {0.6+a4/2} {t0+27.01u} {0.6-a4/2})
vinn  inn_s 0 pwl(0 0.6 {t0} 0.6 {t0+0.01u} {0.6-a0/2} {t0+3u} {0.6-a0/2} {t0+3.01u} {0.6+a0/2} {t0+6u} {0.6+a0/2}
+ {t0+6.01u} {0.6-a1/2} {t0+9u} {0.6-a1/2} {t0+9.01u} {0.6+a1/2} {t0+12u} {0.6+a1/2}
+ {t0+12.01u} {0.6-a2/2} {t0+15u} {0.6-a2/2} {t0+15.01u} {0.6+a2/2} {t0+18u} {0.6+a2/2}
+ {t0+18.01u} {0.6-a3/2} {t0+21u} {0.6-a3/2} {t0+21.01u} {0.6+a3/2} {t0+24u} {0.6+a3/2}
+ {t0+24.01u} {0.6-a4/2} {t0+27u} {0.6-a4/2} {t0+27.01u} {0.6+a4/2})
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
option method=gear reltol=1e-4
save v(inp) v(inn) v(outp) v(outn)
tran 2n 36u 0 20n uic
linearize v(inp) v(inn) v(outp) v(outn)
let vind = v(inp)-v(inn)
let voutd = v(outp)-v(outn)
echo "code vin vout" > function.dat
let k = 0
while k < 5
  let p1 = (6u + k*6u + 2.7u)/2n
  let p2 = (6u + k*6u + 3u)/2n
  let n1 = (6u + k*6u + 5.7u)/2n
  let n2 = (6u + k*6u + 6u)/2n
  let vin = mean(vind[p1,p2]) - mean(vind[n1,n2])
  let vout = mean(voutd[p1,p2]) - mean(voutd[n1,n2])
  echo "$&k $&vin $&vout" >> function.dat
  let k = k + 1
end
.endc
.end
