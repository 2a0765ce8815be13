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


21. Operating point with the keeper open
========================================

With the keeper's switches open, its two 2 pF capacitors reach the outputs only
through off-state leakage. At -40 C that leakage is too small for Newton iteration,
so ngspice fell back to its transient operating point in every AC and DC bench at
ss_cold, and once the blocks carried their wire estimates that fallback failed too
(loop bench, ss_cold, schematic). A run with the keeper closed converged at once. The
sign-off configuration now sets ``rshunt=1e12``, a 1 Tohm path from every node to
ground, which draws under 1 pA a node and lets the operating point converge at every
corner with no fallback.

22. Transient fallback in the benches with the controller
=========================================================

The function and testmode benches never reached a direct operating point, so each
transient started from ngspice's transient fallback, with the controller's bridges
and latches in whatever state it left (run logs at tt). Both benches now ramp the
supply and the reference current from zero over 1 us, so the operating point is the
unpowered one, and hold the circuit in reset or at zero input for 8 us and 6 us while
the bias starts. Neither run log shows a fallback now.

23. Pad resistor over the corners
=================================

The 24 dB loop with the tester's pads on the outputs needs 60 degrees. A 30 um rhigh
pad resistor gave 61 degrees at ff_hot (loop bench, force24_pm_dm_deg, schematic),
but rhigh spans 2.2 to 1 between ss_cold and ff_hot (64.7 against 29.2 kohm for that
size, scratch operating point runs at the five corners). The pad time constant at
ss_cold was then 0.67 us, and two standalone testmode runs at hold = 128 showed that
the 0 and 6 dB readings needed hold = 48 to come within 0.02 dB at ss_cold. The pad
resistor is now an rppd of 2 um by 240 um, which spans only 1.2 to 1 (11.8 to
14.4 kohm per 100 um) and gives 61.0 to 66.1 degrees (``signoff sim
signoff/pga.toml loop``, schematic with the wire estimates).

24. Test-state hold
===================

The hold was set from two standalone testmode runs at hold = 128 without mismatch,
at ss_hot and ss_cold, with the rppd pad resistor (schematic, ``signoff sim`` of a
copy of the bench). Each strobe value at a shorter hold was read from the same
records at the time that hold would strobe. The gain errors in dB against hold are
given below. Codes 0 and 1, which have the shortest states, set the hold.

.. list-table::
   :header-rows: 1

   * - Corner and hold
     - 0 dB
     - 6 dB
     - 12 dB
     - 18 dB
     - 24 dB
   * - ss_hot, 24
     - 0.0325
     - 0.0517
     - -0.0003
     - 0.0016
     - -0.0050
   * - ss_hot, 32
     - 0.0051
     - 0.0061
     - -0.0005
     - -0.0019
     - -0.0052
   * - ss_hot, 128
     - 0.0014
     - 0.0005
     - -0.0005
     - -0.0017
     - -0.0052
   * - ss_cold, 24
     - 0.0457
     - 0.0641
     - 0.0095
     - 0.0123
     - 0.0131
   * - ss_cold, 32
     - 0.0126
     - 0.0149
     - 0.0094
     - 0.0120
     - 0.0131
   * - ss_cold, 128
     - 0.0078
     - 0.0076
     - 0.0093
     - 0.0120
     - 0.0131

At hold = 32 every reading lies within 0.008 dB of its hold = 128 value, inside the
0.02 dB that the gain budget gives to settling, so the testmode bench runs at
hold = 32 (1537 clocks after reset).

25. Ringing in the done state
=============================

In DONE the controller kept the pads on the outputs, so the 0.34 V output step from
the last forced pair to the common pair settled through the 24 dB loop with the
tester's 10 pF. At ss_hot that step overshot by 17% and rang at about 0.18 MHz, and
the done window 3.3 to 4.8 us after DONE read 7.5 mV against 2 mV (hold = 128 run,
rppd pad resistor, schematic). DONE now leaves both pad paths open, as IDLE does,
because no reading is taken there. The same window then reads 0.003 mV at ss_hot
(hold = 4 run, schematic).

26. Kick settling record
========================

The settle bench first gave the conversion phase 1.2 us. At ss_hot and ss_cold the
keeper's kick was still more than 1 mV from its end 0.58 us after the switch closed,
inside the last 10% of the record that the recovery measure requires to be settled,
so the measure refused the record (settle bench, schematic). The conversion phase now
lasts 2 us, and the kick comes back within 1 mV in 431 to 591 ns (``signoff sim
signoff/pga.toml settle``, schematic).

27. Drawn core
==============

The OTA and the common-mode loop are drawn by ``layout/pga_core.py``. Five failures
were met on the way, each found in ``signoff run signoff/pga_core.toml`` or in the
extracted netlist.

- The first bench of the OTA alone fed each output straight back to an input, so
  the inputs' common mode followed the outputs and the operating point latched with
  both outputs at 1.18 V. The bench now feeds back only the differential output and
  holds the inputs' common mode at vcm.
- With the routing tracks in alphabetical order, each net of half a ran beside its
  twin of half b, and extraction showed 78 fF between c3a and c3b, 31 fF between n2a
  and n2b and 19 fF between n1a and n1b. Every channel now holds half a's nets, then
  the quiet nets with a vss track, then half b's nets in mirror order, which leaves
  under 5 fF between the n1 and c3 twins and 14 fF between n2a and n2b.
- With Cc1 at the far end of the capacitor rows, n1a carried 168 fF and c3b 166 fF of
  wiring, and the differential margin at tt fell from 64 to 57 degrees (loop bench).
  Cc1 now sits beside the left-edge vertical lines, and the margin at tt is 58.8
  degrees drawn against 64.0 on the schematic.
- Adjacent n1a and n2a tracks put 42 fF from node 1 to node 2 around Rc. The two nets
  now sit at opposite ends of each half's tracks, and the coupling is 11 fF.
- MIM.g limits one MIM device to 5625 um2, so each 16.6 pF Cc2 is drawn as four
  52.5 um units, whose areas LVS adds up.

28. Extracted margin at ff_cold
===============================

