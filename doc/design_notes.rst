============
Design notes
============

Each entry below is a failure met while designing the PGA, with its cause and fix.
Figures are from schematic simulation, with the bench and corner given.

1. NMOS gain devices
====================

The first OTA cut, with no cascodes and 500 kohm resistive common-mode sensing, gave
about 70 dB of open-loop gain (openloop bench, schematic). The kit's lv NMOS reaches
a gm/gds of only 20 to 45 even at L = 2 to 8 um, against 110 to 190 for the PMOS.
The input pair now has NMOS cascodes, with vbnc1 taken from a replica of the tail
node so that it tracks the input common mode over the corners, the other gain
devices are PMOS, and the common-mode sensing uses 1 and 2 Mohm rhigh resistors.
The gain is 88.9 dB with the ladder load (openloop bench, tt, schematic).

2. Output common mode 140 mV low
================================

The output common mode sat 140 mV below vcm because the stage-3 driver was in triode,
with its cascode gate too low and the driver in moderate inversion. That broke the
mirror ratio against the common-mode loop's PMOS loads. The driver and cascode were
widened toward weak inversion, the cascode bias was raised, and the driver and load
ratios were set from simulation, so the DDA pairs balance at tt.

3. Sign of the current-injection ratio
======================================

The first loop-gain computation took Ti with the current entering the driving side,
and a passive capacitive split checked that way showed a loop gain of -0.75 at
100 MHz. Ti is now taken with the current leaving the load side through the series
source, as in Middlebrook's method, which gives T = 0 for a passive split.

4. Rc triode device and its replica
===================================

The first Rc used a triode PMOS whose gate sat two Vsg below the supply. The bias
clamped at ss_cold, where crossover rose to 15.5 MHz and the 0 dB step no longer
settled, and at ff_hot the Rc zero moved into the right half-plane with a negative
margin (loop and settle benches, schematic, full run). The triode device is now an
NMOS whose gate sits one NMOS Vgs above a replica of node 1 (a PMOS diode at the
stage-2 density), which fits the supply at every corner. Its weak-inversion
conductance follows the replica current as 1/gm2 follows the stage-2 current.
Crossover then spanned 3.1 to 7.0 MHz and the margin 55.5 to 67.2 degrees over the
five corners (loop bench, fc_dm_mhz and pm_dm_deg, schematic), with Cc1 cut to 0.3 pF to
keep ff_cold above 55 degrees.

5. d_cosim and a second transient
=================================

A deck that ran two transients lost its Icarus connection on the second, and
ngspice reported "mismatched XSPICE/co-simulator input counts 14/0". Every deck
now runs one transient, and benches that need no sequencing drive the controller's
outputs from static sources.

6. Tap ladder from identical units
==================================

No series-parallel network of 40 or fewer identical rppd units puts all five taps
within 0.005 dB. Each segment is instead a string of equal devices of its own tuned
length, 3.1 to 3.6 kohm each, so the contact share and its temperature drift are
alike in every segment.

7. rhigh 4% high
================

The pad isolation resistor came out at 10.43 kohm (schematic), because the model's
width offset applies on top of the one in the subcircuit. Its length was recomputed
from simulation.

8. Tap driver overlap margin
============================

The first break-before-make driver left only 0.7 ns between one tap opening and the
next closing at ff_cold (schematic transient). A stronger pull-up and a longer weak
pull-down give 1.6 to 5.1 ns over the five corners.

9. Supply parameter in control code
===================================

The parameter ``{vdd}`` is not visible inside a ``.control`` block, so the per-code
``alter`` lines failed. The benches read the supply from the operating point
(``v(vdd)``) into a control variable.

10. Pad load in the test states
===============================

At 24 dB the tester's 10 pF behind a 10 kohm pad resistor loaded the output near
the 0.4 to 0.9 MHz crossover of that code, so the margin with the pads on the
outputs was 42 to 46 degrees (loop bench, force24_pm_dm_deg, schematic, full run
before the change). The output rang at about 0.4 MHz into the OUT and done states.
A 20 kohm pad resistor gave 51 to 59 degrees over the five corners, but its pad
time constant (0.33 us at ss_cold) left the 0 dB reading 0.17 dB high at ss_cold
with hold = 16 (testmode bench, full run). The pad resistor is now 15 kohm, which
gives 47 to 53 degrees (``signoff sim signoff/pga.toml loop``, schematic) and a
0 dB reading of 0.084 dB at ss_cold, 3 sigma of 12 samples (``signoff sim
signoff/pga.toml testmode --corner ss_cold``, schematic). The test-mode gains at 6
to 24 dB still read high by 0.1 to 1.4 dB at ss_cold, because hold = 16 is shorter
than the 24 dB settling with the pads plus eight pad time constants (item 13).

