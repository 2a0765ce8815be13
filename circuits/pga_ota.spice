* ============================================================================
* pga_ota.spice  three-stage fully differential OTA
* ============================================================================
* Half a drives outn and half b drives outp: vip rising pulls outn down.

.subckt pga_ota vip vin outp outn vcmfb vbn vbnc1 vbnc vrc vdd vss

* ---- stage 1: input pair ---------------------------------------------------
* 25 um2 per device keeps the pair's offset near 1.1 mV sigma; 8 uA at
* L = 2 um sits in weak inversion for gm1 near 150 uS
XM1a  k1a vip tail1 vss sg13_lv_nmos w=12.5u l=2u as=4.25p ad=4.25p ps=25.7u pd=25.7u
XM1b  k1b vin tail1 vss sg13_lv_nmos w=12.5u l=2u as=4.25p ad=4.25p ps=25.7u pd=25.7u
* cascodes: the NMOS gm/gds is only 25 to 40 here, so the pair needs them
* for gain; vbnc1 rides on a replica of the tail node
XM2a  n1a vbnc1 k1a vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XM2b  n1b vbnc1 k1b vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
* tail 15 uA, three fingers of the 5 uA bias diode
XMt1  tail1 vbn vss vss sg13_lv_nmos w=7.5u l=2u ng=3 as=1.49p ad=1.9p ps=13.1u pd=8.64u

* ---- stage 1: loads with local common mode ---------------------------------
* the rhigh pair senses the node-1 common mode, so the loads act as diodes
* for common mode and as current sources for the differential signal
XM3a  n1a cm1 vdd vdd sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.7u pd=24.7u
XM3b  n1b cm1 vdd vdd sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.7u pd=24.7u
* 2 Mohm each, about the PMOS load's own ro
XRcm1a n1a cm1 vss rhigh w=0.5u l=680u b=0
XRcm1b n1b cm1 vss rhigh w=0.5u l=680u b=0

* ---- stage 2: common-source PMOS -------------------------------------------
* 1.33 x the stage-1 load at the same density gives 10 uA a side, more than
* half the tail, so node 2 follows the whole tail current through Cc2; weak
* inversion keeps 1/gm2 small against Rc
XM5a  n2a n1a vdd vdd sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u
XM5b  n2b n1b vdd vdd sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u

* ---- stage 2: loads with local common mode ---------------------------------
* 1.4 uA/um keeps the stage-3 driver near weak inversion, so it saturates
* with the low cascode source that the 0.35 V output swing allows
XM6a  n2a cm2 vss vss sg13_lv_nmos w=7u l=1u as=2.38p ad=2.38p ps=14.7u pd=14.7u
XM6b  n2b cm2 vss vss sg13_lv_nmos w=7u l=1u as=2.38p ad=2.38p ps=14.7u pd=14.7u
XRcm2a n2a cm2 vss rhigh w=0.5u l=340u b=0
XRcm2b n2b cm2 vss rhigh w=0.5u l=340u b=0

* ---- stage 3: cascoded common-source output --------------------------------
* driver mirrors the stage-2 load, 1.4 x for 14 uA a side
XM7a  c3a n2a vss vss sg13_lv_nmos w=9u l=1u as=3.06p ad=3.06p ps=18.7u pd=18.7u
XM7b  c3b n2b vss vss sg13_lv_nmos w=9u l=1u as=3.06p ad=3.06p ps=18.7u pd=18.7u
* wide short cascode keeps c3 low so the output reaches 0.35 V
XM8a  outn vbnc c3a vss sg13_lv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.7u pd=40.7u
XM8b  outp vbnc c3b vss sg13_lv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.7u pd=40.7u
* loads take their gate from the output common-mode loop
XM9a  outn vcmfb vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XM9b  outp vcmfb vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* ---- compensation: Cc2 and Rc across stage 2 -------------------------------
* Rc is a triode NMOS biased from a replica of M5, whose resistance scales
* as 1/gm2 over temperature and process, in series with a small rppd part;
* Rc - 1/gm2 then also scales as 1/gm, which holds crossover's spread down
XMza  n1a vrc za1 vss sg13_lv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMzb  n1b vrc zb1 vss sg13_lv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XRza  za1 za2 vss rppd w=1u l=10u b=0
XRzb  zb1 zb2 vss rppd w=1u l=10u b=0
* 20 pF a side puts the Rc zero near 2 MHz
XCc2a za2 n2a cap_cmim w=115u l=115u
XCc2b zb2 n2b cap_cmim w=115u l=115u

* ---- compensation: Cc1 into the stage-3 cascode, same half -----------------
* 0.3 pF; larger values lower the margin at ff_cold
XCc1a n1a c3a cap_cmim w=14u l=14u
XCc1b n1b c3b cap_cmim w=14u l=14u

.ends pga_ota