The first extracted run gave 51.4 degrees at ff_cold against 57.3 on the schematic
(row pm_differential, 55 degrees or more), and crossover at ss_hot fell from 3.53 to
3.43 MHz (row crossover, 3.5 MHz or more), both from ``signoff sim signoff/pga.toml
loop``. Adding each extracted net's wiring capacitance to the schematic at ff_cold
showed where the margin went: n2 (285 fF) cost 3.8 degrees, the Rc-Cc2 node za2
(143 fF) 2.0, node 1 (91 fF) 1.1, the OTA input (13 fF) 0.6 and c3 (77 fF) 0.4. The
OTA input node holds about 300 fF with the pair and the ladder side in equal parts
(poles bench, schematic), so the tap-node pole near 18 MHz is the largest phase loss
at the 6.6 MHz crossover of ff_cold. A ladder of 0.75 times the resistance gave 65.0
degrees at ff_cold but slowed the large-signal step to 265 ns at ss_hot and raised
the slow residue to 0.118%, over the rows settle_slew and slow_residue, because the
output pole moved toward the Rc zero. The ladder keeps its 120 kohm and is now built
of 1.5 um wide rppd with the lengths retuned (ladder_ratio 0.0032 dB, ladder bench,
schematic), which cuts its area by 44%. That gave 59.5 degrees at ff_cold on the
schematic with no change to settling at ss_hot (654 ns, residue 0.037%), and 1 um
wide devices gave 61.2 degrees but a doubled rppd mismatch.

The layout was reworked at the same time, each step measured with the loop bench at
ff_cold and ss_hot on a fixed copy of the circuits. Wider gaps beside the node-1,
node-2, za2 and c3 tracks, the capacitors in one row with each half's Cc2 on one
merged bottom plate, that plate on za2, and the compensation nets on the tracks
nearest the devices cut n2 from 285 to 73 fF, node 1 from 91 to 45 fF and the c3 to
node-1 coupling from 35 to 6 fF, which gave 2.6 degrees and 0.06 MHz. About 100 fF
of za2 is the MIM bottom plate and cannot be cut. Two tries failed: grouping the
quiet nets put outp beside outn with 30 fF between them and lowered crossover by
0.055 MHz, and wider gaps between the node-1 and node-2 groups lengthened the n2 and
za2 routes. Both were undone. The stage row, taller than one tie strip on each side
can cover, also left N+ 21.25 um from a tie (row lu_b), and now has a second ptap
strip below its devices. With the 1.5 um ladder the extracted core gives 56.05
degrees at ff_cold and 3.54 MHz at ss_hot (``signoff sim signoff/pga.toml loop``).

29. Cc2 after the drawn core
============================

With the drawn core the 0 dB step at ss_hot was still 0.072% from its end at 700 ns
(row slow_residue, 0.05% or less), because its linear part settled 23 ns later than
on the schematic (settle bench, extracted). Turning Cc2 over again, with its bottom
plate on n2, gave 0.065%. Since crossover rests on Rc - 1/gm2 and not on Cc2, a
smaller Cc2 raises the Rc zero without moving crossover. At 15.1 pF (100 um square)
the step reached 0.013% but the margin at ff_cold fell to 54.5 degrees, and at
15.8 pF (102.5 um square) the figures are 0.038% at ss_hot and 55.3 degrees at
ff_cold, with crossover 3.56 MHz at ss_hot (``signoff sim signoff/pga.toml settle``
and ``loop``, extracted core).

30. Corner crossings
====================

The shortest bench of each block was run once at the crossings of the
specification's ranges that the five sign-off corners leave out, on the extracted
core (``make crossings``, which runs ``crossings/run.py`` on
``crossings/pga_crossings.toml``). The table below is written by that script, and
each status is signoff's for that corner alone. A figure that misses its row is
marked.

.. crossings table start

