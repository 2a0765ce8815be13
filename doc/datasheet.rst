======================================
Gatva PGA: programmable-gain amplifier
======================================

IHP SG13G2, 1.2 V, hard IP in front of a 10-bit SAR ADC.

1. Description
==============

The Gatva PGA is a fully differential amplifier with gains of 0, 6, 12, 18 and
24 dB for a SAR ADC whose full scale is 1 V differential. Each side has an rppd
ladder from its signal input to the opposite output, and one tap of each ladder is
switched to an OTA input. The tap switches carry no signal current, so the gain is
a resistor ratio. The OTA has three stages with embedded compensation: Cc2 and Rc
across the second stage, and Cc1 from the first stage into the third stage's cascode
source, so no capacitor loads the outputs. The loads of the first two stages sense
their own stage's common mode through rhigh resistors, each with a lead capacitor
across its half at the sense node, and a continuous-time common-mode loop of
differential-difference pairs holds the outputs at vcm. While the ADC converts and
its sampling switch is open, a keeper closes 2 pF onto each output, so the loop
always sees the load that it is compensated for. A transmission-gate test bus lets
a production tester force a voltage pair onto the ladder inputs and read the sensed
inputs or the outputs at two pads, stepped by the controller pga_ctrl. A
real-number model of the whole PGA is delivered for chip-level simulation.

::

   inp o--+--[ ladder P: rppd ]-----------------------------+--o outn
          |        | taps 0..24 dB (gates at the OTA input) |
          |        +---------> vip +--------------------+   |
          |                        | OTA  1 -> 2 -> 3   |---+---[keeper 2 pF]
          |                        | Cc2+Rc, Cc1->casc  |---+---[keeper 2 pF]
          |        +---------> vin +--------------------+   |      ^ adc_samp low
          |        | taps               |          |        |
   inn o--+--[ ladder N: rppd ]---------|----------|--------+--o outp
          |                        pga_bias    pga_cmfb (DDA) <-- vcm
          |                        (iref 5 uA)
    pga_testbus: force_p/force_n -> ladder inputs, sense -> tp_p/tp_n, outputs -> tp_p/tp_n
    pga_ctrl: gain decode, test sequencer, one-hot taps, bus controls

The figures in this datasheet come from the runs named beside them. Each says
whether it comes from the extracted layout (pga_ota and pga_cmfb simulated from
their extraction, the other blocks as schematics with wire estimates), from the
schematic, or from the model. The datasheet runs, the plots and the crossings were
made with the circuits and benches of commit bdf9949, the final layout.

2. Pins
=======

The analog top level is the subcircuit ``pga`` in ``circuits/pga.spice``, and the
controller is the module ``pga_ctrl`` in ``rtl/pga_ctrl.sv``. The pins a chip
connects are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Type
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, analog and controller
   * - inp, inn
     - analog in
     - signal inputs, the ladder ends, left open in test mode
   * - outp, outn
     - analog out
     - to the ADC, 2 pF sampling capacitor per side
   * - vcm
     - analog in
     - output common-mode reference, 0.6 V
   * - iref
     - analog in
     - 5 uA reference current sunk into the bias generator
   * - adc_samp
     - digital in
     - high while the ADC's sampling switch is closed
   * - force_p, force_n
     - analog in
     - tester voltage pair
   * - tp_p, tp_n
     - analog out
     - test pads, the sensed ladder inputs or the outputs, each behind about 32
       kohm
   * - clk
     - digital in
     - tester clock, 10 MHz, needed in test mode only
   * - rst_n
     - digital in
     - asynchronous reset of the sequencer, active low
   * - test_en
     - digital in
     - test mode when high
   * - gain[2:0]
     - digital in
     - gain code in normal mode
   * - hold[7:0]
     - digital in
     - base length of a test state in clocks, 0 meaning 256
   * - strobe, done
     - digital out
     - tester read strobe and end of the test sequence

The controller's outputs (sel[4:0], fpos, fneg, fcom, psense, pout, strobe and done)
enter the analog top level on its ctl_* pins, which drive the blocks through
sg13g2_buf_2 cells.

3. Gain codes and normal mode
=============================

In normal mode (test_en low) the gain decode is combinational, so the gain follows
gain[2:0] with the clock stopped. The tap drivers open the old tap before they close
the new one, 1.6 to 5.1 ns apart over the corners (Design notes, section 8). Codes 5
to 7 select 24 dB. The table below gives each code's tap, input resistance and
settling. The tap position and the input resistance come from the model bench's
ladder run at tt (``signoff sim signoff/pga.toml model --corner tt``, schematic
ladder), the input resistance being the tap's share of the ladder, R_in = x R_ladder
with R_ladder = 120.2 kohm per side. A source resistance Rs in series with each
input lowers the gain by 20 log10(1 + Rs/R_in), and the column gives the Rs that
costs 0.01 dB, R_in (10^(0.01/20) - 1). The benches drive the inputs through 50 ohm,
which costs 0.06 dB at 24 dB. The settling times are those of the model
(``make model-settling``, typical-corner parameters), for a step that takes the
output from -0.5 to +0.5 V differential with the ADC tracking.