11. Noise of the stage-1 loads
==============================

The input-referred noise at 24 dB was 45.5 uVrms at tt and 61.1 uVrms at ss_hot
against the 40 uVrms limit (noise bench, schematic). A per-device breakdown put
28.8 uVrms at tt in the stage-1 PMOS loads (12u/1u, mostly flicker noise) and
18.9 uVrms in the input pair, while stages 2 and 3 added noise that rises with
frequency as omega Cc2 / gm1. The loads are now 24u/2u, four times the gate area at
the same gm, the pair is 32u/1u at a 20 uA tail (gm1 near 240 uS), and a 3.2 kohm
rppd in each stage-3 source lowers the driver's gm, so the same crossover takes a
larger Rc against a smaller Cc2 (16.6 pF). The OTA's share fell to 23.5 uVrms at tt
and the total to 29.3 uVrms at tt and 38.7 uVrms at ss_hot (``signoff sim
signoff/pga.toml noise``, schematic). The supply current rose to 95.9 uA at tt
(current bench, schematic). Note that in ngspice 45 the per-source entry
``inoise_total_..._idid`` of a PSP device holds the device's whole output noise, so
the breakdown uses the per-device ``inoise_total_<device>`` entries, which add up to
inoise_total.

12. Loop with the ADC switch open
=================================

With the ADC's sampling switch open, only parasitic capacitance loads the outputs.
The loop gain above the Rc zero then stays flat at about 15 dB up to the tap-node
and stage-2 poles instead of falling as 1/(s C_L), so crossover moves to 20 to 42
MHz and the margin fell to -4.3 degrees at ff_cold and 1.9 degrees at ff_hot (loop
bench, noload_pm_dm_deg, schematic, before the retune of item 11). A sweep of Cc1
from 0.06 to 7.5 pF and of the rppd part of Rc (loop bench by hand at tt, ss_hot and
ff_cold) raised the ff_cold figure to 30 degrees at most, while the loaded crossover
fell to 2.3 MHz at ss_hot and the loaded margin to 53 degrees at ff_cold. The
retuned OTA of item 11, with its degenerated stage 3, gives 27 to 51 degrees at 25
to 41 MHz (``signoff sim signoff/pga.toml loop``, schematic), still short of 45
degrees at four corners. A second sweep on the retuned OTA, Cc1 from 0.5 to 1.7 pF
and the rppd part of Rc 10 or 14 um long (loop bench by hand at tt, ss_hot, ff_cold
and ff_hot), reached 32 degrees at ff_cold at best, and a larger Cc1 pulled the
loaded crossover at ss_hot under 3.5 MHz. The compensation of the plan sets
crossover with C_L, so no size within it has been found stable with only parasitic
load at every corner. The case stays open on the pending list, and the reconnect
bench shows that the 2 pF returns to within 1 mV in 368 to 618 ns after the switch
closes (``signoff sim signoff/pga.toml settle``, reconnect_settle_ns, schematic).

13. Test-mode run time
======================

A testmode run takes 1.0 to 1.1 s of simulation per microsecond on one thread,
because each edge of the 10 MHz clock is an event that cuts the analog time step
(about 20 time points a clock against 1 with the clock stopped, standalone ngspice
runs at tt). Slower edges, a sine clock, a larger maximum step and trapezoidal
integration changed this by 10% or less. With hold = 16 the run covers 40.5 us and
took 53 to 117 s in the last two full sign-off runs with eight runs sharing eight
cores, the ff_cold samples being the slowest.
A standalone run at tt with hold = 32 (20 kohm pad resistor, before the retune of
item 11) read every gain to 0.008 dB except 24 dB, which still read 0.25 dB low
because the 24 dB loop with the pads had not settled, and it simulates 78 us. A hold that settles the 24 dB reading therefore at least doubles the
run time, the 60 s target per run is missed, and the case is on the pending list.

14. Slow settling tail
======================

