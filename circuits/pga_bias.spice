* ============================================================================
* pga_bias.spice  wide-swing cascode bias and Rc replica
* ============================================================================

.subckt pga_bias iref vcm vbn vbnc1 vbnc vrc vdd vss

* ---- reference diode -------------------------------------------------------
* 5 uA at 2 uA/um and L = 2 um, the unit every NMOS mirror scales from
XMb1  iref iref vss vss sg13_lv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* ---- mirror gate filter ----------------------------------------------------
* 50 kohm and 1 pF (3 MHz) keep pin noise and coupling off every mirror gate
XRf   iref vbn  vss rppd w=1u l=190u b=0
XCf   vbn  vss  cap_cmim w=26u l=26u

* ---- PMOS mirror -----------------------------------------------------------
XMb2  vbp  vbn  vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp1  vbp  vbp  vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- cascode gate ----------------------------------------------------------
* self-cascode stack: Mc1 matches the output cascode's density, and Mc2 in
* triode lifts it by the 0.2 to 0.3 V that the stage-3 driver and the 70 mV
* across its degeneration need. L = 4 um left the driver at its saturation
* edge at a 0.35 V output and the full-scale common-mode error at 10.2 mV at
* ff_cold
XMp2  vbnc vbp  vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc1  vbnc vbnc sc1 vss sg13_lv_nmos w=2.9u l=0.5u as=0.99p ad=0.99p ps=6.48u pd=6.48u
XMc2  sc1  vbnc vss vss sg13_lv_nmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- Rc replica ------------------------------------------------------------
* Mr1 copies the stage-1 PMOS load at its density, so r1 sits at the node-1
* level; the NMOS diode Mr2 on top of it sets the triode Rc devices' Vgs,
* whose weak-inversion conductance then scales with the replica current
XMr4  vrc  vbp  vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr2  vrc  vrc  r1  vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr1  r1   r1   vdd vdd sg13_lv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* sinks both the diode and the replica current, 5 uA. A whole unit of the
* reference diode follows the tail over process; a 1 um wide device drifted
* by 27% between ss and ff and moved Rc with it
XMb3  r1   vbn  vss vss sg13_lv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* ---- input cascode gate ----------------------------------------------------
* Mq2 copies an input device at vcm, so q follows the tail node over
* corners, and the rppd drop gives the pair its Vds. The gain peaks near
* vbnc1 = 0.82 V at every corner, a plateau of about 30 mV at 85 C. rppd
* holds the drop to 10% over its corners, where rhigh moved vbnc1 by 70 mV
* and cost 6 dB at slow MOS with best-case resistors, 85 C
XMq1  q     vbn   vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq2  vdd   vcm   q   vss sg13_lv_nmos w=1.67u l=2u as=0.57p ad=0.57p ps=4.02u pd=4.02u
XRq   sq3   q     vss rppd w=0.5u l=360u b=0
XMq3  vbnc1 vbnc1 sq3 vss sg13_lv_nmos w=1.07u l=0.5u as=0.36p ad=0.36p ps=2.82u pd=2.82u
XMq4  vbnc1 vbp   vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- wire estimates ------------------------------------------------------------
* One capacitor to vss per routed net: 0.1 fF per um of expected Metal2 route
* and 0.3 fF per via stack. Nets under 10 um of route are left out.
* bias lines to the OTA and the common-mode loop
cw_vbn      vbn       vss 17.4f
cw_vbnc1    vbnc1     vss 10.9f
cw_vbnc     vbnc      vss 10.9f
cw_vrc      vrc       vss 10.9f
* reference pin and local mirror gates
cw_iref     iref      vss 5.6f
cw_vbp      vbp       vss 5.5f
cw_r1       r1        vss 2.1f
cw_q        q         vss 2.1f
cw_vcm      vcm       vss 8.6f

.ends pga_bias
