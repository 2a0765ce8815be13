* ==============================================================================
* pga_testbus.spice : force, sense and pad switches of the test mode
* ==============================================================================

* ------------------------------------------------------------------------------
* Transmission gates
* ------------------------------------------------------------------------------
* Each gate uses two fingers with terminal b on the shared middle diffusion.
* L of the NMOS sits at its reverse short-channel minimum of Vth and L of the
* PMOS near its own, which gives the lowest resistance at 0.6 V and ss_cold.

.subckt pga_testbus_force a b en enb vdd vss
* 2.1 kohm at ss_cold, carries the ladder current
xn b en  a vss sg13_lv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xp b enb a vdd sg13_lv_pmos w=8u l=0.2u  ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends pga_testbus_force

.subckt pga_testbus_sense a b en enb vdd vss
* 3.0 kohm at ss_cold, carries only the tester current
xn b en  a vss sg13_lv_nmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xp b enb a vdd sg13_lv_pmos w=6u l=0.2u  ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
.ends pga_testbus_sense

.subckt pga_testbus_pad a b en enb vdd vss
* 3.0 kohm at ss_cold, b faces the OTA output
xn b en  a vss sg13_lv_nmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xp b enb a vdd sg13_lv_pmos w=6u l=0.2u  ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
.ends pga_testbus_pad

* ------------------------------------------------------------------------------
* Make-before-break force driver
* ------------------------------------------------------------------------------
* The gate closes within two gate delays when either input rises and opens
* 1 to 3 ns after both are low, because node slow rises through a weak series
* pull-up onto a MIM capacitor. A change between fcom and fpos or fneg thus
* overlaps two force gates briefly and never leaves a ladder input undriven.
.subckt pga_testbus_slowoff in1 in2 en enb vdd vss
* delay stage, NOR2
* weak series pull-up sets the turn-off delay
xp1a mid  in1 vdd vdd sg13_lv_pmos w=0.15u l=0.3u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp1b slow in2 mid vdd sg13_lv_pmos w=0.15u l=0.3u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn1a slow in1 vss vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xn1b slow in2 vss vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xc1  slow vss cap_cmim w=3u l=3u

* NMOS gate drive, one 8 um x 0.45 um gate
xp2 en slow vdd vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2 en slow vss vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS gate drive, one 8 um x 0.2 um gate
xp3 enb en vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn3 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends pga_testbus_slowoff

* ------------------------------------------------------------------------------
* Break-before-make sense and pad driver
* ------------------------------------------------------------------------------
* The sense and pad gates of one pad share its node, so each closes 2 to 6 ns
* after its input rises and opens within two gate delays. A ladder input is
* never shorted to an OTA output when the controller moves between them.
.subckt pga_testbus_slowon in en enb vdd vss
* delay stage
xp1 slow in vdd vdd sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
* weak pull-down sets the turn-on delay
xn1 slow in vss vss sg13_lv_nmos w=0.15u l=2u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc1 slow vss cap_cmim w=5u l=5u

* NMOS gate drive, two 6 um x 0.45 um gates
xp2 en slow vdd vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2 en slow vss vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS gate drive, two 6 um x 0.2 um gates
xp3 enb en vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn3 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends pga_testbus_slowon

* ==============================================================================
* Test bus block
* ==============================================================================
.subckt pga_testbus inp inn outp outn force_p force_n tp_p tp_n fpos fneg fcom
+ psense pout vdd vss

* force drivers
* force_n reaches inn in fpos and fcom and inp in fneg and fcom, so one gate
* serves both cases and stays closed through a change from fcom to either
* polarity.
xdfa fpos vss  efa efab vdd vss pga_testbus_slowoff
xdfb fpos fcom efb efbb vdd vss pga_testbus_slowoff
xdfc fneg vss  efc efcb vdd vss pga_testbus_slowoff
xdfd fneg fcom efd efdb vdd vss pga_testbus_slowoff

* force gates
xgfa force_p inp efa efab vdd vss pga_testbus_force
xgfb force_n inn efb efbb vdd vss pga_testbus_force
xgfc force_p inn efc efcb vdd vss pga_testbus_force
xgfd force_n inp efd efdb vdd vss pga_testbus_force

* sense and pad drivers
xds psense es esb vdd vss pga_testbus_slowon
xdo pout   eo eob vdd vss pga_testbus_slowon

* sense gates, current-free path from the ladder inputs
xgsp padp inp es esb vdd vss pga_testbus_sense
xgsn padn inn es esb vdd vss pga_testbus_sense

* pad gates from the outputs
xgop padp outp eo eob vdd vss pga_testbus_pad
xgon padn outn eo eob vdd vss pga_testbus_pad

* pad isolation, one resistor shared by both paths of a pad
* 2 um x 240 um of rppd is 31.0 kohm at tt and 33.8 kohm at ss_cold. It is
* sized for the 60 degrees that the 24 dB loop needs with the tester's 10 pF
* on the outputs (row pm_force_24db), against the pad time constant, about
* 0.37 us at ss_cold with the pad gate, which sets the hold of the test states.
xrp padp tp_p vss rppd w=2u l=240u b=0
xrn padn tp_n vss rppd w=2u l=240u b=0

* ---- wire estimates ------------------------------------------------------------
* One capacitor to vss per routed net: 0.1 fF per um of expected Metal2 route
* and 0.3 fF per via stack. Nets under 10 um of route are left out.
* signal inputs, pin to ladder end and force gates, 80 um, 4 stacks
cw_inp      inp       vss 9.2f
cw_inn      inn       vss 9.2f
* pad nodes, four gates and the isolation resistor, 60 um, 4 stacks
cw_padp     padp      vss 7.2f
cw_padn     padn      vss 7.2f
* force gate lines, 30 um, 2 stacks
cw_efa      efa       vss 3.6f
cw_efb      efb       vss 3.6f
cw_efc      efc       vss 3.6f
cw_efd      efd       vss 3.6f
cw_efab     efab      vss 3.6f
cw_efbb     efbb      vss 3.6f
cw_efcb     efcb      vss 3.6f
cw_efdb     efdb      vss 3.6f
* sense and pad gate lines to both pads, 60 um, 3 stacks
cw_es       es        vss 6.9f
cw_esb      esb       vss 6.9f
cw_eo       eo        vss 6.9f
cw_eob      eob       vss 6.9f

.ends pga_testbus
