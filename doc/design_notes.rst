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
Crossover now spans 3.1 to 7.0 MHz and the margin 55.5 to 67.2 degrees over the five
corners (loop bench, fc_dm_mhz and pm_dm_deg, schematic), with Cc1 cut to 0.3 pF to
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

At 24 dB the tester's 10 pF behind the 10 kohm pad resistor loads the output near
the 0.4 to 0.9 MHz crossover of that code, so the margin with the pads on the
outputs is 42 to 46 degrees (loop bench, force24_pm_dm_deg, tt, ff_hot and ss_cold,
schematic). The output then settles slowly into the done state, and the gain readings
at 12 to 24 dB carry that error (testmode bench, gain12_err_db to gain24_err_db).
No fix is taken into this cut. A larger pad resistor trades the margin against the
pad settling time and so against the hold count, and the case is on the pending list.

11. Noise of the stage-1 loads
==============================

The input-referred noise at 24 dB is 45.8 uVrms at tt against the 40 uVrms limit
(noise bench, schematic). A per-device breakdown of the same run puts about 28 uVrms
in the stage-1 PMOS loads, which sit in weak inversion with nearly the input pair's
gm, and about 18 uVrms in the input pair. The stages after node 1 add the rest near
1 MHz, where the first stage's gain has fallen to about one. No fix is taken into
this cut. The loads need a lower gm/Id, which lowers node 1 and the cascode headroom
at ss_cold, so the fix is a retune of stage 1 and is on the pending list.