.. list-table::
   :header-rows: 1

   * - Code
     - Gain (dB)
     - Tap position x
     - Input resistance per side (kohm)
     - Source resistance for 0.01 dB (ohm)
     - 0.1% settling, model alone (ns)
   * - 0
     - 0
     - 0.49998
     - 60.1
     - 69
     - 554
   * - 1
     - 6
     - 0.33386
     - 40.1
     - 46
     - 662
   * - 2
     - 12
     - 0.20077
     - 24.1
     - 28
     - 878
   * - 3
     - 18
     - 0.11182
     - 13.4
     - 15
     - 1151
   * - 4
     - 24
     - 0.05935
     - 7.1
     - 8.2
     - 1592

Only the 0 dB step is specified. The model is held against the transistors at 0 and
24 dB (section 7), and the settling of codes 1 to 3 comes from the model alone. The
higher codes settle more slowly because the loop's crossover falls with the feedback
factor.

The input common mode moves the OTA's inputs, which sit between the source's and the
outputs' common mode, nearer the source's at the high codes. The OTA's DC gain with
the ladder as load stays at 80 dB or more for an input common mode of 0.20 to 0.85 V
at 0 dB and 0.25 to 0.75 V at 24 dB at ss_cold (icmr bench, ``make datasheet-runs``,
extracted layout; 84.0 dB at 0.85 V and 81.5 dB at 0.75 V, 76.5 and 68.6 dB 50 mV
beyond). The rows are specified with the input common mode at vcm (0.6 V). At 85 C
and 1.08 V the OTA's DC gain at 24 dB falls below 80 dB and the 24 dB noise exceeds
40 uVrms with the input common mode at 0.75 V, and the noise also exceeds it at
0.25 V. No datasheet or sign-off run moves the input common mode at 85 C: the icmr
bench runs at ss_cold only, and the other benches keep it at 0.6 V.

Open inputs are not a supported state. With both inputs open and 2 pF on each pin,
the feedback factor rises toward 1 and the differential margin falls with the code,
as the table below gives over the five corners (openin bench, ``make
datasheet-runs``, extracted layout). An unused PGA must have its inputs driven.

.. list-table::
   :header-rows: 1

   * - Code
     - Margin, inputs open (deg)
   * - 0
     - 53.1 (ff_cold) to 78.6 (ss_cold)
   * - 1
     - 45.0 to 61.6
   * - 2
     - 27.7 to 39.7
   * - 3
     - 11.6 to 21.3
   * - 4
     - 0.3 to 10.0

The table below gives a change of code with 25 mV held at the input, and the recovery
from an input at twice full scale at 24 dB (126 mV differential for 1 us, which drives
the outputs to their limits) once the input returns to zero. The transistor figures
come from the recover bench (``make datasheet-runs``, extracted core) and the model's
from ``make model-settling`` with the typical-corner parameters. The code changes
settle to 0.1% of the output change and the recovery to within 1 mV.

.. list-table::
   :header-rows: 1

   * - Event
     - Transistors, tt (ns)
     - Transistors, ss_hot (ns)
     - Model alone, tt (ns)
   * - Code 0 to 4
     - 1553
     - 1990
     - 1569
   * - Code 4 to 0
     - 438
     - 537
     - 450
   * - Recovery from twice full scale at 24 dB
     - 2526
     - 3096
     - 1719

The model holds its internal states while the output is at its limit, and so
recovers sooner than the transistors.

4. Keeper and ADC timing
========================

