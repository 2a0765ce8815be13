* ==============================================================================
* pga_ladder.spice : rppd gain ladders with tap switches
* ==============================================================================

* ------------------------------------------------------------------------------
* Tap transmission gate
* ------------------------------------------------------------------------------
* Terminal b is the OTA side. Both devices use two fingers with b on the shared
* middle diffusion, which halves the junction area hung on the OTA input.
.subckt pga_ladder_tap a b en enb vdd vss
* 2.2 kohm at ss_hot with the PMOS; L = 0.45 um sits near the Vth minimum
xn b en  a vss sg13_lv_nmos w=4.5u l=0.45u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
* carries the 0.6 V point at ss_cold; short L keeps the gate area small
xp b enb a vdd sg13_lv_pmos w=5.5u l=0.15u ng=2 as=1.87p ad=1.045p ps=12.36u pd=6.26u
.ends pga_ladder_tap

* ------------------------------------------------------------------------------
* Break-before-make tap driver
* ------------------------------------------------------------------------------
* Node slow falls through a weak pull-down onto a MIM capacitor, so a tap closes
* 2 to 6 ns after its select rises. It rises through a strong pull-up, so a tap
* opens within two gate delays of its select falling. No clock is involved, so
* the code can change with the tester clock stopped.
.subckt pga_ladder_drv sel en enb vdd vss
* delay stage
xp1 slow sel vdd vdd sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
* weak pull-down sets the turn-on delay
xn1 slow sel vss vss sg13_lv_nmos w=0.15u l=2u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc1 slow vss cap_cmim w=5u l=5u

* NMOS gate drive, two 4.5 um x 0.45 um gates
xp2 en slow vdd vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2 en slow vss vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS gate drive, two 5.5 um x 0.15 um gates
xp3 enb en vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn3 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends pga_ladder_drv

* ==============================================================================
* Ladder block
* ==============================================================================
.subckt pga_ladder inp inn outp outn vip vin sel0 sel1 sel2 sel3 sel4 vdd vss

* No series-parallel arrangement of 40 or fewer identical units puts all five
* taps within 0.005 dB, so each segment is a string of equal devices whose
* length is tuned, contact resistance included, for the least ratio error over
* the five corners. Every device lies between 3.1 and 3.6 kohm, so the contact
* share, and with it the drift of the ratios over corners and temperature, is
* nearly the same in every segment. The rppd is 1.5 um wide: against 2 um it
* takes 44% less area for the same resistance, and the ladder's own capacitance
* on the 0 dB tap sets the tap-node pole together with the input pair.
*   segment   devices   ohm each   ends at
*   a         2         3568       tap 24 dB
*   b         2         3154       tap 18 dB
*   c         3         3565       tap 12 dB
*   d         5         3200       tap 6 dB
*   e         6         3329       tap 0 dB
*   f         18        3340       output

* ladder P, inp to outn
* segment a, 2 devices to tap 24 dB
xrpa1   inp   pa1   vss rppd w=1.5u l=20.476u b=0
xrpa2   pa1   tp24  vss rppd w=1.5u l=20.476u b=0

* segment b, 2 devices to tap 18 dB
xrpb1   tp24  pb1   vss rppd w=1.5u l=18.069u b=0
xrpb2   pb1   tp18  vss rppd w=1.5u l=18.069u b=0

* segment c, 3 devices to tap 12 dB
xrpc1   tp18  pc1   vss rppd w=1.5u l=20.458u b=0
xrpc2   pc1   pc2   vss rppd w=1.5u l=20.458u b=0
xrpc3   pc2   tp12  vss rppd w=1.5u l=20.458u b=0

* segment d, 5 devices to tap 6 dB
xrpd1   tp12  pd1   vss rppd w=1.5u l=18.338u b=0
xrpd2   pd1   pd2   vss rppd w=1.5u l=18.338u b=0
xrpd3   pd2   pd3   vss rppd w=1.5u l=18.338u b=0
xrpd4   pd3   pd4   vss rppd w=1.5u l=18.338u b=0
xrpd5   pd4   tp6   vss rppd w=1.5u l=18.338u b=0