.. list-table::
   :header-rows: 1

   * - Block
     - Row
     - Limit
     - x_ss_cold_hv
     - x_ff_hot_lv
     - x_ss_bcs_cold
     - x_ss_bcs_hot
     - x_ff_wcs_cold
     - x_ff_wcs_hot
   * - pga_ota
     - dc_gain (dB)
     - >= 80
     - 98.63
     - 84.3
     - 94.37
     - 83.52
     - 95.77
     - 84.67
   * - pga_ota
     - pm_differential (deg)
     - >= 55
     - 64.25
     - 63.71
     - 80.37
     - 67.26
     - 64.45
     - 66.45
   * - pga_ota
     - pm_common_mode (deg)
     - >= 45
     - 87.68
     - 92.16
     - 98.97
     - 94.72
     - 87.61
     - 94.46
   * - pga_ota
     - crossover (MHz)
     - >= 3.5 and <= 7
     - 5.6
     - 4.144
     - 5.047
     - 3.568
     - 5.437
     - 4.102
   * - pga_ota
     - pm_6db (deg)
     - >= 45
     - 65.57
     - 63.29
     - 72.72
     - 64.69
     - 64.64
     - 67.08
   * - pga_ota
     - pm_12db (deg)
     - >= 45
     - 66.06
     - 62.77
     - 65.85
     - 62.74
     - 64.13
     - 67.08
   * - pga_ota
     - pm_18db (deg)
     - >= 45
     - 64.21
     - 62.7
     - 60.99
     - 62.41
     - 62
     - 66.22
   * - pga_ota
     - pm_24db (deg)
     - >= 45
     - 62.92
     - 65.17
     - 59.91
     - 65.27
     - 61.09
     - 67.19
   * - pga_ota
     - pm_force_24db (deg)
     - >= 60
     - 66.08
     - 59.11 (missed)
     - 64.44
     - 58.57 (missed)
     - 66.31
     - 62.1
   * - pga_ota
     - pm_noload_dm (deg)
     - >= 55
     - 62.55
     - 62.82
     - 68.92
     - 64.67
     - 62.18
     - 64.81
   * - pga_ota
     - gm_outputs_open (dB)
     - >= 6
     - 11.3
     - 14.77
     - 12.56
     - 15.08
     - 11.38
     - 13.41
   * - pga_ota
     - pm_noload_cm (deg)
     - >= 45
     - 87.55
     - 91.57
     - 94.16
     - 93.43
     - 87.47
     - 93.3
   * - pga_ota
     - pm_cm1 (deg)
     - >= 45
     - 48.01
     - 60.07
     - 51.3
     - 61.38
     - 46.28
     - 57.18
   * - pga_ota
     - pm_cm2 (deg)
     - >= 45
     - 65.88
     - 85.41
     - 72.99
     - 87.43
     - 63.49
     - 78.99
   * - pga_cmfb
     - cm_error (mV)
     - <= 10
     - 9.464
     - 6.633
     - 4.076
     - 5.435
     - 7.28
     - 3.734
   * - pga_cmfb
     - cm_gain_fullscale (dB)
     - >= 6
     - 13.13
     - 8.794
     - 10.24
     - 8.263
     - 12.3
     - 9.964
   * - pga_cmfb
     - pm_cm_fullscale (deg)
     - >= 45
     - 102.6
     - 104.6
     - 106.5
     - 106.4
     - 106.4
     - 109.4
   * - pga_bias
     - startup (us)
     - <= 20
     - 6.063
     - 3.775
     - 4.248
     - 4.233
     - 7.331
     - 4.859
   * - pga_ladder
     - ladder_ratio (dB)
     - <= 0.005
     - 0.000759
     - 0.0009901
     - 0.001544
     - 0.0009286
     - 0.000748
     - 0.002593
   * - pga_testbus
     - switch_tap (kohm)
     - <= 10
     - 1.155
     - 0.9705
     - 4.444
     - 2.208
     - 1.099
     - 0.9705
   * - pga_testbus
     - switch_tap_hot (kohm)
     - <= 2.5
     - 1.155
     - 0.9705
     - 4.444 (missed)
     - 2.208
     - 1.099
     - 0.9705
   * - pga_testbus
     - switch_force (kohm)
     - <= 5
     - 0.8249
     - 0.7217
     - 2.413
     - 1.454
     - 0.8254
     - 0.7217
   * - pga_testbus
     - switch_sense (kohm)
     - <= 5
     - 1.116
     - 0.9676
     - 3.368
     - 1.98
     - 1.114
     - 0.9676
   * - pga_testbus
     - switch_pad (kohm)
     - <= 5
     - 1.116
     - 0.9676
     - 3.368
     - 1.98
     - 1.114
     - 0.9676
   * - pga_keeper
     - settling (ns)
     - <= 1000
     - 620.5
     - 649.4
     - 588.8
     - 734
     - 552
     - 648.6
   * - pga_keeper
     - settle_slew (ns)
     - <= 250
     - 195
     - 190.6
     - 208.1
     - 214
     - 191.2
     - 197.4
   * - pga_keeper
     - settle_linear (ns)
     - <= 550
     - 425.5
     - 458.8
     - 380.7
     - 520
     - 360.7
     - 451.3
   * - pga_keeper
     - slow_residue (%)
     - <= 0.05
     - 0.03664
     - 0.05106 (missed)
     - 0.03347
     - 0.1759 (missed)
     - 0.01067
     - 0.03709
   * - pga_keeper
     - settle_kick (ns)
     - <= 1000
     - 490.2
     - 549.2
     - 474.8
     - 611.6
     - 411.9
     - 552.1
   * - pga_keeper
     - keeper_delay (ns)
     - >= 1
     - 3.322
     - 3.399
     - 4.201
     - 5.294
     - 2.817
     - 3.895
   * - pga_keeper
     - settle_reconnect (ns)
     - <= 1000
     - 574.4
     - 542.8
     - 492.4
     - 617.2
     - 506.9
     - 613.5

.. crossings table end

The table is that of the final layout, with the damped local loops of note 52 and
Cc2 of 12.1 pF (``make crossings`` with the circuits and benches of commit bdf9949).
Every block works at every crossing. dc_gain (83.5 dB or more), crossover (3.57 MHz or
more), cm_error (9.46 mV or less) and the local-loop margins (pm_cm1 46.3 degrees or
more) are met there. Two rows miss, both at 85 C and 1.08 V: pm_force_24db (59.1
degrees at fast MOS and 58.6 degrees at slow MOS with best-case passives, against 60)
and slow_residue (0.176% at slow MOS with best-case passives and 0.051% at fast MOS,
against 0.05%). Each stands on the pending list with its figure. The tap gate's
4.4 kohm at -40 C is judged against the 2.5 kohm that only 85 C must meet, and holds
its 10 kohm row.

31. Transient fallback in the common-mode sweep
===============================================

The sign-off run notes that the cmsweep bench at tt reached one operating point only
through ngspice's transient fallback, the one at full-scale input for the AC run
after the DC sweep. Stepping the input there in three operating points, nodesets of
0.85 and 0.35 V on the outputs, a sweep from full scale down, and the full-scale AC
run first with the nodesets followed by a sweep in 5 mV steps each left at least one
fallback, in the last try at one point of the DC sweep (scratch copies of the bench
at tt, extracted core). The case is open and on the pending list. The bench's
figures at tt (3.15 mV, 12.4 dB and 100.7 degrees) agree with those of every try
within 0.01. With the OTA of note 52, every cmsweep run of the clean-clone sign-off of
commit aa697fa, the 36 mismatch samples included, reaches its operating point by gmin
stepping, with no transient fallback in any log, so the case is closed.

32. Rules bench rebuilding the layout
=====================================

The rules bench first ran ``make layout`` itself. A fault reruns its row at every
corner at once, so five copies wrote the same GDS together and one failed, and the
second clean-clone run refused the planted layout_tie_dropped fault (SIGNOFF FAIL,
faults). The bench now only reads the GDS that ``make layout`` and the fault's own
build wrote. With the clean tree all five concurrent runs give lub_violations = 0,
and with the patched layout all five give 12 (``signoff sim signoff/pga.toml
rules``).

33. Model settling 29% off at ss_cold
=====================================

