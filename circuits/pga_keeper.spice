* ==============================================================================
* pga_keeper.spice : output load keeper for the ADC's conversion phase
* ==============================================================================
* While the ADC converts, its sampling switch is open and only wiring loads the
* outputs. The keeper then closes 2 pF onto each output, so the differential
* loop always sees the load that its compensation was set for.

* ------------------------------------------------------------------------------
* Keeper switch
* ------------------------------------------------------------------------------
* At ss_cold the switch is 0.3 to 9.8 kohm over the 0.35 to 0.85 V swing, with
* the peak near 0.55 V where both devices are weak. At the 0.6 V common mode it
* is 4.2 kohm, which puts its zero with the 2 pF near 19 MHz, where the loop
* gain with the keeper closed is -12 dB.
.subckt pga_keeper_switch a b en enb vdd vss
xn b en  a vss sg13_lv_nmos w=8u  l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xp b enb a vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
.ends pga_keeper_switch

* ==============================================================================
* Keeper block
* ==============================================================================
.subckt pga_keeper outp outn adc_samp vdd vss

* input inverter
xpi sampb adc_samp vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni sampb adc_samp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* delayed close
* Node slow falls through a weak pull-down onto a MIM capacitor, so the
* switches close 2 to 6 ns after adc_samp falls and never while the ADC's own
* switch is still opening. A strong pull-up opens them within three gate
* delays of adc_samp rising.
xp1 slow sampb vdd vdd sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xn1 slow sampb vss vss sg13_lv_nmos w=0.15u l=2u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc1 slow vss cap_cmim w=5u l=5u

* NMOS gate drive, two 8 um x 0.13 um gates
xp2 en slow vdd vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2 en slow vss vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS gate drive, two 16 um x 0.13 um gates
xp3 enb en vdd vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3 enb en vss vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switches and held capacitors
xsp outp kp en enb vdd vss pga_keeper_switch
xsn outn kn en enb vdd vss pga_keeper_switch
* 36.5 um square is 2.0 pF at nominal, the ADC's sampling capacitor
xckp kp vss cap_cmim w=36.5u l=36.5u
xckn kn vss cap_cmim w=36.5u l=36.5u
* 6 Mohm from each held node to its output gives it a DC level while the
* switch is open; the 12 us time constant moves the held sample by under
* 0.01% in a 1 us conversion
xrkp kp outp vss rhigh w=0.5u l=2030u b=0
xrkn kn outn vss rhigh w=0.5u l=2030u b=0

* ---- wire estimates ------------------------------------------------------------
* One capacitor to vss per routed net: 0.1 fF per um of expected Metal2 route
* and 0.3 fF per via stack. Nets under 10 um of route are left out.
* held nodes, switch to capacitor, 20 um, 2 stacks
cw_kp       kp        vss 2.6f
cw_kn       kn        vss 2.6f
* switch gate lines, 40 um, 3 stacks
cw_en       en        vss 4.9f
cw_enb      enb       vss 4.9f
* adc_samp from its pin, 50 um, 2 stacks
cw_adc_samp adc_samp  vss 5.6f

.ends pga_keeper
