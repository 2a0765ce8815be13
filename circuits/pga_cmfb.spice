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
XMa1  x  dp  ta vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMa2  vcmfb vcm  ta vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb1  x  dn  tb vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb2  vcmfb vcm  tb vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* tails 3 uA each, 0.6 x the bias diode
XMta  ta vbn vss vss sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMtb  tb vbn vss vss sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---- summing diodes ----------------------------------------------------------
* the vcm side drives the output loads: a rising output common mode takes
* current from the vcm side and so from the loads
XMx   x  x  vdd vdd sg13_lv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMy   vcmfb vcmfb vdd vdd sg13_lv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends pga_cmfb
