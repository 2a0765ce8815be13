* ============================================================================
* pga_cmfb.spice  output common-mode loop, differential-difference pairs
* ============================================================================

.subckt pga_cmfb outp outn vcm vcmfb vbn vdd vss

* ---- dividers toward vcm ---------------------------------------------------
* 780k over 220k: a full-scale output moves a pair's gate by 55 mV, so
* both pairs stay linear; 1 Mohm in all keeps the ladder the main load
XRap  outp dp  vss rhigh w=0.5u l=264u b=0
XRbp  dp   vcm vss rhigh w=0.5u l=74u  b=0
XRan  outn dn  vss rhigh w=0.5u l=264u b=0
XRbn  dn   vcm vss rhigh w=0.5u l=74u  b=0

* ---- pairs -----------------------------------------------------------------
* The divider side is 12% wider than the vcm side. The vcm side then gains
* current as the output swings either way, which lowers vcmfb at full scale
* by the 5 mV that the larger stage-3 current needs there.
XMa1  x     dp   ta vss sg13_lv_nmos w=4.48u l=1u as=1.523p ad=1.523p ps=9.64u pd=9.64u
XMa2  vcmfb vcm  ta vss sg13_lv_nmos w=4u    l=1u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
XMb1  x     dn   tb vss sg13_lv_nmos w=4.48u l=1u as=1.523p ad=1.523p ps=9.64u pd=9.64u
XMb2  vcmfb vcm  tb vss sg13_lv_nmos w=4u    l=1u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
* tails 2.8 uA each, 0.6 x the bias diode
XMta  ta vbn vss vss sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMtb  tb vbn vss vss sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---- summing diodes ----------------------------------------------------------
* the vcm side drives the output loads: a rising output common mode takes
* current from the vcm side and so from the loads
* 1.5 um at 2.8 uA runs near the density of M9 at 13.5 uA
XMy   vcmfb vcmfb vdd vdd sg13_lv_pmos w=1.5u  l=1u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
* width set in simulation to centre the idle error over the corners
XMx   x     x     vdd vdd sg13_lv_pmos w=1.73u l=1u as=0.588p ad=0.588p ps=4.14u pd=4.14u

* ---- low-frequency gain boost ------------------------------------------------
* Mc1 and Mc2 copy the x side into vcmfb, so the divider side's signal adds
* to the vcm side's and the loop gain nearly triples at DC. Rf and Cf (300 kHz)
* keep the copy out of the crossover region, where the loop stays the plain
* diode loop with its margins.
XMc1  vcmfb xf vdd vdd sg13_lv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMc2  vcmfb xf vdd vdd sg13_lv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* 2.1 Mohm and 0.26 pF
XRf   x  xf  vss rhigh w=0.5u l=700u b=0
XCf   xf vdd cap_cmim w=13u l=13u

* ---- sink for the copied current ---------------------------------------------
* Two tail units return the DC that Mc1 and Mc2 add to vcmfb. The Md
* devices run at the pair's density, so ts sits at the tail level and the
* sink units match the tails over corners.
XMd1  vcmfb vcm ts vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMd2  vcmfb vcm ts vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMd3  vcmfb vcm ts vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMd4  vcmfb vcm ts vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMts1 ts    vbn vss vss sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMts2 ts    vbn vss vss sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends pga_cmfb