The first model took the OTA's loop gain as T0 (1 + s/wz) / ((1 + s/wp1) (1 + s/wo)
(1 + s/wp3)), fitted from 1 Hz to 100 MHz, with the output pole wo set by the load.
Its 0 dB settling time was within 1.1% of the transistors' at tt, but 28.9% long at
ss_cold, 11.8% at ss_hot and 10.2% at ff_cold (model bench, all five corners,
extracted core). A 10 mV step at ss_cold showed the cause in the linear part alone:
the transistors overshoot 7% and settle in 381 ns with a small undershoot, the
model overshoots 3.7% and creeps in over 440 ns, and the fit missed the loop gain by
up to 1.3 dB between 1 and 5 MHz. The model now carries a second zero and a second
high pole (the Cc1 path, the output cascode and the tap node, which one real pole
could not stand for), and the fit stops at 50 MHz, above which the loop gain is far
below unity and the fit only chased the highest poles. The errors are 10.3, 7.3,
3.5, 2.2 and 3.1% at ss_cold, tt, ss_hot, ff_cold and ff_hot (model bench, all five
corners, extracted core). The model remains slower than the transistors in
the first 100 ns of the step, where it slews about 10% later (model_slew_ns against
transistor_slew_ns), which no loop-gain fit can mend.

34. Model fit too slow for sign-off
===================================

The fit's simplex ran its full 3000 steps at every start, and one corner took two
minutes of fitting. With a stop once the simplex has shrunk to 1e-7 in both cost and
parameters, the same fit takes 3 to 14 s and gives the same parameters to four
digits (the five corners of the run in note 33).

35. Hold = 0 counted right only by wrap-around
==============================================

With hold = 0 standing for 256, an OFFSET state lasts 1024 clocks, which a 10-bit
length turns into 0. Its last count, length - 1, then wrapped to 1023 and the state
still lasted 1024 clocks, so the sequencer bench passed, but only by the wrap. The
count and the length now have 11 bits.

36. A planted Rc-replica slip that stopped the benches
======================================================

The first try at a circuit slip for the model, the Rc replica's diode Mr2 drawn as
wide as the Rc devices (5.15 um), raised crossover to about 15 MHz with the phase
through -180 degrees there. The model bench's fit then failed, and so did the poles
bench's, so the slip would have crashed its row and not been caught by it. The
planted fault uses a diode of 2 um, a plausible slip, which moves the model's Rc
zero from 1.71 to 1.34 MHz and its crossover from 4.7 to 8.3 MHz, so the ratio of
the two goes from 2.8 to 6.2 against the row's 2 to 5 (model bench at tt on the
patched netlist). The transistors' margin falls to 52.4 degrees there.

37. Model held at its limit after an overload
=============================================

The model clamped its outputs at the supply but let its dominant node and higher
poles go on integrating. After 50 us of a 1.5 V input at 0 dB the output stayed at
its limit for 35 us once the input returned to zero (scratch run of the model at
typical), and the recovery grew with the time spent clipped. The model's states now
hold while the output is at its limit and the drive pushes further into it, as the
OTA's inner nodes saturate with the output. Recovery from twice full scale at
24 dB then takes 1.68 us instead of 2.25 us (``make model-settling``), and the 0 dB
step, which never reaches the limit, is unchanged at 565.5 ns. The transistors'
recovery was not simulated.

38. Time reversal with a digital clock
======================================

A testmode run clocked by a d_osc straight into the controller (10 ns maximum step)
stopped with "time reversal (5.295e-05->5.294956181e-05) in Icarus Shim VPI" at
52.95 us, as fneg rose (standalone ngspice run of the testmode deck at tt, 94.9 s).
d_cosim runs Icarus only once an analog step has been accepted: a 40 us record with
the pulse clock rejected 542 time points and a whole run with the breakpoint-free
clock of note 39 rejected 3139, with no reversal. The exception is a controller
output that appears more than d_cosim's delay (then 1 ns) before the end of a step.
d_cosim then cuts the step back to the output time plus a third of the delay, and if
that shorter step is rejected again, the next try ends before the time that Icarus
has already reached. With the pulse clock the steps near an edge were a fraction of
a nanosecond, so it never happened there. The controller's outputs now leave 25 ns
after the edge (``delay=25n`` in ``benches/common/ctrl.spice``), longer than the
largest time step of any bench that includes it (20 ns in testmode, 5 ns in
function), so d_cosim never cuts a step back and every output lands exactly 25 ns
after the edge that Icarus saw. A d_osc run with a 12 ns delay and a 10 ns step ran
through without a reversal (standalone at tt, 99.4 s).

39. Test-mode run time without clock breakpoints
================================================

