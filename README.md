# Gatva PGA

Gatva PGA is a fully differential programmable-gain amplifier in IHP SG13G2 at
1.2 V, placed in front of a 10-bit SAR ADC with 1 V differential full scale. It
gives 0, 6, 12, 18 and 24 dB from an rppd ladder whose tap switches sit at the OTA
inputs and carry no signal current. The OTA has three stages with embedded
compensation (Cc2 and Rc across the second stage, Cc1 into the third stage's
cascode source), so no capacitor loads the outputs. A production tester can force
a voltage pair onto the ladder inputs, sense those nodes and read offset and every
gain step through two pads, sequenced by a small SystemVerilog controller.

```
 inp o--+--[ ladder P: rppd ]-----------------------------+--o outn
        |        | taps 0..24 dB (gates at the OTA input) |
        |        +---------> vip +--------------------+   |
        |                        | OTA  1 -> 2 -> 3   |---+
        |                        | Cc2+Rc, Cc1->casc  |---+
        |        +---------> vin +--------------------+   |
        |        | taps               |          |        |
 inn o--+--[ ladder N: rppd ]---------|----------|--------+--o outp
        |                        pga_bias    pga_cmfb (DDA) <-- vcm
        |                        (iref 5 uA)
  pga_testbus: force_p/force_n -> ladder inputs, sense -> tp_p/tp_n, outputs -> tp_p/tp_n
  pga_ctrl (SystemVerilog): gain decode, test sequencer, one-hot taps, bus controls
```

## 1. Results

The table below gives the first-cut figure of every row at the typical corner
(tt, 1.2 V, 27 C). Every figure comes from the schematic (no layout is drawn yet)
in the run `signoff run signoff/pga.toml`, whose report is
`build/signoff/pga/report.json`; mismatch rows give the 3-sigma value over their
fixed-seed samples. Rows still open at some corner are listed in
`signoff/pending` with their figure and reason.

RESULTS_TABLE

## 2. Commands

Both commands do all of their set-up on a fresh machine of this kind.

| Purpose | Command |
|---|---|
| Main job: the whole circuit at typical, printing settling and the five gains | `make main` |
| Tests: builds everything, runs the measurement tests and every sign-off configuration | `bash .ci/run` |

`.ci/run` installs the Python packages it uses (pytest, numpy) and then runs
`make check`, which builds the controller for ngspice, runs `python3 -m pytest -q
tests` and `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`. A whole run took CI_TIME on 8 cores.

## 3. Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It
runs every bench of `signoff/pga.toml` at the corners and mismatch samples of the
locked limits in `signoff/pga.limits.toml`, and its last line is its verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the
pending list, which is the state of this first cut.

The project also needs ngspice 45 with its Icarus bridge (`ivlng`), Icarus
Verilog 13, Python 3 and the IHP SG13G2 kit in `$PDK_ROOT`, all of which the
machine image provides.

## 4. Contents

The files of the design are listed below.

| Path | Content |
|---|---|
| `circuits/pga_ota.spice` | three-stage OTA with local common mode of stages 1 and 2 |
| `circuits/pga_cmfb.spice` | output common-mode loop, two DDA pairs behind rhigh dividers |
| `circuits/pga_bias.spice` | bias from iref, input cascode replica, Rc replica |
| `circuits/pga_ladder.spice` | two rppd ladders, tap gates, break-before-make drivers |
| `circuits/pga_testbus.spice` | force, sense and pad gates, pad isolation resistors |
| `circuits/pga.spice` | top level and the control buffers (sg13g2_buf_2) |
| `rtl/pga_ctrl.sv` | gain decode and test sequencer |
| `benches/` | ngspice testbenches, one per row group |
| `measure/` | measurement commands run after the benches, tested in `tests/` |
| `doc/design_review.rst` | review findings and the run that covers each |
| `doc/design_notes.rst` | design failures met, with cause and fix |