* segment e, 6 devices to tap 0 dB
xrpe1   tp6   pe1   vss rppd w=1.5u l=19.086u b=0
xrpe2   pe1   pe2   vss rppd w=1.5u l=19.086u b=0
xrpe3   pe2   pe3   vss rppd w=1.5u l=19.086u b=0
xrpe4   pe3   pe4   vss rppd w=1.5u l=19.086u b=0
xrpe5   pe4   pe5   vss rppd w=1.5u l=19.086u b=0
xrpe6   pe5   tp0   vss rppd w=1.5u l=19.086u b=0

* segment f, 18 devices to output end
xrpf1   tp0   pf1   vss rppd w=1.5u l=19.15u b=0
xrpf2   pf1   pf2   vss rppd w=1.5u l=19.15u b=0
xrpf3   pf2   pf3   vss rppd w=1.5u l=19.15u b=0
xrpf4   pf3   pf4   vss rppd w=1.5u l=19.15u b=0
xrpf5   pf4   pf5   vss rppd w=1.5u l=19.15u b=0
xrpf6   pf5   pf6   vss rppd w=1.5u l=19.15u b=0
xrpf7   pf6   pf7   vss rppd w=1.5u l=19.15u b=0
xrpf8   pf7   pf8   vss rppd w=1.5u l=19.15u b=0
xrpf9   pf8   pf9   vss rppd w=1.5u l=19.15u b=0
xrpf10  pf9   pf10  vss rppd w=1.5u l=19.15u b=0
xrpf11  pf10  pf11  vss rppd w=1.5u l=19.15u b=0
xrpf12  pf11  pf12  vss rppd w=1.5u l=19.15u b=0
xrpf13  pf12  pf13  vss rppd w=1.5u l=19.15u b=0
xrpf14  pf13  pf14  vss rppd w=1.5u l=19.15u b=0
xrpf15  pf14  pf15  vss rppd w=1.5u l=19.15u b=0
xrpf16  pf15  pf16  vss rppd w=1.5u l=19.15u b=0
xrpf17  pf16  pf17  vss rppd w=1.5u l=19.15u b=0
xrpf18  pf17  outn  vss rppd w=1.5u l=19.15u b=0
* ladder N, inn to outp
* segment a, 2 devices to tap 24 dB
xrna1   inn   na1   vss rppd w=1.5u l=20.476u b=0
xrna2   na1   tn24  vss rppd w=1.5u l=20.476u b=0

* segment b, 2 devices to tap 18 dB
xrnb1   tn24  nb1   vss rppd w=1.5u l=18.069u b=0
xrnb2   nb1   tn18  vss rppd w=1.5u l=18.069u b=0

* segment c, 3 devices to tap 12 dB
xrnc1   tn18  nc1   vss rppd w=1.5u l=20.458u b=0
xrnc2   nc1   nc2   vss rppd w=1.5u l=20.458u b=0
xrnc3   nc2   tn12  vss rppd w=1.5u l=20.458u b=0

* segment d, 5 devices to tap 6 dB
xrnd1   tn12  nd1   vss rppd w=1.5u l=18.338u b=0
xrnd2   nd1   nd2   vss rppd w=1.5u l=18.338u b=0
xrnd3   nd2   nd3   vss rppd w=1.5u l=18.338u b=0
xrnd4   nd3   nd4   vss rppd w=1.5u l=18.338u b=0
xrnd5   nd4   tn6   vss rppd w=1.5u l=18.338u b=0

* segment e, 6 devices to tap 0 dB
xrne1   tn6   ne1   vss rppd w=1.5u l=19.086u b=0
xrne2   ne1   ne2   vss rppd w=1.5u l=19.086u b=0
xrne3   ne2   ne3   vss rppd w=1.5u l=19.086u b=0
xrne4   ne3   ne4   vss rppd w=1.5u l=19.086u b=0
xrne5   ne4   ne5   vss rppd w=1.5u l=19.086u b=0
xrne6   ne5   tn0   vss rppd w=1.5u l=19.086u b=0