The 83 testmode runs took about 280 of the 350 CPU-minutes of a clean-clone CI run,
about 200 s each, because every edge of the 10 MHz pulse source was a breakpoint that
cut the time step (note 13). The clock is now a behavioural source with the same
wave and 1 ns edges behind the same 1 kohm. It sets no breakpoints, so an edge reaches
the controller at the first time point after its crossing, at most one 20 ns step
late, and every strobe stays in its clock period (24 to 44 ns later than before, of
which 25 ns is the output delay of note 38). A clock edge taken within one step then
cost about six Newton iterations, because XSPICE moves a bridge input by about 0.1 V
per iteration, and ``convabsstep=2`` lifts that limit. ``set xtrtol=7`` restores the
usual truncation tolerance, which XSPICE cuts to 1 in any deck with a code model, and
KLU saves about 7% more. A nominal run now takes 50 to 53 s of CPU time at tt, ss_hot,
ff_cold and ff_hot against 199 to 208 s, and the twelve ss_cold samples with the
nominal run took 50.1 s a run against 207 s (``signoff sim signoff/pga.toml testmode``
with ``-j 1``, user time, extracted core, before and after on the same commit). No
gain reading moved by more than 0.00016 dB at tt and ss_hot, the offset and ring
figures agree, and over the twelve ss_cold samples the largest change was
0.000155 dB (gain_0db's 3-sigma band 0.03469 to 0.03473 dB).

40. DC gain lost at 85 C and 1.08 V
===================================

At slow MOS with best-case resistors, 85 C and 1.08 V the input pair sat in triode
(Vds 74 mV against a vdsat of 139 mV, gds 52 uS against gm 189 uS), because the rhigh
drop that set vbnc1 fell to 97 mV, and node 1 (about 225 kohm) and node 2 (about
140 kohm) each had their 2 and 1 Mohm sense resistors in parallel (operating point of
the openloop bench at x_ss_bcs_hot, schematic). The gain peaks near vbnc1 = 0.82 V at
every corner, so the drop is now an rppd (10% over its corners, where rhigh moved
vbnc1 by 70 mV), and the sense resistors are 4 and 2 Mohm. DC gain went from 76.6 to
83.5 dB at x_ss_bcs_hot and from 79.7 to 84.3 dB at x_ff_hot_lv (openloop bench,
extracted core). Only 258 mV separates the tail from node 1 at x_ss_bcs_hot, less
than the two saturation voltages, so the pair and its cascode still sit about 15 mV
under vdsat there. The row is met, but that headroom is the structure's limit.

41. A notch in the common-mode loop
===================================

With 8 Mohm sense resistors at node 1 and 4 Mohm at node 2 the local common-mode
loops resonated near 110 kHz, and the output common-mode loop gain dipped to
-8.5 dB there (loop bench at ss_cold, schematic). At 4 and 2 Mohm the loop gain falls
smoothly.

42. A long rhigh lumps its capacitance on node 1
================================================

A single 2720 um rhigh device in the schematic puts half its capacitance on node 1,
which cost 2.1 degrees at ff_cold. The drawn resistor is extracted as separate
segments, so the schematic writes it as two pieces in series, which recovered
1.3 degrees (loop bench at ff_cold, schematic).

43. A lower Rc zero against the slow residue
============================================

The margin at ff_cold grows as the Rc zero falls, but the slow residue at ss_hot grows
faster: Cc2 of 90 um square gave 56.98 degrees converting and a residue of 0.0565%
(extracted), and Cc1 of 1.4 and 1.6 pF gave 0.072 and 0.135% (schematic), against the
0.05% row. The zero was kept near 1.35 MHz at ss_hot, and the margin came from
5.7 kohm of stage-3 degeneration with a larger Rc (14.9 kohm at tt), a smaller Cc2
(11.5 pF) and Cc1 of 1.2 pF. The converting margin at ff_cold is 56.05 degrees against
53.7 before, and 57.37 degrees tracking (loop bench at all five corners, extracted
core). The plan's 57-degree target (stretch rows pm_target_tracking and
pm_target_converting) is missed by 0.95 degree in the converting state at ff_cold
alone. With 20 fF added to each OTA input, for gates still to come, ff_cold gives 56.33
and 55.00 degrees (loop bench on a copy with the capacitors added, extracted core).
The largest loss left is the input-node pole, with about 296 fF at ff_cold. A smaller
input pair would help but moves the offset and noise rows, and was not tried.

44. Cc2 plates in the extracted margin
======================================

The extracted capacitances of za2 (84 fF), n2 (70 fF) and za1, added to the
schematic, cost 3.1 degrees at ff_cold (loop bench, schematic with the capacitors
added). The smaller Cc2 of note 43 lowers them.

45. Degeneration and the full-scale common-mode error
=====================================================

With 5.7 kohm of degeneration the stage-3 driver sat at its saturation edge at a
0.35 V output, and the full-scale common-mode error at ff_cold rose from 8.4 to
10.2 mV (cmsweep bench, extracted). Mc2 of the bias at L = 5 um lifts vbnc by about
30 mV, which brings it back to 8.8 mV. Start-up at ss_cold takes 14.2 us against
6.3 us before, because the 4 Mohm sense resistors slow the local common-mode loops
(startup bench, extracted, row limit 20 us).

46. A slow common-mode tail after the 24 dB kick
================================================

With the 4 and 2 Mohm sense resistors of note 40, the conversion bench's error at the
sample after a 24 dB kick rose from 0.98 to 2.68 mV at ss_hot, against 1 mV (conversion
bench at all five corners, extracted core). The schematic of the same OTA gave
0.30 mV, and the extracted record showed a wander of about 1 mV lasting several
microseconds after each kick. The extraction held 11.3 fF from cm1 to outn against
2.8 fF to outp, because the layout script places cm1's track beside the last track of
half a in the PMOS row's channel, and cm2 sat nearer outp than outn in the stage-2
row's channel. Each output step thus puts a common-mode charge on the sense nodes,
which recover in microseconds, and a full-scale output turns part of that into a
differential error. Adding 8.5 fF from cm1 to outn and 5 fF from cm2 to outp to the
schematic reproduced the miss (2.35 mV at ss_hot, schematic). A capacitor of 1 pF from
cm1 to vdd did not help (2.44 mV), and 0.25 pF across each sense resistor cured the
tail (0.93 mV) but cost about 4 degrees at ff_cold.

Moving the tracks in the layout script cured the kick but not together with the slow
residue of the 0 dB step, which the longer routes moved (conversion and settle
benches at ss_hot, extracted core):

.. list-table::
   :header-rows: 1

   * - Layout
     - kick_24db (mV)
     - slow_residue (%)
   * - sense tracks beside the halves (drawn)
     - 2.68
     - 0.043
   * - sense tracks in the middle of the quiet nets
     - 1.78
     - not run
   * - the same with 1.6 um more room each side
     - 0.71
     - 0.060
   * - the same, room in the channels only
     - 1.46
     - 0.053
   * - the same, 0.8 um more room
     - 0.89
     - 0.058
   * - 1.6 um more room, Cc2 of 10.7 pF
     - 0.45
     - 0.107
   * - 1.6 um more room, Cc2 of 10.3 pF
     - 0.84
     - 0.134

slow_residue is a row that was met, so the drawn layout stays, and kick_24db is on the
pending list with its figure. A layout that keeps the sense tracks away from the
outputs without lengthening the compensation routes, or a lower-impedance
common-mode sense, is the next thing to try.

47. Model fit spending its spare pair on a doublet
==================================================