adc_samp must be high while the ADC's sampling switch is closed and must fall no
later than that switch opens. The keeper then closes its 2 pF onto each output a
short delay later, so it never moves the sample being taken, and it opens again as
adc_samp rises. The keeper holds the output of the previous conversion, so each
conversion starts with a charge-sharing kick, which the loop removes before the next
track phase. The table below gives the keeper's timing, the settle and conversion
figures from the sign-off run of section 6.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Figure
     - Run
   * - Delay from adc_samp falling to the keeper closing (both at vdd/2)
     - 1.95 ns at ff_cold, 6.06 ns at ss_hot
     - keeper alone in the model bench, every corner (schematic); the settle bench
       gives 1.95 ns at ff_cold on the whole circuit (extracted layout)
   * - Keeper switch resistance at 0.6 V
     - 0.18 kohm at ff_hot to 4.1 kohm at ss_cold
     - model bench, every corner (schematic)
   * - Kick from the opposite full-scale output after 1 us of track, back
       within 1 mV
     - 747 ns worst, at ss_hot, for a kick of 0.90 to 0.96 V differential
     - settle bench, row settle_kick (extracted layout)
   * - Error of the second sample after a full-scale change at 24 dB at the start
       of a track phase (1 us of track, 1 us of conversion, 1 us of track), keeper
       holding the old sample
     - 0.73 mV worst, at tt, 0.08 to 0.68 mV at the other corners (limit 1 mV,
       1 LSB)
     - conversion bench, row kick_24db (extracted layout)
   * - The same 24 dB change with the ADC tracking throughout, no kick
     - 0.12 mV worst, at ff_hot
     - conversion bench, figure step_24db_mv (extracted layout)
   * - ADC capacitors preset to the opposite full scale (0.35 and 0.85 V through
       transmission gates) and reconnected, back within 1 mV
     - 560 ns worst, at ss_hot
     - settle bench, row settle_reconnect (extracted layout)

At 0 dB a conversion of 1 us or more leaves the kick settled before the next track
phase. At the higher codes the loop is slower and the rest of the kick is removed
in the next track phase. At 24 dB the kick is 0.90 to 0.98 V differential after a
full-scale change at the start of a track phase, and 1 us of conversion with 1 us of
track leave 0.08 to 0.73 mV of it at the second sample over the five corners, against
0.02 to 0.12 mV for the step alone (conversion bench, extracted layout). A longer track
phase at 24 dB leaves less. A full-scale change at the start of a conversion is not
settled to 1 mV at the next sample at 24 dB: the ADC's capacitors still hold the old
sample when the track phase begins, and 1 us of track is shorter than the 1592 ns
that the 24 dB step takes to settle to 0.1% (section 3, model).
The keeper draws leakage only.

5. Test mode
============

With test_en high the controller runs one sequence from reset and the tester reads
the pads at each strobe. Offset is read with both ladder inputs on force_n at code
4. Each gain is read as output change over sensed input change between the two
polarities of the forced pair, which cancels offset, force-gate drop and the pad
divider. The tester forces force_n = 0.5875 V and force_p = 0.6125 V (25 mV about
vcm), the pair at which the gain and offset rows are signed off (testmode bench). The
states are listed below.

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - Ladder inputs
     - Pads show
     - Length (clocks)
   * - IDLE
     - 4
     - both on force_n
     - nothing (open)
     - 1
   * - OFFSET_OUT
     - 4
     - both on force_n
     - outputs
     - 4 hold
   * - OFFSET_SENSE
     - 4
     - both on force_n
     - sensed ladder inputs
     - 4 hold
   * - P_SENSE
     - k
     - force_p on inp, force_n on inn
     - sensed ladder inputs
     - hold x 2^floor(k/2)
   * - P_OUT
     - k
     - force_p on inp, force_n on inn
     - outputs
     - hold x 2^floor(k/2)
   * - N_SENSE
     - k
     - force_n on inp, force_p on inn
     - sensed ladder inputs
     - hold x 2^floor(k/2)
   * - N_OUT
     - k
     - force_n on inp, force_p on inn
     - outputs
     - hold x 2^floor(k/2)
   * - DONE
     - 4
     - both on force_n
     - nothing (open)
     - until reset or test_en low

The four P and N states run for each code k from 0 to 4. In the first clock of
P_SENSE and N_SENSE the ladder inputs stay on force_n while the code and polarity
change. strobe is high in the last clock of every state except IDLE and DONE, and
the tester reads tp_p - tp_n there. hold = 0 stands for 256. A whole sequence lasts
1 + 48 hold clocks after reset, 153.7 us at hold = 32, which is the hold that the
sign-off benches use (Design notes, section 24). hold must be 32 or more for
readings within the gain rows, because each pad settles through about 32 kohm into
the tester's 10 pF and codes 0 and 1 have the shortest states. At ss_cold without
mismatch they read 0.046 and 0.064 dB high at hold = 24, 0.013 and 0.015 dB at
hold = 32 and 0.008 dB at hold = 128 (Design notes, section 24, schematic), so hold
= 32 is the shortest tried that keeps the settling inside the 0.02 dB that the gain
budget gives it. hold must stay constant through a sequence, since the controller
reads it in every clock.

Gain and offset are computed by the tester as follows, with V the reading at the
strobe of the named state:

::

   G_k    = (V(P_OUT) - V(N_OUT)) / (V(P_SENSE) - V(N_SENSE))     at code k
   offset = V(OFFSET_OUT) / G_4 - V(OFFSET_SENSE)

