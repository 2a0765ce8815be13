* ============================================================================
* pga_ota.spice  three-stage fully differential OTA
* ============================================================================
* Half a drives outn and half b drives outp: vip rising pulls outn down.
* Wide devices are split into fingers of 8 um or less. The kit's PSP model
* loses current on single lv PMOS fingers wider than about 16 um, and the
* lv NMOS current density changes with finger width. Junction areas follow
* the drawn core, where XM1, XM3 and XM5 are each two units that share no
* diffusion with the other half.

* The sense ends of the two local common-mode loops (cm1s, cm2s) and the load
* gates that they drive (cm1, cm2) are separate ports, tied at the top level,
* so that a bench can break each loop at the load gates.

.subckt pga_ota vip vin outp outn vcmfb vbn vbnc1 vbnc vrc cm1s cm1 cm2s cm2 vdd vss

* ---- stage 1: input pair ---------------------------------------------------
* 32 um2 per device, above the 25 um2 that the offset needs, trims the
* pair's flicker noise; at 10 uA and W/L = 32 the pair sits near weak
* inversion, gm1 near 240 uS at tt
XM1a  k1a vip tail1 vss sg13_lv_nmos w=32u l=1u ng=4 as=10.88p ad=6.08p ps=66.72u pd=33.52u
XM1b  k1b vin tail1 vss sg13_lv_nmos w=32u l=1u ng=4 as=10.88p ad=6.08p ps=66.72u pd=33.52u
* cascodes: the NMOS gm/gds is only 25 to 40 here, so the pair needs them
* for gain; vbnc1 rides on a replica of the tail node
XM2a  n1a vbnc1 k1a vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XM2b  n1b vbnc1 k1b vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
* tail 20 uA, four fingers of the 5 uA bias diode
XMt1  tail1 vbn vss vss sg13_lv_nmos w=10u l=2u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u

* ---- stage 1: loads with local common mode ---------------------------------
* the rhigh pair senses the node-1 common mode, so the loads act as diodes
* for common mode and as current sources for the differential signal
* 24u/2u: four times the gate area of a 12u/1u load cuts its flicker noise,
* the largest term at node 1, by four at the same gm
XM3a  n1a cm1 vdd vdd sg13_lv_pmos w=24u l=2u ng=4 as=8.16p ad=4.56p ps=50.72u pd=25.52u
XM3b  n1b cm1 vdd vdd sg13_lv_pmos w=24u l=2u ng=4 as=8.16p ad=4.56p ps=50.72u pd=25.52u
* 4 Mohm each, twice the PMOS load's own ro, so node 1 keeps its gain at
* 85 C and best-case rhigh. Each is two pieces in series, as it is drawn in
* segments, so that the model does not lump half its capacitance on node 1.
* 8 Mohm at node 1 put a notch below 0 dB in the common-mode loop at ss_cold
XRcm1a1 n1a m1a1 vss rhigh w=0.5u l=680u b=0
XRcm1a2 m1a1 cm1s vss rhigh w=0.5u l=680u b=0
XRcm1b1 n1b m1b1 vss rhigh w=0.5u l=680u b=0
XRcm1b2 m1b1 cm1s vss rhigh w=0.5u l=680u b=0
* 0.5 pF lead across the cm1s half of each sense resistor puts a zero
* near the crossover of the stage-1 loop, whose gain of 100 to 150 against
* the node-1 and cm1 poles gave 32 deg at ss_cold. The node-1 half keeps the
* lead 2 Mohm away from node 1, so the differential margin does not move.
* A larger lead speeds the loop up and worsens the slow residue of the
* full-scale step
XCl1a m1a1 cm1s cap_cmim w=18.2u l=18.2u
XCl1b m1b1 cm1s cap_cmim w=18.2u l=18.2u

* ---- stage 2: common-source PMOS -------------------------------------------
* 12.4 uA a side, more than half the tail, so node 2 follows the whole tail
* current through Cc2. L = 1 um keeps the gate load on node 1 small, since
* it sets the pole with Rc; the ratio to the 2 um load stays within 3% of
* its tt value over the corners
XM5a  n2a n1a vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XM5b  n2b n1b vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u

