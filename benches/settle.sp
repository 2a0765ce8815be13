* settle: full-scale step at 0 dB, then an ADC reconnect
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

* ---- signal: 1 V differential step at 1.5 us and back at 5.5 us, 1 ns edges ----
vinp  inp_s 0 pwl(0 0.35 1.5u 0.35 1.501u 0.85 5.5u 0.85 5.501u 0.35)
vinn  inn_s 0 pwl(0 0.85 1.5u 0.85 1.501u 0.35 5.5u 0.35 5.501u 0.85)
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
* ---- ADC: track, convert with the keeper, track again ----------------------------
* adc_samp is low until 1 us, so the keeper starts closed and holds the output
* from before the step, as after a conversion. The step settles with the ADC
* tracking until 5 us, so the slow tail has died out. A conversion from 5 to
* 5.5 us lets the keeper follow the settled output, and the input steps back
* on the 5.5 us track edge. The keeper then holds the old full scale for 1 us
* while the output moves by 1 V, and closes on it at 6.5 us, the worst
* conversion kick. The ADC's switch opens on the same edges as adc_samp
* falls, the latest that the keeper allows. The ADC's capacitors are preset
* through transmission gates to the opposite full-scale sample and
* reconnected, with the keeper opening, at 8.5 us.
vadc   adc_s 0 pwl(0 0 0.9995u 0 1.0005u {vdd} 4.9995u {vdd} 5.0005u 0 5.4995u 0 5.5005u {vdd}
+                 6.4995u {vdd} 6.5005u 0 8.4995u 0 8.5005u {vdd})
radc   adc_s adc_samp 1k
vsamp  samp  0 pwl(0 {vdd} 5u {vdd} 5.001u 0 5.5u 0 5.501u {vdd} 6.5u {vdd} 6.501u 0 8.5u 0 8.501u {vdd})
vsampb sampb 0 pwl(0 0 5u 0 5.001u {vdd} 5.5u {vdd} 5.501u 0 6.5u 0 6.501u {vdd} 8.5u {vdd} 8.501u 0)
xadcp outp topp samp sampb vdd 0 adc_input
xadcn outn topn samp sampb vdd 0 adc_input

* preset gates, on from 6.6 to 8.4 us, to +0.5 V against the -0.5 V output
vpre   pre  0 pwl(0 0 6.6u 0 6.601u {vdd} 8.4u {vdd} 8.401u 0)
vpreb  preb 0 pwl(0 {vdd} 6.6u {vdd} 6.601u 0 8.4u 0 8.401u {vdd})
vpresp presp 0 0.85
vpresn presn 0 0.35
xprenp presp pre  topp 0   sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xprepp presp preb topp vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xprenn presn pre  topn 0   sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xprepn presn preb topn vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 klu
save v(outp) v(outn) v(vdd) v(adc_samp) v(xpga.xkeep.en) v(xpga.xkeep.kp) v(xpga.xkeep.kn) v(topp) v(topn)
tran 0.1n 10.9u 0 2n
wrdata settle.dat v(outp)-v(outn)

* kick: output against the keeper's held difference as the keeper closes
let out = v(outp)-v(outn)
let kept = v(xpga.xkeep.kp)-v(xpga.xkeep.kn)
meas tran out_close find out at=6.499u
meas tran kept_close find kept at=6.499u
let kick_step_mv = 1000*(out_close - kept_close)

* presets, just before the ADC's switch closes again
meas tran top_p_held find v(topp) at=8.499u
meas tran top_n_held find v(topn) at=8.499u
let preset_p_v = top_p_held
let preset_n_v = top_n_held

* keeper delay at the kick, adc_samp falling to the keeper's NMOS gate rising,
* both at vdd/2
let half = v(vdd)[0]/2
meas tran keeper_delay_s trig v(adc_samp) val=$&half fall=1 td=6.4u targ v(xpga.xkeep.en) val=$&half rise=1 td=6.4u
let keeper_delay_ns = keeper_delay_s*1e9
echo "kick_step_mv = $&kick_step_mv"
echo "preset_p_v = $&preset_p_v"
echo "preset_n_v = $&preset_n_v"
echo "keeper_delay_ns = $&keeper_delay_ns"
.endc
.end