Lowering test_en clears the sequencer at once, with the clock running or stopped,
and the PGA returns to normal mode. test_en and rst_n clear the sequencer
asynchronously and are released into the clock domain without a synchronizer, so
the tester must change them away from a rising clock edge. The flow times that
release as recovery and removal against a 20 ns input delay (section 8).

6. Electrical characteristics
=============================

The rows hold at 1.08 to 1.32 V, -40 to 85 C and 2 pF per output, over the corners
listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - typical
     - 1.20
     - 27
     - typical
   * - ss_cold
     - slow
     - 1.08
     - -40
     - worst case
   * - ss_hot
     - slow
     - 1.08
     - 85
     - worst case
   * - ff_cold
     - fast
     - 1.32
     - -40
     - best case
   * - ff_hot
     - fast
     - 1.32
     - 85
     - best case

The table below gives every row of the sign-off configuration with its limit, its
figure at tt and the worst figure over the corners. It is written by
``doc/tables.py`` from the sign-off run named in its first line. The gain and
offset rows are the 3-sigma band of the fixed-seed mismatch samples about their
mean, 12 samples at each corner for the gains and 30 at tt for the offset.

.. electrical table start

Run: bash .ci/run on a clean clone of commit c5aa6b6 with an empty HOME, 2026-12-26, signoff run signoff/pga.toml, SIGNOFF OPEN.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - Worst of the run
     - Status
   * - function_tt
     - 0.1 dB or less
     - 0.003469
     - 0.003469 at tt
     - met
   * - function
     - 0.1 dB or less
     - 0.003469
     - 0.008407 at ss_hot
     - met
   * - settling
     - 1000 ns or less
     - 513.3
     - 644.4 at ss_hot
     - met
   * - pm_differential
     - 55 deg or more
     - 64.79
     - 58.39 at ff_cold
     - met
   * - pm_common_mode
     - 45 deg or more
     - 92.12
     - 86.97 at ff_cold
     - met
   * - dc_gain
     - 80 dB or more
     - 92.48
     - 85.49 at ss_hot
     - met
   * - gain_0db
     - -0.1 to 0.1 dB
     - 3 sigma -0.02121 to 0.0291
     - 0.04131 at ss_cold, 3sigma of 12 samples
     - met
   * - gain_6db
     - -0.1 to 0.1 dB
     - 3 sigma -0.02613 to 0.03265
     - 0.0461 at ss_cold, 3sigma of 12 samples
     - met
   * - gain_12db
     - -0.1 to 0.1 dB
     - 3 sigma -0.02609 to 0.02751
     - 0.03686 at ss_cold, 3sigma of 12 samples
     - met
   * - gain_18db
     - -0.1 to 0.1 dB
     - 3 sigma -0.02516 to 0.02519
     - 0.03881 at ss_cold, 3sigma of 12 samples
     - met
   * - gain_24db
     - -0.1 to 0.1 dB
     - 3 sigma -0.03926 to 0.03473
     - 0.05044 at ss_cold, 3sigma of 12 samples
     - met
   * - offset
     - -6 to 6 mV
     - 3 sigma -3.51 to 3.413
     - -3.51 at tt, 3sigma of 30 samples
     - met
   * - noise
     - 40 uVrms or less
     - 28.42
     - 36.77 at ss_hot
     - met
   * - supply_current
     - 100 uA or less
     - 90.93
     - 90.93 at tt
     - met
   * - thd
     - -60 dB or less
     - -95.4
     - -95.4 at tt
     - stretch, met
   * - startup
     - 20 us or less
     - 4.401
     - 7.859 at ss_cold
     - met
   * - model_settling
     - 15 % or less
     - 7.431
     - 7.431 at tt
     - met
   * - sequencer_bench
     - 0 or less
     - 0
     - 0 at tt
     - met
   * - sequencer_reset
     - 0 or less
     - 0
     - 0 at tt
     - met
   * - flow_routing
     - 0 or less
     - 0
     - 0 at tt
     - met
   * - flow_setup_slow
     - 0 ns or more
     - 58.47
     - 58.47 at tt
     - met
   * - flow_hold_slow
     - 0 ns or more
     - 0.3481
     - 0.3481 at tt
     - met
   * - flow_setup_fast
     - 0 ns or more
     - 59.24
     - 59.24 at tt
     - met
   * - flow_hold_fast
     - 0 ns or more
     - 0.1161
     - 0.1161 at tt
     - met
   * - model_zero_place
     - 2 to 5
     - 2.695
     - 2.514 at ss_hot
     - met
   * - model_settling_24db
     - 15 % or less
     - 0.8268
     - 24.65 at ff_cold
     - pending
   * - settle_slew
     - 250 ns or less
     - 191.9
     - 221.2 at ss_hot
     - met
   * - settle_linear
     - 550 ns or less
     - 321.5
     - 423.2 at ss_hot
     - met
   * - slow_residue
     - 0.05 % or less
     - 0.01767
     - 0.04151 at ss_hot
     - met
   * - settling_mismatch
     - 1000 ns or less
     - 12 samples 488.5 to 641.6
     - 815.7 at ss_hot sample 8
     - met
   * - residue_mismatch
     - 0.05 % or less
     - 12 samples 0.01612 to 0.02336
     - 0.2041 at ss_hot sample 8
     - pending
   * - settle_kick
     - 1000 ns or less
     - 534.1
     - 747.2 at ss_hot
     - met
   * - keeper_delay
     - 1 ns or more
     - 3.368
     - 1.949 at ff_cold
     - met
   * - settle_reconnect
     - 1000 ns or less
     - 435.1
     - 560 at ss_hot
     - met
   * - kick_24db
     - 1 mV or less
     - 0.7333
     - 0.7333 at tt
     - met
   * - pole_residue
     - 0.05 % or less
     - 0.005372
     - 0.01192 at ss_hot
     - met
   * - rc_zero_plan
     - 1.5 to 2.5 MHz
     - 1.559
     - 1.283 at ss_hot
     - stretch, missed
   * - input_node_plan
     - 250 fF or less
     - 283.9
     - 296.3 at ff_cold
     - stretch, missed
   * - crossover
     - 3.5 to 7 MHz
     - 4.622
     - 3.606 at ss_hot
     - met
   * - pm_6db
     - 45 deg or more
     - 64.45
     - 60.58 at ff_cold
     - met
   * - pm_12db
     - 45 deg or more
     - 63.53
     - 61.97 at ff_cold
     - met
   * - pm_18db
     - 45 deg or more
     - 62.08
     - 61.03 at ff_cold
     - met
   * - pm_24db
     - 45 deg or more
     - 62.68
     - 60.71 at ff_cold
     - met
   * - pm_force_24db
     - 60 deg or more
     - 61.45
     - 60.86 at ff_hot
     - met
   * - pm_noload_dm
     - 55 deg or more
     - 62.98
     - 57.24 at ff_cold
     - met
   * - pm_target_tracking
     - 57 deg or more
     - 64.79
     - 58.39 at ff_cold
     - stretch, met
   * - pm_target_converting
     - 57 deg or more
     - 62.98
     - 57.24 at ff_cold
     - stretch, met
   * - gm_outputs_open
     - 6 dB or more
     - 13.13
     - 11.16 at ss_cold
     - met
   * - pm_noload_cm
     - 45 deg or more
     - 91.1
     - 86.33 at ff_cold
     - met
   * - pm_cm1
     - 45 deg or more
     - 54.32
     - 47.66 at ss_cold
     - met
   * - pm_cm2
     - 45 deg or more
     - 76.16
     - 65.59 at ss_cold
     - met
   * - cm_error
     - 10 mV or less
     - 3.74
     - 8.531 at ff_cold
     - met
   * - cm_gain_fullscale
     - 6 dB or more
     - 12.29
     - 9.458 at ss_hot
     - met
   * - pm_cm_fullscale
     - 45 deg or more
     - 99.76
     - 94.35 at ff_hot
     - met
   * - cm_error_mismatch
     - 10 mV or less
     - 3 sigma -11.39 to 32.37
     - 39.95 at ss_cold, 3sigma of 12 samples
     - pending
   * - startup_mismatch
     - 20 us or less
     - 12 samples 4.379 to 4.447
     - 8.013 at ss_cold sample 9
     - met
   * - function_mismatch
     - 0.1 dB or less
     - 12 samples 0.006157 to 0.03587
     - 0.04086 at ss_hot sample 9
     - met
   * - ring_idle
     - 2 mV or less
     - 0.0006307
     - 0.00622 at ss_cold
     - met
   * - ring_done
     - 2 mV or less
     - 0.004541
     - 0.01209 at ff_hot
     - met
   * - switch_tap
     - 10 kohm or less
     - 1.044
     - 4.444 at ss_cold
     - met
   * - switch_tap_hot
     - 2.5 kohm or less
     - -
     - 2.208 at ss_hot
     - met
   * - switch_force
     - 5 kohm or less
     - 0.7905
     - 2.413 at ss_cold
     - met
   * - switch_sense
     - 5 kohm or less
     - 1.064
     - 3.368 at ss_cold
     - met
   * - switch_pad
     - 5 kohm or less
     - 1.064
     - 3.368 at ss_cold
     - met
   * - ladder_ratio
     - 0.005 dB or less
     - 0.0007795
     - 0.00322 at ff_hot
     - met
   * - rppd_noise
     - 0.9 to 1.1
     - 1
     - 1 at tt
     - met

