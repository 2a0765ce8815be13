* ============================================================================
* loads.spice  ADC sampling load and tester pad model
* ============================================================================

* ---- ADC input ---------------------------------------------------------------
* Sampling switch of kit devices in front of the ADC's 2 pF; samp high tracks.
.subckt adc_input in top samp sampb vdd vss
xsn in samp  top vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsp in sampb top vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
csamp top vss 2p
.ends adc_input

* ---- tester pad ----------------------------------------------------------------
.subckt tester_pad pad vss
rt pad vss 10meg
ct pad vss 10p
.ends tester_pad
