* conversion: full-scale change at 24 dB through ADC conversion and track cycles
.include circuits/pga.spice
.include benches/common/loads.spice

* ---- supplies and references -------------------------------------------------
vdd   vdd 0 {vdd}
vcm   vcm_s 0 0.6
rcm   vcm_s vcm 50
vref  vref 0 {vdd}
iref  vref iref 5u

* ---- control levels: normal mode, code 4 ------------------------------------
vhi   hi_s 0 {vdd}
vlo   lo_s 0 0
rs0   lo_s ctl_sel0   1k
rs1   lo_s ctl_sel1   1k
rs2   lo_s ctl_sel2   1k
rs3   lo_s ctl_sel3   1k
rs4   hi_s ctl_sel4   1k
rfpo  lo_s ctl_fpos   1k
rfne  lo_s ctl_fneg   1k
rfco  lo_s ctl_fcom   1k
rpse  lo_s ctl_psense 1k
rpou  lo_s ctl_pout   1k
rstb  lo_s ctl_strobe 1k
rdon  lo_s ctl_done   1k

* ---- signal: full-scale change each way, at the start of a track phase -------
* 15.8 mV a side is 0.5 V a side at the outputs of the 24 dB code
.param vs=0.0158
vinp  inp_s 0 pwl(0 {0.6-vs} 7u {0.6-vs} 7.001u {0.6+vs} 17u {0.6+vs} 17.001u {0.6-vs})
vinn  inn_s 0 pwl(0 {0.6+vs} 7u {0.6+vs} 7.001u {0.6-vs} 17u {0.6-vs} 17.001u {0.6+vs})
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

* ---- ADC: 1 us conversion, 1 us track, samples taken at 2, 4, 6 ... us ----------
* adc_samp falls on the same edge as the ADC's switch opens, the latest that
* the keeper allows. The change at 7 us leaves the keeper holding the old
* sample when it closes at 8 us, the largest kick; the sample at 10 us must
* match the settled one at 16 us, and likewise at 20 and 26 us.
* track = 1 holds adc_samp high and the ADC's switch closed throughout.
.param track=0
vadc   adc_s 0 pulse({vdd} {vdd*track} 2u 1n 1n 999n 2u)
radc   adc_s adc_samp 1k
vsamp  samp  0 pulse({vdd} {vdd*track} 2u 1n 1n 999n 2u)
vsampb sampb 0 pulse(0 {vdd*(1-track)} 2u 1n 1n 999n 2u)
xadcp outp topp samp sampb vdd 0 adc_input
xadcn outn topn samp sampb vdd 0 adc_input

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 klu
save v(outp) v(outn) v(topp) v(topn) v(xpga.xkeep.kp) v(xpga.xkeep.kn)
* the last reading is at 26.02 us
tran 0.5n 26.03u 0 5n
wrdata conversion.dat v(outp)-v(outn) v(topp)-v(topn)

* held samples, 20 ns after each switch opens
let held = v(topp)-v(topn)
let out = v(outp)-v(outn)
let kept = v(xpga.xkeep.kp)-v(xpga.xkeep.kn)
meas tran rise_hit find held at=10.02u
meas tran rise_ref find held at=16.02u
meas tran fall_hit find held at=20.02u
meas tran fall_ref find held at=26.02u
let rise_err_mv = 1000*(rise_hit - rise_ref)
let fall_err_mv = 1000*(fall_hit - fall_ref)
let kick_24db_mv = abs(rise_err_mv)
if abs(fall_err_mv) > kick_24db_mv
  let kick_24db_mv = abs(fall_err_mv)
end

* kick: keeper's held difference against the output as the keeper closes
meas tran out_close find out at=7.999u
meas tran kept_close find kept at=7.999u
let kick_step_mv = 1000*abs(out_close - kept_close)
echo "rise_err_mv = $&rise_err_mv"
echo "fall_err_mv = $&fall_err_mv"
echo "kick_step_mv = $&kick_step_mv"
echo "kick_24db_mv = $&kick_24db_mv"

* ---- the same step with the ADC tracking throughout -------------------------
* No conversion and no kick, so the samples at the same instants hold the
* step's own settling error.
alterparam track=1
reset
* reset drops the options set above
option method=gear reltol=1e-4 klu
save v(topp) v(topn)
tran 0.5n 26.03u 0 20n
let held = v(topp)-v(topn)
meas tran step_rise_hit find held at=10.02u
meas tran step_rise_ref find held at=16.02u
meas tran step_fall_hit find held at=20.02u
meas tran step_fall_ref find held at=26.02u
let step_rise_err_mv = 1000*(step_rise_hit - step_rise_ref)
let step_fall_err_mv = 1000*(step_fall_hit - step_fall_ref)
let step_24db_mv = abs(step_rise_err_mv)
if abs(step_fall_err_mv) > step_24db_mv
  let step_24db_mv = abs(step_fall_err_mv)
end
echo "step_rise_err_mv = $&step_rise_err_mv"
echo "step_fall_err_mv = $&step_fall_err_mv"
echo "step_24db_mv = $&step_24db_mv"
.endc
.end