.. electrical table end

The further characteristics below are not rows of the specification.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Figure
     - Run
   * - Differential output swing at 0 dB, to where the incremental gain has
       fallen 1% below its value near zero, positive output (the circuit is
       symmetric)
     - 0.67 V at tt, 0.64 V at ss_cold, 0.54 V at ss_hot (least), 0.77 V at
       ff_cold, 0.63 V at ff_hot; each output then spans 0.33 to 0.86 V at ss_hot
       and 0.27 to 0.94 V at tt
     - ``make datasheet-runs`` (``signoff sim doc/datasheet.toml swing current``
       at the five corners, extracted layout), a 16 us ramp from zero to 1.6 V
       at the input
   * - Supply current, output at common mode, iref excluded
     - 90.9 uA at tt, 82.3 at ss_cold, 89.8 at ss_hot, 91.8 at ff_cold, 98.2 at
       ff_hot
     - same run, with the ADC tracking and converting (the two differ by under
       0.01 uA)
   * - 0 dB crossover, phase and gain margin at tt, ADC tracking
     - 4.62 MHz, 64.8 degrees, 36.6 dB
     - ``signoff sim signoff/pga.toml loop --corner tt`` (extracted layout)
   * - The same, ADC converting with the keeper closed
     - 4.45 MHz, 63.0 degrees, 34.1 dB
     - same run
   * - Input-referred noise at 24 dB at tt, 1 kHz to 1 MHz
     - 28.4 uVrms, 25 nV/rtHz at its lowest near 300 kHz
     - ``signoff sim signoff/pga.toml noise --corner tt`` (extracted layout)