* segment f, 18 devices to output end
xrnf1   tn0   nf1   vss rppd w=1.5u l=19.15u b=0
xrnf2   nf1   nf2   vss rppd w=1.5u l=19.15u b=0
xrnf3   nf2   nf3   vss rppd w=1.5u l=19.15u b=0
xrnf4   nf3   nf4   vss rppd w=1.5u l=19.15u b=0
xrnf5   nf4   nf5   vss rppd w=1.5u l=19.15u b=0
xrnf6   nf5   nf6   vss rppd w=1.5u l=19.15u b=0
xrnf7   nf6   nf7   vss rppd w=1.5u l=19.15u b=0
xrnf8   nf7   nf8   vss rppd w=1.5u l=19.15u b=0
xrnf9   nf8   nf9   vss rppd w=1.5u l=19.15u b=0
xrnf10  nf9   nf10  vss rppd w=1.5u l=19.15u b=0
xrnf11  nf10  nf11  vss rppd w=1.5u l=19.15u b=0
xrnf12  nf11  nf12  vss rppd w=1.5u l=19.15u b=0
xrnf13  nf12  nf13  vss rppd w=1.5u l=19.15u b=0
xrnf14  nf13  nf14  vss rppd w=1.5u l=19.15u b=0
xrnf15  nf14  nf15  vss rppd w=1.5u l=19.15u b=0
xrnf16  nf15  nf16  vss rppd w=1.5u l=19.15u b=0
xrnf17  nf16  nf17  vss rppd w=1.5u l=19.15u b=0
xrnf18  nf17  outp  vss rppd w=1.5u l=19.15u b=0

* tap drivers, one per code for both sides
xd0 sel0 en0 enb0 vdd vss pga_ladder_drv
xd1 sel1 en1 enb1 vdd vss pga_ladder_drv
xd2 sel2 en2 enb2 vdd vss pga_ladder_drv
xd3 sel3 en3 enb3 vdd vss pga_ladder_drv
xd4 sel4 en4 enb4 vdd vss pga_ladder_drv

* P taps to vip
xgp0 tp0  vip en0 enb0 vdd vss pga_ladder_tap
xgp1 tp6  vip en1 enb1 vdd vss pga_ladder_tap
xgp2 tp12 vip en2 enb2 vdd vss pga_ladder_tap
xgp3 tp18 vip en3 enb3 vdd vss pga_ladder_tap
xgp4 tp24 vip en4 enb4 vdd vss pga_ladder_tap

* N taps to vin
xgn0 tn0  vin en0 enb0 vdd vss pga_ladder_tap
xgn1 tn6  vin en1 enb1 vdd vss pga_ladder_tap
xgn2 tn12 vin en2 enb2 vdd vss pga_ladder_tap
xgn3 tn18 vin en3 enb3 vdd vss pga_ladder_tap
xgn4 tn24 vin en4 enb4 vdd vss pga_ladder_tap

* ---- wire estimates ------------------------------------------------------------
* One capacitor to vss per routed net: 0.1 fF per um of expected Metal2 route
* and 0.3 fF per via stack. Nets under 10 um of route are left out.
* taps, 40 um to the switch array, 2 stacks
cw_tp0      tp0       vss 4.6f
cw_tp6      tp6       vss 4.6f
cw_tp12     tp12      vss 4.6f
cw_tp18     tp18      vss 4.6f
cw_tp24     tp24      vss 4.6f
cw_tn0      tn0       vss 4.6f
cw_tn6      tn6       vss 4.6f
cw_tn12     tn12      vss 4.6f
cw_tn18     tn18      vss 4.6f
cw_tn24     tn24      vss 4.6f
* OTA inputs, five switches and 30 um to the pair, 6 stacks
cw_vip      vip       vss 8.8f
cw_vin      vin       vss 8.8f
* tap gate lines across both ladders, 100 um, 4 stacks
cw_en0      en0       vss 11.2f
cw_enb0     enb0      vss 11.2f
cw_en1      en1       vss 11.2f
cw_enb1     enb1      vss 11.2f
cw_en2      en2       vss 11.2f
cw_enb2     enb2      vss 11.2f
cw_en3      en3       vss 11.2f
cw_enb3     enb3      vss 11.2f
cw_en4      en4       vss 11.2f
cw_enb4     enb4      vss 11.2f

.ends pga_ladder