After the OTA retune the model bench's fit placed its spare zero and pole as a nearly
cancelling pair near 0.3 MHz, below crossover. At tt the row model_zero_place then took
that zero as the Rc zero and read 14.9 against 2 to 5, and at ss_hot the model's 0 dB
step kept a tail of 0.7 per mille for a microsecond, so model_settling read 19.8%
against 15% (model bench at all five corners, extracted core). The sweeps carry no such
doublet that the transistors' step shows. The fit now pays for a higher pole or second
zero below half the crossover, which leaves its rms error unchanged (0.015 at tt,
0.021 at ss_hot), and a zero within 25% of a fitted pole is never taken as the Rc
zero. model_settling is 0.9 to 5.1%, model_settling_24db 0.3 to 3.7% and
model_zero_place 2.38 to 3.11 over the five corners (model bench, extracted core).

48. Recovered singular matrices without the global shunt
========================================================

With the 1 Tohm shunt gone from every node (finding R27), the first Newton try of some
operating points finds a singular matrix on a middle node of a long extracted rhigh
chain, which gmin stepping then solves ("Warning: singular matrix: check node
xota.net_154_4_182_94" in the model bench at ff_hot, and in the loop bench at ss_hot
and the conversion bench at ff_hot). The model and poles commands failed every run
whose log held "singular matrix". They now pass such a warning only when gmin or
source stepping completes within the next three lines, and any other singular matrix,
error or aborted run still fails them. The keeper's held nodes have a 6 Mohm rhigh to
their outputs in place of the shunt, which moves a held sample by under 0.01% in a
1 us conversion.

49. Error of the next sample after a 24 dB kick
===============================================

The conversion bench runs 1 us conversion and 1 us track cycles at 24 dB and changes
the input by full scale at the start of a track phase, so the keeper still holds the
old sample when it closes 1 us later. The kick is then 0.90 to 0.98 V differential
(kick_step_mv), and the sample after the next 1 us of conversion and 1 us of track is
compared with the settled sample 6 us later, for both directions of the change. The OTA
as first drawn gave 0.18 to 0.98 mV over the corners. The retuned OTA of note 43 gives
1.08 mV at tt, 1.20 at ss_cold, 2.68 at ss_hot, 0.14 at ff_cold and 0.79 at ff_hot
(row kick_24db, conversion bench at all five corners, extracted core),
for the reason of note 46.

50. Common-mode error under mismatch
====================================

The common-mode loop's DDA pairs (4 um x 1 um) sit behind 780k/220k dividers, so each
pair's offset reaches the outputs about 4.5 times larger, and the loop's DC gain is
only about 7.8 at idle (0.1 uA into each output moved the common mode by 1.22 mV,
against 10.7 mV with the loop open). The OTA's and the bias's own mismatch alone gave
about 3.5 mV sigma. Three designs were tried against 10 mV at 3 sigma of 12 samples
(cmsweep bench at tt, ss_hot and ss_cold, extracted core unless stated):

1. Averaging sense: two 1 Mohm rhigh from the outputs to one node, one 8 um x 4 um
   pair against vcm, nine filtered copies of its diode for DC gain. 7.69 mV at
   ss_cold, but the block then has no differential-difference pairs, which the
   specification names, and the full-scale 0 dB step dipped the output common mode
   by 44 mV with a slow tail, so slow_residue read 0.064% at ss_hot against 0.05%
   (0.093% without 25 fF across each sense resistor, which in turn pulled crossover to
   3.517 MHz). Dropped.
2. DDA pairs of 16 um x 8 um behind 700k/300k dividers, seven copies, tail and sink
   units of 1.91 um x 2 um. 47.1 mV at ss_cold (samples 3.9 to 35.0 mV, sigma
   10.3 mV), 20.6 mV worst at tt. The small tail and sink units set the mismatch.
3. As 2 with units of 4.6 um x 8 um: 14.4 mV at tt (schematic), but the 8 um units
   do not track the 2 um bias diode, and the nominal error moved from +41 mV at ss_cold
   to -44 mV at ff_hot (extracted). Stacks of four 2 um devices still moved it by 17 mV.

Dividers of 500k/500k steered the pairs (-45 mV at full scale, tt, schematic), and
100 kohm of source degeneration lowered the full-scale loop gain from 13.9 to 11.5 dB.
The signed-off loop stays in place, and the row cm_error_mismatch is on the pending
list with its figure. A local 8 um reference for the tail and sink units, fed from one
2 um unit, is the next thing to try, at the cost of its current.

51. Operating point at zero supply without the shunt
====================================================

The function and testmode benches ramp the supply from zero, so their operating point
is taken with the supply at zero. Without the global shunt of note 48, at -40 C the
rhigh sense chains with the nodes around them form islands whose only path to ground
is off-state leakage. One function sample at ss_cold then failed gmin and source
stepping ("singular matrix: check node xpga.xota.net_69_6_182_94"), fell back to
ngspice's transient operating point, and its transient had not finished after
11 minutes (function bench, 12 samples at tt, ss_hot and ss_cold, extracted core; the
36 runs took 5546 CPU-seconds). Both benches now start their transient from every
node at zero (uic), which is the unpowered state that the ramp assumes, as the
startup bench already did. The twelve ss_cold samples and the nominal run then took
436 CPU-seconds for the function bench (all met, 0.027 dB worst) and 709 for the
testmode bench (gain rows 0.055 dB and offset 4.54 mV at 3 sigma, all met).


52. Local common-mode loops
===========================

The stage-1 loads sense node 1 through two 4 Mohm rhigh into cm1, and the stage-2 loads
sense node 2 through two 2 Mohm into cm2. The sense ends (cm1s, cm2s) and the load gates
(cm1, cm2) are now separate ports of pga_ota, tied in circuits/pga.spice, so that the
loop bench breaks each loop at its load gates with a series source and a shunt current,
as at vcmfb. With the OTA of the previous revision the stage-1 loop had 35.0 degrees at
ss_cold, 38.1 at ff_cold and 41.1 at tt, and the stage-2 loop 52.4 degrees at ss_cold
(loop bench probes, schematic). The two loops cross over together near 0.2 MHz, so each
margin is read with the other loop closed.