The first settle record ended 1.5 us after the step, where the output still moved
by 100 to 300 uV, so its final value was off by about the 0.05% budget of the slow
closed-loop pole. The ADC switch now opens 3.5 us after the step. A one-exponential
fit of the tail from 800 ns then gave a time constant of 0.41 to 0.95 us and 0.031
to 0.092% of the step at 700 ns (settle bench, schematic, before the retune of item
11). After the retune the tail holds a slow term of the opposite sign, which peaks
near 1.3 us, so no single exponential fits it. The bench now prints the largest
error from 700 ns on (residue_pct, row slow_residue), which bounds every slow term
at once. It is 0.025 to 0.037% (``signoff sim signoff/pga.toml settle``,
schematic).

15. Common-mode loop gain at full scale
=======================================

The first common-mode loop had only 6 to 9 dB of loop gain at idle and 2.2 to 4.7 dB
at full-scale output, so the output common mode moved by 10 to 29 mV over the swing
(cmsweep bench, schematic, full run). Two thirds of the loss at full scale was in
the DDA, whose pairs lose gm when steered, and the output stage draws about 0.6 uA
more at full scale, which needs vcmfb 5 mV lower. The divider side of each pair is
now copied into vcmfb through a 2.1 Mohm and 0.26 pF filter (300 kHz), which nearly
triples the DC gain and leaves the crossover region unchanged, and matched tail
units return the copied current. The divider-side devices are 12% wider, so the vcm
side gains current as the output swings either way. The error is now 1.4 to 6.3 mV
and the full-scale gain 9.8 to 13.2 dB, with a common-mode margin of 88 to 101
degrees (``signoff sim signoff/pga.toml cmsweep`` and ``loop``, schematic). An
unfiltered copy lowered the no-load margin to 3 to 17 degrees, and a 1 pF filter
slowed start-up to 13.5 us at ss_cold. Four other tries failed in scratch runs
before this one. A vcm-side diode shrunk to 0.66 um in place of the sink moved the
balance to a 23 mV idle error at tt. Capacitors across the 780 kohm divider
resistors pushed the no-load crossover above 30 MHz. Cross-coupled copies of 0.5 and
0.75 um PMOS spread the idle balance by up to 10 mV over the corners through narrow-
width effects, so every copy is a 1.5 um unit. A half-size sink of 0.75 um ran 10%
below half a tail at ss_cold, so the sink is two whole tail units.

16. Function bench over full scale
==================================

The function bench drove 0.8 V of differential input at 0 dB and the same output
at every code, so each output swung from 0.16 to 0.96 V, well past the 0.35 to
0.85 V of the 1 V full scale. The stage-3 driver then left saturation and the
24 dB gain read 0.122 dB low at ss_hot (function bench, full run). The bench now
drives 0.5 V peak of differential output, the full scale, and the worst error is
0.011 dB over the five corners (``signoff sim signoff/pga.toml function``,
schematic).

17. Wide single fingers
=======================

A 32u/2u stage-2 PMOS in one finger carried 2.6 uA where 10.9 uA was expected, and
the lv NMOS current density also changed with finger width (scratch operating-point
runs of the kit's PSP models at tt). Every wide device is now split into fingers of
8 um or less.

18. Rc replica current over process
===================================

Most of the crossover spread came from Rc - 1/gm2 and not from gm1. The replica's
1 um wide sink moved its current by 27% between ss and ff, so Rc moved with it and
crossover fell to 3.15 MHz at ss_hot (loop bench, schematic, full run). The sink is
now a whole unit of the reference diode, the replica copies the 24u/2u stage-1 load,
and Rc sits near twice 1/gm2. Crossover spans 3.6 to 6.8 MHz (``signoff sim
signoff/pga.toml loop``, schematic).

19. Stage-2 device length
=========================

Lengthening the stage-2 PMOS to 2 um along with the stage-1 loads raised the gate
load on node 1, and with Rc it cost about 5 degrees of margin at ff_cold (loop
bench, schematic). The stage-2 device is back at 16u/1u, and its current ratio to
the 24u/2u load stays within 3% of its tt value over the corners.

20. Stage-3 degeneration
========================

A first retune with 5.3 kohm in each stage-3 source met every loop, noise and settle
row, but the 24 dB gain read 0.157 dB low at ss_hot (function bench, schematic),
because the stage-3 gain collapsed near the output's limit. That bench still drove
the outputs past full scale (item 16), but the degeneration also costs headroom
within it. The resistors are 3.2 kohm, with Mz, Cc2 and the output loads retuned,
and the worst function error at full scale is 0.013 dB (``signoff sim
signoff/pga.toml function``, schematic).