The specification sets the supply current at typical, 1.2 V and 27 C. The bench
reference iref has its own supply in the current bench, so none of these figures
counts it. At ff_hot the PGA draws 98.2 uA.

The main curves are shown below. ``make plot-runs`` makes the runs, all at tt and
with the extracted layout: ``signoff sim signoff/pga.toml`` with the benches model
(the step, transistors and model), loop, noise, and testmode with 12 mismatch
samples. ``make plots`` then draws the pictures (``doc/plots.py``). The pictures
in this revision come from those runs on 2026-12-26, between 03:56 and 04:01 UTC.
The mismatch picture holds 12 samples, fewer than the 30 that the offset row takes
at tt.

.. image:: plot_step.png

.. image:: plot_loop.png

.. image:: plot_noise.png

.. image:: plot_gain_mismatch.png

7. Real-number model
====================

``model/pga_model.sv`` models the whole PGA for chip-level simulation in Icarus or
any simulator with real variables. Its ports are those of the analog top level,
with the controller's outputs as logic inputs and every analog pin as a real value.
It computes, with a fixed time step of 0.1 ns by default:

- the ladder's ratio at each code and its end-to-end resistance, with the force
  gates' drop in test mode
- the OTA's loop gain as T0 (1 + s/wz)(1 + s/wz2) / ((1 + s/wp1)(1 + s/wo)(1 +
  s/wp3)(1 + s/wp4)), with the dominant pole wp1, the Rc zero wz, and the output
  pole wo = 1/(R_out (C_out + C_load)) set by the load that is switched on the
  output (the ADC's 2 pF while adc_samp is high, the keeper's capacitor through its
  switch after its delay, and each pad's tester load in the OUT states)
- the tap node's pole at the selected code, from the input node capacitance C_in
  and the tap's Thevenin resistance tap (1 - tap) R_ladder, relative to code 0
- slewing from the first-stage tail current, through tanh(gm1 v / I_tail)
- the input offset and the output common mode
- the pad paths with the tester's 10 pF and 10 Mohm

Its parameters are not typed in. The model bench (``python3 -m measure.model``)
simulates the blocks at each corner for them: an operating point with the input
pair's gm and current, two loop-gain sweeps of the OTA with the ladder as load, one
with the ADC's 2 pF and one with the keeper's capacitor added, which separate the
output pole from the load, one more at 24 dB for the input node capacitance, and
short runs of the ladder, keeper and test bus alone. A second zero or fourth pole
that the fit places far above its band is written as 0 and left out of the model.
It fits the loop gain, writes the parameters as an include file, runs a 1 V
differential output step at 0 dB (the settle bench's step) and at 24 dB on the
transistors and on the model, and prints the settling times. ``make model-params``
writes each corner's file into ``model/CORNER/pga_model_params.svh``; the
controller's bench and the records take the typical corner's. The table below gives
the model bench's figures at the five corners (``make model-params``
on commit 1a71576, the OTA and common-mode loop simulated from their extractedlayout). The
crossover and margin are those of the model's fitted loop gain with the ADC
tracking.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 dB, transistors (ns)
     - 0 dB, model (ns)
     - 0 dB difference (%)
     - 24 dB, transistors (ns)
     - 24 dB, model (ns)
     - 24 dB difference (%)
     - DC gain (dB)
     - Dominant pole (Hz)
     - Rc zero (MHz)
     - Crossover (MHz)
     - Margin (deg)
     - Tail current (uA)
   * - tt
     - 515.8
     - 554.2
     - 7.4
     - 1579
     - 1592
     - 0.8
     - 92.5
     - 573
     - 1.73
     - 4.66
     - 64.7
     - 19.7
   * - ss_cold
     - 540.9
     - 567.4
     - 4.9
     - 1527
     - 1833
     - 20.0
     - 96.7
     - 409
     - 1.89
     - 5.27
     - 84.6
     - 18.5
   * - ss_hot
     - 648.0
     - 664.5
     - 2.6
     - 2039
     - 2025
     - 0.7
     - 85.5
     - 886
     - 1.46
     - 3.67
     - 71.1
     - 19.5
   * - ff_cold
     - 478.2
     - 487.6
     - 2.0
     - 1191
     - 1485
     - 24.7
     - 95.6
     - 603
     - 1.98
     - 6.49
     - 58.3
     - 19.8
   * - ff_hot
     - 551.1
     - 571.4
     - 3.7
     - 1630
     - 1614
     - 1.0
     - 87.9
     - 857
     - 1.62
     - 4.98
     - 63.8
     - 20.6

The 0 dB figures are the locked row model_settling and the 24 dB figures the
project's row model_settling_24db, both 15% or less. The 24 dB row is met at tt,
ss_hot and ff_hot and missed at ss_cold and ff_cold. Both 24 dB steps ring near
800 kHz, and at the cold corners the model's third lobe peaks at about 0.125% of the
step against 0.07% for the transistors, so the model leaves the 0.1% band once more
(Design notes, section 56). The model carries the tap node's pole of each code, but
its high poles and second zero come from the 0 dB loop. Codes 1 to 3, the keeper's
kick and the test-mode states are modelled from the same parameters but were not
compared with the transistors. The model carries no common-mode loop.

Three records too long for sign-off run on the model as make targets, with the
typical corner's parameters of commit bdf9949, and come from the model alone. Their
results are below.

The first record sweeps the output in 10 mV steps outward from zero to 1.3 V
differential at each code (``make model-linearity``). The gain error at small
signal is 0.0000, -0.0006, -0.0016, -0.0022 and -0.0038 dB at codes 0 to 4, the
finite loop gain's share, and the integral nonlinearity over the 1 V full scale is
below 4e-6 LSB. The model is linear up to its limit at the supply, so this record
shows only the gain error; the transistors' swing is in section 6.

The second record is a 10 kHz sine of 1 V peak to peak at the output at 0 dB, 32
periods (``make model-spectrum``). Its THD is -172 dB, set by the first stage's tanh
characteristic alone, because the model carries no other nonlinearity. The
transistors' THD at the same level is the stretch row thd (section 6).

The third record runs conversions at 500 kS/s, 1.2 us of track and 0.8 us of
convert, with a 1 kHz full-scale sine and then full-scale steps at every code
(``make model-conversion``). The table below gives the worst error at the sampling
instant against the nominal gain, in LSB of 1 V/1024.

.. list-table::
   :header-rows: 1

   * - Code
     - Sine (LSB)
     - Steps (LSB)
     - Kick left at the end of convert (LSB)
   * - 0
     - 0.08
     - 0.002
     - 0.003
   * - 1
     - 0.10
     - 0.04
     - 0.06
   * - 2
     - 0.16
     - 0.06
     - 3.3
   * - 3
     - 0.24
     - 0.16
     - 20
   * - 4
     - 0.46
     - 10.1
     - 36

At 24 dB a full-scale step needs about 1.6 us (section 3), so a 1.2 us track phase
after a full-scale change leaves 10 LSB. The keeper's kick at the start of convert is
about 830 LSB, the share of the held charge, and has decayed below 0.1 LSB by the end
of convert at codes 0 and 1, but not at codes 2 to 4. It is removed in the next track
phase with the step's own settling; at 24 dB the conversion bench holds it to 1 LSB
at the next sampling instant on the transistors with 1 us of convert and 1 us of
track (section 4).

8. Controller
=============

``pga_ctrl`` is one synthesisable module. Its self-checking bench
(``tb/pga_ctrl_tb.sv``) drives the model with it and checks every state, strobe and
pad reading at holds 1, 2, 3, 32 and 0, the gains and offset against the model's own
values, normal mode with the clock stopped at every code 0 to 7, test_en dropped in
the middle of a sequence and reset asserted in every state. A reset test
(``tb/pga_ctrl_reset_tb.sv``) counts unknown output bits after reset. The table
below gives the results of ``signoff sim signoff/pga.toml seq`` and
``signoff sim signoff/pga.toml flow``, which the sign-off run of section 6
repeated with the same figures.

.. list-table::
   :header-rows: 1

   * - Check
     - Figure
   * - Failed checks of the bench, of 136417
     - 0
   * - Output bits unknown after reset
     - 0
   * - Violations after detailed routing
     - 0
   * - Worst setup slack, slow corner (1.08 V, 125 C), 5% derate
     - 58.47 ns
   * - Worst hold slack, slow corner, 5% derate
     - 0.35 ns
   * - Worst setup slack, fast corner (1.32 V, -40 C), 5% derate
     - 59.24 ns
   * - Worst hold slack, fast corner, 5% derate
     - 0.12 ns

The flow is the stock OpenROAD flow for ihp-sg13g2 (``flow/config.mk``), with a
core of about 101 by 102 um, the clock at 100 ns and inputs and outputs 20 ns from
the clock edge (``flow/pga_ctrl.sdc``). ``flow/run.py`` times the routed design one
corner at a time.

9. Layout
=========

pga_ota and pga_cmfb are drawn by ``layout/pga_core.py`` from the kit's PCells and
signed off with zero DRC errors and an LVS match (``signoff/pga_core.toml``). The
DRC is the kit's KLayout deck, with its latch-up (LU.b) and wide-metal spacing
rules. The input pair is common-centroid with dummies, Cc1 and Cc2 are cap_cmim
arrays, the local common-mode leads are cap_cmim units beside their sense
resistors, and substrate ties lie within 20 um of every N+ area. The table below gives
the drawn cells' sizes (``make layout``) and areas (``signoff run
signoff/pga_core.toml``, bounding box). The ladder, test bus, keeper and bias are not drawn yet
and are simulated with wire estimates, so the area of the whole PGA is not known.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width x height (um)
     - Area (um2)
   * - pga_ota
     - 304.3 x 331.0
     - 100723
   * - pga_cmfb
     - 67.2 x 106.4
     - 7148