A lead across the whole sense resistor loads node 1 for the differential signal. Each
sense resistor is therefore drawn in two halves, and the lead sits across the half at
the sense node only. The half at node 1 keeps the lead 2 Mohm away from node 1, where
0.1 pF is 0.3 Mohm at the differential crossover, and the differential margins did not
move by 0.1 degree for any lead tried. The stage-1 margin at ss_cold, its worst corner,
against the lead (schematic, all five corners run):

.. list-table::
   :header-rows: 1

   * - Lead across the cm1s half
     - pm_cm1 at ss_cold (deg)
   * - none
     - 35.0
   * - 0.1 pF
     - 43.3
   * - 0.25 pF
     - 52.0
   * - 0.5 pF
     - 56.2
   * - 1 pF
     - 54.8
   * - 4 pF
     - 50.4
   * - 10 pF
     - 49.3

The 24 dB kick of design note 46 fell with the lead. At ss_hot, with 8.5 fF from cm1 to
outn and 5 fF from cm2 to outp added to the schematic as in that note, kick_24db read
2.35 mV without a lead, 1.59 mV with 0.25 pF, 1.15 mV with 0.5 pF and 0.75 mV with 1 pF.
Without the added coupling it read 0.30 mV, and 0.20 mV with 0.5 pF (conversion bench,
schematic). The layout script now runs the sense and gate nets in the middle of the quiet
tracks of each channel. The extraction then holds 0.90 fF from cm1 to outn against
0.16 fF to outp, and 0.79 against 0.41 fF for cm2, where the previous layout held 11.3
against 2.8 fF for cm1. The leads are drawn in the rhigh row, so the sense and mid nets
need no spine.

A lead on the stage-1 loop alone costs slow residue (design note 53), so the stage-1
lead was held at 0.5 pF, and a 1 pF lead across the cm2s half of the stage-2 sense
resistors lifts both margins by 10 to 15 degrees. On the final layout the figures are
those of the clean-clone sign-off run of commit cc97627 (extracted core):

.. list-table::
   :header-rows: 1

   * - Row
     - Worst over the five corners
     - Before
   * - pm_cm1
     - 47.7 deg at ss_cold
     - 35.0 deg (schematic)
   * - pm_cm2
     - 65.6 deg at ss_cold
     - 52.4 deg (schematic)
   * - pm_differential
     - 58.4 deg at ff_cold
     - 57.4 deg
   * - pm_noload_dm
     - 57.2 deg at ff_cold
     - 56.3 deg
   * - kick_24db
     - 0.73 mV at tt
     - 2.68 mV at ss_hot
   * - startup_mismatch
     - 8.0 us at ss_cold
     - 13.9 us
   * - slow_residue
     - 0.042% at ss_hot
     - 0.043%

The figures before are those of commit e3da00b, from the runs that design notes 43,
46 and 49 name and that commit's sign-off runs. Start-up at ss_cold is 7.9 us nominal and 8.0 us worst of the 12 samples, against
about 14 us before. The plan's 57-degree target is now met in both ADC states.

53. Lead speed against the full-scale residue
=============================================

Every stage-1 lead raised the slow residue of the 0 dB full-scale step at ss_hot
(settle bench, schematic): 0.058% without a lead, 0.081% with 0.25 pF, 0.092% with
1 pF and 0.097% with 4 and 10 pF. A capacitor of 0.5 pF between the two mid nodes,
which loads node 1 as a 1 pF lead does for the differential signal but leaves the
common mode alone, gave 0.055%, and an ideal common-mode lead (a controlled source at
the mean of the mid nets, 2 pF into cm1s) gave 0.157%. The residue thus grows with the
speed of the stage-1 common-mode loop, not with the load on node 1.

The full-scale step pulls the output common mode down by about 30 mV, and it recovers
over about 3 us together with the node-2 common mode (+20 mV). The differential error
after 700 ns follows the slope of that recovery: a faster stage-1 loop moves the common
mode sooner, inside the residue window. A 1 pF lead on the stage-2 sense alone gave
0.054%, and with 0.15, 0.3 and 1 pF on the stage-1 sense 0.071, 0.077 and 0.087%
(schematic).

The layout of the leads moved the residue as well. With no lead at all, the new
layout gave 0.061 to 0.064% at ss_hot against 0.0435% for the previous layout on the
same bench (settle bench, extracted). With the chosen leads the residue at ss_hot
depends on Cc2 as follows (settle and loop benches at all five corners, extracted):

.. list-table::
   :header-rows: 1

   * - Cc2 a side
     - slow_residue at ss_hot (%)
     - settling at ss_hot (ns)
     - pm_noload_dm at ff_cold (deg)
   * - 11.2 pF
     - 0.118
     - 735
     - 55.95
   * - 11.3 pF
     - 0.105
     - 720
     - 56.15
   * - 11.5 pF
     - 0.085
     - 610
     - 56.43
   * - 11.7 pF
     - 0.068
     - 621
     - 56.71
   * - 12.1 pF
     - 0.041
     - 644
     - 57.24

Cc2 is 12.1 pF (92 um x 87.5 um a side). The 11.9 pF layout was not measured, because
the settle bench lost its operating point at ss_cold on KLU (design note 55).

54. Full-scale step under mismatch
==================================

The step bench runs the settle bench's 0 dB full-scale step alone, with 12 samples at
tt, ss_hot and ss_cold. Every sample settles within 816 ns (row settling_mismatch), but
9 of the 12 ss_hot samples leave more than 0.05% of the step after 700 ns, the worst
0.204% (row residue_mismatch). At tt the worst is 0.023% and at ss_cold 0.046%. The
previous OTA gave 0.225% at ss_hot on the same seeds. The misses are an undershoot of
0.1 to 0.2% near 650 to 700 ns after the step. They do not follow the sample's output
common-mode error (cmsweep bench, same seeds, ss_hot; both benches from the clean-clone
sign-off run of commit aa697fa):