* ---- stage 2: loads with local common mode ---------------------------------
* 1.8 uA/um keeps the stage-3 driver near weak inversion, so it saturates
* with the low cascode source that the 0.35 V output swing allows
XM6a  n2a cm2 s6a vss sg13_lv_nmos w=7u l=1u as=2.38p ad=2.38p ps=14.7u pd=14.7u
XM6b  n2b cm2 s6b vss sg13_lv_nmos w=7u l=1u as=2.38p ad=2.38p ps=14.7u pd=14.7u
* 2 Mohm each, for the same reason as at node 1, in two halves with a
* 1 pF lead across the cm2s half, which lifts both local loops' margins
* by 10 to 15 deg
XRcm2a1 n2a m2a1 vss rhigh w=0.5u l=340u b=0
XRcm2a2 m2a1 cm2s vss rhigh w=0.5u l=340u b=0
XRcm2b1 n2b m2b1 vss rhigh w=0.5u l=340u b=0
XRcm2b2 m2b1 cm2s vss rhigh w=0.5u l=340u b=0
XCl2a m2a1 cm2s cap_cmim w=25.8u l=25.8u
XCl2b m2b1 cm2s cap_cmim w=25.8u l=25.8u
* same degeneration as the driver, so the pair stays a 1:1 mirror
XRs6a s6a vss vss rppd w=1u l=22u b=0
XRs6b s6b vss vss rppd w=1u l=22u b=0

* ---- stage 3: cascoded common-source output --------------------------------
* driver mirrors the stage-2 load 1:1, 12 uA a side
XM7a  c3a n2a s7a vss sg13_lv_nmos w=7u l=1u as=2.38p ad=2.38p ps=14.7u pd=14.7u
XM7b  c3b n2b s7b vss sg13_lv_nmos w=7u l=1u as=2.38p ad=2.38p ps=14.7u pd=14.7u
* 5.7 kohm cuts the driver's gm by about half and much of its spread over
* temperature, so the same crossover takes a larger Rc against a smaller
* Cc2, with less Cc2 plate capacitance on n2 and za2, and the stage-2 and
* stage-3 noise seen at the input falls with it
XRs7a s7a vss vss rppd w=1u l=22u b=0
XRs7b s7b vss vss rppd w=1u l=22u b=0
* wide short cascode keeps c3 low so the output reaches 0.35 V
XM8a  outn vbnc c3a vss sg13_lv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.7u pd=40.7u
XM8b  outp vbnc c3b vss sg13_lv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.7u pd=40.7u
* loads take their gate from the output common-mode loop; sized to the
* driver current so that the loop's pairs balance at tt
XM9a  outn vcmfb vdd vdd sg13_lv_pmos w=7.1u l=1u as=2.41p ad=2.41p ps=14.88u pd=14.88u
XM9b  outp vcmfb vdd vdd sg13_lv_pmos w=7.1u l=1u as=2.41p ad=2.41p ps=14.88u pd=14.88u

* ---- compensation: Cc2 and Rc across stage 2 -------------------------------
* Rc is a triode NMOS biased from a replica of the stage-1 load, whose
* resistance scales as 1/gm2 over temperature and process; Rc - 1/gm2 then
* also scales as 1/gm, which holds crossover's spread down. Rc is 14.9 kohm
* at tt, 2.3 times 1/gm2, so a tracking error is not magnified much. The
* rppd part is highest at the slow corners, where crossover is lowest
XMza  n1a vrc za1 vss sg13_lv_nmos w=5.15u l=1u as=1.75p ad=1.75p ps=10.98u pd=10.98u
XMzb  n1b vrc zb1 vss sg13_lv_nmos w=5.15u l=1u as=1.75p ad=1.75p ps=10.98u pd=10.98u
XRza  za1 za2 vss rppd w=1u l=20u b=0
XRzb  zb1 zb2 vss rppd w=1u l=20u b=0
* 12.1 pF a side sets the Rc zero near 1.3 MHz at ss_hot. With the leads
* drawn, the slow residue at 700 ns at ss_hot was 0.041% here, against
* 0.068% at 11.7 pF and 0.118% at 11.2 pF. n2 takes the top plate, so the
* bottom plate's capacitance to substrate is on za2
XCc2a n2a za2 cap_cmim w=92u l=87.5u
XCc2b n2b zb2 cap_cmim w=92u l=87.5u

* ---- compensation: Cc1 into the stage-3 cascode, same half -----------------
* 1.2 pF; each extra 0.1 pF lowers crossover by about 1% and adds about
* 0.35 deg at ff_cold. 1.4 pF left 0.07% of the 0 dB step at 700 ns at
* ss_hot
XCc1a n1a c3a cap_cmim w=27.9u l=27.9u
XCc1b n1b c3b cap_cmim w=27.9u l=27.9u

.ends pga_ota