The picture below is made by ``make layout-image``.

.. image:: pga_core_layout.png

10. Open items
==============

The items below stand on the pending list (``signoff/pending``) with their figures.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - Figure and reason
   * - cm_error_mismatch
     - The output common-mode error reaches 39.95 mV at 3 sigma of 12 mismatch
       samples at ss_cold against the row's 10 mV (cmsweep bench, extracted
       layout, the sign-off run of section 6). The nominal cm_error row is met at
       every corner (8.5 mV worst). Three common-mode loops were tried without success (Design notes,
       section 50).
   * - residue_mismatch
     - 0.204% at ss_hot against 0.05% for the 0 dB full-scale step after 700 ns,
       9 of 12 samples over (step bench, extracted layout, the sign-off run of
       section 6). tt and ss_cold are met
       and every sample settles within 1000 ns (Design notes, section 54).
   * - model_settling_24db
     - 24.7% at ff_cold and 20.0% at ss_cold against 15% (model bench, extracted
       layout); 0.7 to 1.0% at the other corners (Design notes, section 56).
   * - crossover_spread
     - Crossover spans 3.61 to 6.48 MHz over the corners, 1.8:1 against the
       plan's 1.5:1 (loop bench, extracted layout). The crossover row itself is
       met.
   * - input_node_budget
     - The OTA input node holds 296 fF at ff_cold against the plan's 250 fF (poles
       bench, stretch row input_node_plan). The margin rows are met with it.
   * - rc_zero_target
     - The Rc zero from the operating point falls to 1.28 MHz at ss_hot against
       the plan's 1.5 to 2.5 MHz (poles bench, stretch row rc_zero_plan).
       slow_residue and pole_residue are met.
   * - crossing_pm_force_24db
     - 59.1 and 58.6 degrees at the two 85 C, 1.08 V crossings against 60
       (``make crossings``, extracted layout).
   * - crossing_slow_residue
     - 0.176% at slow MOS with best-case passives and 0.051% at fast MOS, both at
       85 C and 1.08 V, against 0.05%.
   * - code_32db, power_down, chopped_mode, drawn_blocks
     - The 32 dB code, power-down, the chopped low-frequency mode and the layouts
       of the ladder, test bus, keeper and bias are not built yet.

The crossings lie outside the five sign-off corners, where every row but
cm_error_mismatch, residue_mismatch and model_settling_24db is met.