.. list-table::
   :header-rows: 1

   * - Sample
     - residue (%)
     - worst common-mode error (mV)
   * - 2
     - 0.184
     - 2.5
   * - 8
     - 0.204
     - 4.5
   * - 10
     - 0.147
     - 5.4
   * - 12
     - 0.028
     - 26.4

The likely path is the common-mode recovery of design note 53, which mismatch between
the halves turns into a differential error far larger than the nominal circuit's. A
stronger and faster output common-mode loop is the repair, and the row stays on the
pending list until that loop is redesigned.

55. Bench time and KLU
======================

A clean-clone CI run took 292.6 CPU-minutes. One run of each bench at tt, counted by
the runs that a whole sign-off makes, gave about 294 CPU-minutes: the model bench 94
(its planted fault reruns it at every corner), the test mode 89, the function bench 26,
settle 22, cmsweep 19, conversion 18 and start-up 15. The settle, conversion and loop
benches now run on KLU, which left every figure within 0.001%, and each transient has
a step limit that keeps its figures: 2 ns for the settle bench and the model's
transistor steps, 5 ns for the conversion bench, 20 ns for the function and startup
benches, and 40 ns for the test mode, whose controller output delay became a parameter
(45 ns there, 25 ns in the function bench) so that it stays above the step limit.
Gains moved by 0.0003 dB or less, times by 0.07% and the residue by 0.15%. These
limits replace the 20 and 25 ns of notes 38 and 39. The clean-clone CI run of commit
cc97627, with the 36 step samples added, took 154 CPU-minutes of user time and 21 minutes
49 seconds of wall time on 8 cores. The planted Rc-replica fault
reran the model bench at every corner; it now aims at the loop bench, where it moves
crossover to 9.8 MHz at ss_cold against the 7 MHz row and the differential margin to
48.7 degrees at ff_cold (loop bench with the fault's patch, five corners).

KLU lost the operating point three times: the cmsweep bench at ss_hot with the final
OTA, one ss_cold mismatch sample of the step bench, and the settle bench at ss_cold with
an 11.9 pF Cc2. Each failed gmin and source stepping and then the transient operating
point ("timestep too small"), where the default solver converges. The cmsweep and step
benches therefore stay on the default solver. The settle, conversion and loop benches
run nominal only, and their KLU runs were checked at all five corners on the final
layout.

56. Model at 24 dB
==================

With the leads drawn, the model bench failed at ff_cold, because the fit returned an
infinite second zero and Icarus cannot bind an infinite parameter. A spare zero or
pole above 1000 times the fitted band is now written as 0, which leaves its factor
out of the model, and any other non-finite value stops the bench.

The 24 dB step of the model settled 20 to 25% later than the transistors' at ss_cold
and ff_cold. Both records ring at about 800 kHz, and the model's third lobe peaks near
0.125% of the step against 0.07% for the transistors, so it leaves the 0.1% band once
more and adds half a ring period. The 0 dB fit holds the tap node's pole of code 0, and
at code 4 the tap's resistance is about 4.5 times lower. The model now carries the tap
node's capacitance (C_IN, 160 to 200 fF) fitted on a 24 dB loop-gain sweep, which is
exact at code 0. The model's own step also started unsettled, at -0.60 V against the
transistors' -0.497 V at 1.4 us, because it began from zero states and shared charge
with an ADC capacitor held at 0 V; it now runs 20 us ahead with the ADC tracking, which
moved its 24 dB time by 1 ns only. model_settling_24db then
reads 0.8% at tt, 0.7% at ss_hot and 1.0% at ff_hot, but 20.0% at ss_cold and 24.7% at
ff_cold (model bench, commit 0d5df9f, extracted core). A refit of the high poles and the
second zero on the 24 dB sweep gave 1.6% at ss_cold, so the rest of the error lies in
taking those terms from the 0 dB loop. The row stays on the pending list.

57. Full-scale kick in the settle bench
=======================================

The settle bench opened the keeper from 1 to 5 us while its 6 Mohm rhigh pulled the
held node toward the output, so the kick was 66 to 75% of full scale, and its NMOS
presets reached only 0.74 V at ss_hot. The bench now takes the 0 dB step at 1.5 us as
before, converts from 5 to 5.5 us, steps the input back by full scale at 5.5 us, and
closes the keeper at 6.5 us, so that it holds the opposite full-scale output after
1 us of track. The ADC capacitors are preset through transmission gates and
reconnected at 8.5 us. The kick step is -937 mV at tt and -949 mV at ss_hot, and the
presets reach 0.851 and 0.351 V (settle bench, previous OTA). settle_kick reads 747 ns
and settle_reconnect 560 ns at ss_hot, the worst corner (settle bench, final layout).
A recovery that never leaves its band is now an error.

58. Layout rules from the kit's deck
====================================

signoff's DRC runs the kit's main KLayout deck, whose LU.b rule flags the dropped ptap
strip of pga_cmfb's pair row 12 times, and LVS finds the untied substrate as an extra
net. The project's own rule script is removed, and the planted layout fault is caught
by drc:pga_cmfb/LU.b in the drawn core's configuration. The kit's LU.b passes an N+
area once any part of it lies within 20 um of a tie, and counts ptaps without a contact,
where the removed script checked every point. Design note 28 records an N+ area at
21.25 um from its tie that only the script caught. The device rows of the drawn core
are those that met the script's check.

59. Record scripts stopped by a missed row
==========================================

``make model-params`` ran the model bench and then copied each corner's parameter
file. signoff sim exits non-zero when a row misses, and model_settling_24db misses at
two corners, so the copy never ran and the committed parameters stayed those of the
previous layout. The target now empties the run folder, ignores the bench's status,
and copies with a check that fails on any corner whose run left no parameter file.
``doc/tables.py`` stopped on the new sampled rows (settling_mismatch, residue_mismatch,
startup_mismatch and function_mismatch), whose every sample is judged, because it took
only one value or a 3-sigma band at tt. It now prints such a row's tt column as the
span of its samples, and a mix of the nominal run, repeated or unnamed samples still
fails (tests in ``tests/test_doc_tables.py``).

