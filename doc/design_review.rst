=============
Design review
=============

The plan of the PGA ("PGA for the 10-bit SAR ADC: architecture") was reviewed by
reviewers who had no part in it. They worked concrete cases by hand and with lumped
models of the OTA, and ran no circuit simulation, so the figures in the failing-case
column are their estimates. The plan was then fixed, and a second review of the fixed
plan added R12 and R13. A third review, of revision 3 with the first cut's figures,
added R14 to R16. R17 to R19 were found while the controller's own bench and flow
were built, and were not part of a review. A review of the signed-off design before
tape-out, with three short simulations of the reviewer's own, and a review of the
plan's fourth revision raised R20 to R28; the later findings of that review belong to
the 32 dB code, power-down and the chopped mode, which are not built yet. A review of
the design that meets the whole range, by reading and hand arithmetic, raised R33 to
R40, and a reading of the measurement code raised R41 to R45. R34, R35, R41 and R43
to R45 are still open and are not listed below. R46 came from runs outside the
benches: the input common mode moved at 85 C, other holds and force pairs in test
mode, and a 24 dB change at the start of a conversion.

1. Findings
===========

Each finding is listed below with the case that fails, the fix taken into the plan,
and the bench figure that shows the fix. An item whose bench or figure is not yet
built is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - Crossover and the Rc zero both depend on Rc less 1/gm2. At 4 uA in stage 2,
       1/gm2 moves from 8 to 12 kohm over temperature while the difference is only
       about 3 kohm. The zero then reaches the right half-plane at ff_hot (margin
       near 16 degrees), and crossover rises to about 10 MHz at ss_cold.
     - Rc is an rppd resistor in series with a triode MOS biased from a replica of
       the stage-2 device, so the 1/gm2 part tracks. Stage 2 runs at 10 uA a side,
       and the crossover spread is held to 1.5:1 or less over the corners.
     - loop bench: pm_dm_deg and fc_dm_mhz at all five corners (rows
       pm_differential and crossover, extracted core). settle bench: settle_ns
       at every corner. poles bench: rc_zero_mhz with its parts (Cc2, the triode
       and rppd parts of Rc, 1/gm2) from the operating point, printed against
       the plan's 1.5 to 2.5 MHz in stretch row rc_zero_plan. The crossover
       spread is 1.9:1, above the plan's 1.5:1, and stays on the pending list.
   * - R2
     - serious
     - Settling was budgeted as 6.9 time constants of one pole. The closed loop
       keeps a slow real pole near the Rc zero (115 to 320 ns, 8 to 30% of the
       step), and the saturated input pair slews node 2 through Cc2. With the zero
       at 1 MHz or lower, slewing and linear settling together exceed 1 us at
       ss_hot.
     - The Rc zero is placed at three times the output pole or more (1.5 to
       2.5 MHz) and crossover at about three times the zero. No pole-zero
       cancellation is relied on, Cc2 is 10 to 20 pF, and the large-signal phase
       is budgeted from the first-stage current.
     - settle bench: settle_ns, slew_ns and linear_ns at every corner, and the
       largest error from 700 ns after the step on (residue_pct, row
       slow_residue, 0.05% or less), which bounds the slow poles' share. It is
       0.025 to 0.037% (schematic). poles bench: the slow closed-loop pole and
       its step term at 700 ns from a rational fit of the closed-loop response
       (row pole_residue, 0.05% or less).
   * - R3
     - serious
     - A transmission gate with both terminals at 0.6 V on a 1.08 V supply at
       -40 C has its NMOS below threshold and its PMOS barely on. Small sense and
       pad gates reach 60 to 300 kohm against the tester's 10 Mohm, and the gains
       read 0.05 to 0.26 dB high at ss_cold.
     - Every gate is sized on a DC bench at ss_cold with 0.6 V on both terminals
       and body effect included. Tap gates are 10 kohm or less at ss_cold and
       2.5 kohm or less at 85 C, and force, sense and pad gates are 5 kohm or less.
     - switch bench: ron_tap_kohm, ron_force_kohm, ron_sense_kohm and ron_pad_kohm
       at every corner. testmode bench: gain0_err_db to gain24_err_db at ss_cold.
   * - R4
     - serious
     - At 24 dB with the ladder inputs undriven (test mode idle or done, a polarity
       change, open pins) the margin is -7 to +17 degrees, and 7 to 44 degrees
       behind a 100 kohm force gate. The tester's 10 pF on an output behind a
       2 kohm gate leaves 24 to 37 degrees at 24 dB.
     - The ladder inputs are held on force_n in test mode outside the P and N
       states, and every polarity change passes through that state. Force gates are
       5 kohm or less, and each pad has one rhigh isolation resistor shared by both
       pad paths. The margin is 45 degrees or more at every code.
     - loop bench: code1_pm_dm_deg to code4_pm_dm_deg and force24_pm_dm_deg
       (rows pm_6db to pm_24db, and pm_force_24db at 60 degrees or more with the
       rppd pad resistors). testmode bench: idle_ring_mv and done_ring_mv, with
       the done window 3.3 to 4.8 us after DONE rises. DONE leaves the pads open,
       as IDLE does (design note 25).
   * - R5
     - serious
     - At full-scale output (0.35 and 0.85 V) each DDA pair sees 0.25 V and is
       fully steered, so the common-mode loop loses its gain. The output common
       mode drifts by 45 to 75 mV and the low output leaves the cascode driver's
       range at ss_cold.
     - The DDA gates are driven through rhigh dividers toward vcm (about 55 mV at
       full scale), with a common-mode error of 10 mV or less at full scale.
     - cmsweep bench: cm_err_mv (row cm_error) and the full-scale common-mode
       loop gain and margin (rows cm_gain_fullscale and pm_cm_fullscale), at
       every corner. A filtered low-frequency copy in the DDA gives 3 to 8 mV and
       10 to 13 dB (schematic).
   * - R6
     - major
     - The 0 dB tap impedance also drives the ladder's own capacitance and five tap
       gates, 0.27 to 0.7 pF in all. The tap-node pole falls to 6 to 15 MHz and
       costs 19 to 24 degrees of margin instead of 7.
     - The input node is budgeted at 250 fF for the pair, ladder, gates and wiring,
       and the ladder total is lowered to 120 kohm (30 kohm tap impedance at 0 dB).
     - loop bench: pm_dm_deg. poles bench: input_node_ff and tap_pole_mhz at
       every corner on the extracted core, printed against the 250 fF budget in
       stretch row input_node_plan. The node holds about 300 fF, half of it the
       input pair, so the budget is missed and listed, while the margin rows are
       met with the 1.5 um ladder of design note 28.
   * - R7
     - major
     - The tester's 10 Mohm scales each reading by its path resistance. The sense
       and output paths sit at different voltages (0.6 V against 0.35 to 0.85 V),
       which left up to 0.087 dB in the gain ratio.
     - Both pad paths pass through the same isolation resistor, gates are 5 kohm or
       less, and the gain budget carries 0.01 dB for the path difference.
     - testmode bench: gain0_err_db to gain24_err_db at ss_cold, against the
       function bench's gain_err_db.
   * - R8
     - major
     - The controller was undefined at its limits. A register-made
       break-before-make never completes without the tester clock, codes 5 to 7
       had no gain, OFFSET at code 0 would report an offset 8.4 times too low, and
       hold = 0 had no meaning.
     - The normal-mode decode is combinational and the tap drivers make the
       break-before-make. Codes 5 to 7 give 24 dB, OFFSET runs at code 4, and
       hold = 0 means 256.
     - function bench: codes changed with the clock stopped (gain_err_db). The
       sequencer bench cases are not yet built, listed as pending.
   * - R9
     - major
     - The test sequence had 21 states. With pad settling and 24 dB settling each
       run takes 1,100 to 1,250 clock periods and 80 to 160 s, so the 78 runs need
       13 to 26 minutes of CI on 8 cores before faults and other rows.
     - The first testmode run is timed and hold is set from the computed settling.
       Gains and offset come from one deck, the ladder keeps to 40 rppd devices or
       fewer a side, and faults are aimed at short benches. A run takes 60 s or
       less.
     - The README gives the measured CI wall time. The 60 s target per run was
       withdrawn with revision 3 of the plan, since the gain rows come first. A
       testmode run at hold = 32 simulates 167 us and took 3.5 minutes at
       ff_cold run alone (schematic).
   * - R10
     - major
     - The specification asks for every zero above unity gain. With no capacitor on
       the high-impedance output, the output pole (0.5 to 0.8 MHz) lies below
       crossover and only a zero below crossover can return its phase. None of the
       lumped models gave a stable design with the Rc zero above crossover.
     - The Rc zero is the one zero below crossover, at three times the output pole
       or more, and every other zero lies above crossover. The slow pole's residue
       is bounded as in R2. The specification's rows are unchanged.
     - loop bench: pm_dm_deg at every corner. poles bench: the Rc zero from the
       operating point and the closed-loop poles from a rational fit, with the
       slow pole's step term at 700 ns (row pole_residue).
   * - R11
     - minor
     - The offset shares (1.5 mV for the pair, 1 mV for the loads) give 5.75 mV at
       3 sigma after division by the measured gain. That is 4% under the limit,
       while a 30-sample sigma carries a 13% error.
     - The pair's share is cut to 1.1 mV (25 um2 or more) and the loads' to 0.8 mV,
       which gives 4.4 mV at 3 sigma.
     - testmode bench: offset_mv, 30 samples at tt.
   * - R12
     - serious
     - In the OFFSET state the force gate's resistance adds to the ladder input
       resistor (7.12 kohm plus up to 5 kohm) and lowers the offset's noise gain.
       Dividing the output offset by the sensed 24 dB gain then reads 14 to 39%
       low, and a failing die can pass the offset row.
     - An OFFSET_SENSE state routes the sensed ladder inputs to the pads. The
       offset is taken as Vout(OFFSET_OUT) / G24 - Vsense(OFFSET_SENSE), which is
       exact whatever the gate resistance.
     - The controller's state list (rtl/pga_ctrl.sv). testmode bench: offset_mv
       (measure/gains.py).
   * - R13
     - serious
     - The loop relied on the ADC's 2 pF, which a SAR ADC disconnects during
       conversion. With only parasitic load the output pole and crossover move up,
       and the loop can ring into the next acquisition.
     - A keeper (circuits/pga_keeper.spice) closes a 2 pF cap_cmim onto each
       output through a transmission gate whenever adc_samp is low, a few
       nanoseconds after it falls, so the loop sees 2 to 2.5 pF in every ADC
       state. A sweep of Cc1 and Rc had found no size stable with parasitic load
       alone.
     - loop bench: noload_pm_dm_deg and noload_pm_cm_deg with the ADC switch
       open and the keeper closed (rows pm_noload_dm and pm_noload_cm), and
       open_gm_dm_db with both open (row gm_outputs_open, 6 dB or more). settle
       bench: kick_settle_ns, the keeper closing with the opposite full-scale
       output (row settle_kick), and reconnect_settle_ns (row
       settle_reconnect), each back within 1 mV.
   * - R14
     - serious
     - At 24 dB with the pads on the outputs the loop had 45 to 49 degrees and
       rang at about 0.4 MHz, and the 10 pF pad load jumps by about 0.19 V per
       side as a pad gate closes. The 18 and 24 dB readings were up to 1.75 dB
       off at hold = 16.
     - A test state of code k lasts hold x 2^floor(k/2) clocks and both OFFSET
       states four times hold (rtl/pga_ctrl.sv). The pad resistors are rppd
       of 2 um by 240 um, whose spread over the corners is 1.2:1 against 2.2:1
       for rhigh (design note 23). The hold comes from two runs at hold = 128
       at ss_hot and ss_cold (design note 24), and the bench runs at hold = 32.
     - loop bench: force24_pm_dm_deg (row pm_force_24db, 60 degrees or more).
       testmode bench: gain0_err_db to gain24_err_db at 12 samples a corner,
       and dev_STATE_mv, each OUT reading's largest deviation from its strobe
       value over its last 2.5 us. The two hold = 128 runs are recorded in
       design note 24.
   * - R15
     - minor
     - The current table still showed 82 uA, while the first cut draws 95.9 uA
       at typical, so a keeper driver that draws current could break the
       supply row.
     - The keeper and its driver are static CMOS and draw leakage only. The
       plan's table carries the measured split.
     - current bench: idd_track_ua with adc_samp high and idd_convert_ua with
       it low (row supply_current takes the larger).
   * - R16
     - minor
     - A keeper that closes before the ADC's switch has opened moves the sample
       being taken, and a bench that drives both from one source cannot show it.
     - adc_samp falls no later than the ADC's switch opens, and the keeper's
       driver closes its switches through a weak pull-down onto a MIM
       capacitor, 2 to 6 ns later. The settle bench opens the ADC's switch on
       the same edge as adc_samp, the latest case.
     - settle bench: keeper_delay_ns from adc_samp at vdd/2 to the keeper's
       NMOS gate at vdd/2, at every corner (row keeper_delay, 1 ns or more).
   * - R17
     - minor
     - hold = 0 stands for 256, so an OFFSET state lasts 1024 clocks, which a
       10-bit length holds as 0. The sequence still ran right, but only because
       length - 1 wrapped to 1023.
     - The count and the length have 11 bits (design note 35).
     - seq bench: sequence_hold_0 checks every state's length at hold = 0 (row
       sequencer_bench).
   * - R18
     - minor
     - test_en and rst_n clear the sequencer asynchronously and are released
       without a synchronizer. A release within the recovery or removal window of
       a clock edge can leave the first state's count undefined.
     - No synchronizer, because the tester changes both 20 ns or more after a
       clock edge. The datasheet states the rule, and the flow times the release.
     - flow bench: recovery and removal are part of the setup and hold slack at
       both corners (rows flow_setup_slow to flow_hold_fast).
   * - R19
     - minor
     - The controller reads hold in every clock, so a hold changed during a
       sequence shortens or stretches the current state, and a state can miss its
       last count and run on to the wrap of the count.
     - None in the logic. The datasheet requires hold to stay constant through a
       sequence, as a tester program keeps it.
     - Not covered by a bench.
   * - R20
     - serious
     - The differential margin was 55.3 degrees at ff_cold with the ADC tracking and
       53.7 degrees with the keeper's 2 pF while the ADC converts, the same 2 pF that
       the specification's 55 degrees assumes. Each 10 fF more on the OTA input
       costs about 0.5 degree.
     - Row pm_noload_dm raised from 45 to 55 degrees. Stage-3 degeneration of
       5.7 kohm with a larger Rc, Cc2 of 11.5 pF and Cc1 of 1.2 pF (design note 43).
       Stretch rows at 57 degrees in both states as the design target.
     - loop bench at every corner (rows pm_differential, pm_noload_dm,
       pm_target_tracking and pm_target_converting, extracted core), and one run at
       ff_cold with 20 fF more on each input (design note 43).
   * - R21
     - serious
     - DC gain was 79.7 dB at fast MOS, 85 C, 1.08 V and 76.6 dB at slow MOS with
       best-case resistors, 85 C, 1.08 V. The common-mode sense resistors of stages
       1 and 2 were of the order of the loads' output resistance, and the input
       pair's drain voltage rested on an rhigh drop.
     - Sense resistors of 4 and 2 Mohm, and an rppd drop for the pair's cascode
       gate (design note 40).
     - openloop bench at every corner (row dc_gain, extracted core) and at the six
       crossings (``make crossings``, design note 30).
   * - R22
     - serious
     - Mismatch in the common-mode loop's small devices, behind 4.5:1 dividers, gave
       about 9 mV sigma of output common-mode error, and a third of the samples never
       entered the start-up bench's 10 mV band about vcm. Only the gain and offset
       rows saw mismatch.
     - cmsweep, startup and function run 12 mismatch samples at tt, ss_hot and
       ss_cold, and start-up is taken against each output's own settled value. No
       common-mode loop tried so far holds 10 mV at 3 sigma with
       differential-difference pairs (design note 50); the row is open.
     - rows cm_error_mismatch (on the pending list), startup_mismatch and
       function_mismatch (cmsweep, startup and function benches, extracted core).
   * - R23
     - serious
     - Every bench drives the inputs through 50 ohm, which costs 0.06 dB at 24 dB, and
       neither the source resistance, the input common-mode range nor the margin
       with open inputs was stated.
     - The datasheet gives the source resistance for 0.01 dB at each code, the OTA
       gain over the input common mode, and the margins with both inputs open and
       2 pF on each pin. Open inputs are not a supported state.
     - datasheet runs: openin bench at every corner, icmr bench at ss_cold
       (``make datasheet-runs``).
   * - R24
     - serious
     - At 24 dB the keeper's kick after a full-scale change is about 930 LSB, and
       only the 0 dB kick was a row.
     - A conversion bench with 1 us conversion and 1 us track cycles at 24 dB and a
       full-scale change. The retuned OTA's layout leaves a slow common-mode tail
       there (2.68 mV at ss_hot), and no layout tried so far cures it without
       breaking slow_residue (design note 46); the row is open.
     - conversion bench at every corner (row kick_24db, 1 mV, extracted core, on
       the pending list).
   * - R25
     - serious
     - Only the 0 dB step compared the model with the transistors, and the model's
       parameters were written for tt alone, while the datasheet's code table,
       code change and overload recovery came from the model.
     - The model bench compares a 1 V output step at 24 dB as well, ``make
       model-params`` writes parameters for every corner, and the code change and
       overload recovery are also simulated on the transistors at tt and ss_hot.
     - model bench at every corner (rows model_settling and model_settling_24db);
       recover bench (``make datasheet-runs``).
   * - R26
     - minor
     - The current bench's iref source drew its 5 uA from the same vdd, so
       supply_current counted the bench reference that the row excludes.
     - iref from its own supply in the current bench.
     - current bench (row supply_current).
   * - R27
     - minor
     - A 1 Tohm shunt on every node, set for the keeper's floating capacitors, could
       hide a truly floating node elsewhere.
     - A 6 Mohm rhigh from each held keeper node to its output, and no global shunt
       (design note 48).
     - every bench's operating point in the sign-off run.
   * - R28
     - serious
     - A tracking resistor across the keeper gate would form a doublet near 0.5 MHz
       in the track phase and leave about 0.5% of a 0 dB step at 700 ns.
     - No tracking resistor. The keeper's kick is a cost of the high codes' track
       time, held by R24's row.
     - settle bench (row slow_residue) and conversion bench (row kick_24db).
   * - R33
     - serious
     - The stage-1 local common-mode loop (loads sensing node 1 through 4 Mohm into
       cm1) has a gain of 100 to 150 against the node-1 and cm1 poles, so by hand it
       rings at 0.2 to 0.4 MHz with a damping factor of 0.15 to 0.25. Neither local
       loop had a probe.
     - The ends of both local loops are ports of pga_ota, tied at the top level, and
       the loop bench breaks each at its load gates. Each sense resistor is drawn in
       two halves with a lead across the half at the sense node (0.5 pF at node 1,
       1 pF at node 2), the sense tracks run in the middle of the quiet tracks, and
       Cc2 is 12.1 pF (design notes 52 and 53).
     - loop bench (rows pm_cm1, pm_cm2); conversion bench (kick_24db); startup
       bench (startup_mismatch); model bench (model_settling_24db, still on the
       pending list).
   * - R36
     - major
     - The mismatch samples read only the chord gain of the function bench, and the
       settling row never ran with mismatch.
     - The step bench holds the settle bench's 0 dB full-scale step alone, with 12
       samples at tt, ss_hot and ss_cold. Its residue row misses at ss_hot and is on
       the pending list (design note 54).
     - step bench (rows settling_mismatch and residue_mismatch).
   * - R37
     - minor
     - The settle bench's kick was 66 to 75% of full scale, and its NMOS presets
       could not lift a node to 0.85 V at 1.08 V.
     - The keeper opens for 1 us before the kick while the input steps back by full
       scale, the presets are transmission gates, and the kick step and both preset
       levels are printed (design note 57).
     - settle bench (rows settle_kick and settle_reconnect).
   * - R38
     - minor
     - Stale comments on the pad resistor and the keeper switch, and a resistor-noise
       bench on a 2 um rppd while the ladder unit is 1.5 um wide.
     - The comments give the simulated 31 kohm pad resistor and the keeper switch's
       4.2 kohm and 19 MHz at ss_cold, and the noise bench simulates the ladder's
       1.5 um x 19.15 um unit.
     - rnoise bench (row rppd_noise).
   * - R39
     - serious
     - layout/rules.py repeated the kit's LU.b and wide-metal rules, which signoff's
       DRC runs from the kit's main deck.
     - The script, its tests and the rows lu_b and wide_space are gone. The planted
       fault drops the ptap strip of pga_cmfb's pair row, and signoff's DRC of the
       drawn core catches it (design note 58).
     - pga_core sign-off, fault layout_tie_dropped caught by drc:pga_cmfb/LU.b.
   * - R40
     - minor
     - A clean-clone CI run took 292.6 CPU-minutes against the 200 that keep a
       2-core machine inside 120 minutes.
     - The settle, conversion and loop benches run on KLU, every transient has a
       step limit of its own, and the model's step and the test mode run at the
       largest steps that keep their figures (design note 55).
     - README section 2, CI time of the final clean-clone run.
   * - R42
     - major
     - The settle measurement returned 0 ns when nothing after the event left the
       band, and the loop-gain measurement printed 999 dB of gain margin when the
       sweep ended before -180 degrees.
     - An event that never leaves the band is an error, and a sweep that never
       reaches -180 degrees gives the margin as a bound from its top, said so on
       stderr.
     - tests/test_measure_settle.py and tests/test_measure_loopgain.py.
   * - R46
     - serious
     - Datasheet: rows at 0.25 to 0.75 V input common mode, lost at 85 C; hold 2;
       no force pair; untimed 24 dB next sample.
     - Corrected.
     - testmode, conversion benches; no run moves the input common mode at 85 C.
