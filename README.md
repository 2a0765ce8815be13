# Gatva PGA

Gatva PGA is a fully differential programmable-gain amplifier in IHP SG13G2 at 1.2
V, placed in front of a 10-bit SAR ADC with 1 V differential full scale. It gives 0,
6, 12, 18 and 24 dB from an rppd ladder whose tap switches sit at the OTA inputs and
carry no signal current. The OTA has three stages with embedded compensation (Cc2
and Rc across the second stage, Cc1 into the third stage's cascode source), so no
capacitor loads the outputs. The loads of stages 1 and 2 take their own stage's
common mode through rhigh sense resistors with lead capacitors. While the ADC
converts and its sampling switch is open, a keeper holds 2 pF on each output, so the
loop always sees the load that it is compensated for. A production tester can force
a voltage pair onto the ladder inputs, sense those nodes and read offset and every
gain step through two pads, sequenced by a small SystemVerilog controller. The OTA
and the common-mode loop are drawn and signed off extracted. A real-number
SystemVerilog model of the whole PGA, with its parameters taken from block
simulations at each corner, serves chip-level simulation. The datasheet is
`doc/datasheet.rst`.

```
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
  pga_ctrl (SystemVerilog): gain decode, test sequencer, one-hot taps, bus controls
```

## 1. Results

The table below gives the figure of every row of `signoff/pga.toml`, the
specification's first and then the project's own, from one run of `bash .ci/run` on
a clean clone of the commit named above the table (`signoff run signoff/pga.toml`,
report `build/signoff/pga/report.json`, written here by `doc/tables.py`). The OTA and
the common-mode loop are simulated from their extracted layout in every bench, and
the bias, ladder, test bus, keeper and buffers from their schematics with the wire
estimates of section 4. signoff words every figure of this configuration of kind
models as "on the schematic", while the run's netlists hold the extraction of the two
drawn cells. The tt column is the tt corner (1.2 V, 27 C), and for the test-mode rows
it is the 3-sigma band about the mean of the fixed-seed mismatch samples at tt. The
worst column is the figure that the run judged over the corners and samples of the
row. model_settling compares the real-number model with the transistors, and the
sequencer and flow rows come from the controller's bench and flow, which run once.
Stretch rows gate nothing. A row that is missed and stands on `signoff/pending`
reads "pending" with its figure; every other row gates the run.

This revision damps the two local common-mode loops of the OTA and gives each a
margin row (pm_cm1, pm_cm2, design notes 52 and 53), runs the 0 dB full-scale step
with mismatch samples (step bench, design note 54), makes the settle bench's kick a
full-scale one, moves the layout rules to signoff's DRC, and cuts the benches' run
time (design note 55). kick_24db is now met. residue_mismatch, model_settling_24db
and cm_error_mismatch stay on the pending list with their figures.

<!-- results table start -->

Run: bash .ci/run on a clean clone of commit c5aa6b6 with an empty HOME, 2026-12-26, signoff run signoff/pga.toml, SIGNOFF OPEN.

| Row | Limit | tt | Worst of the run | Status |
|---|---|---|---|---|
| function_tt | 0.1 dB or less | 0.003469 | 0.003469 at tt | met |
| function | 0.1 dB or less | 0.003469 | 0.008407 at ss_hot | met |
| settling | 1000 ns or less | 513.3 | 644.4 at ss_hot | met |
| pm_differential | 55 deg or more | 64.79 | 58.39 at ff_cold | met |
| pm_common_mode | 45 deg or more | 92.12 | 86.97 at ff_cold | met |
| dc_gain | 80 dB or more | 92.48 | 85.49 at ss_hot | met |
| gain_0db | -0.1 to 0.1 dB | 3 sigma -0.02121 to 0.0291 | 0.04131 at ss_cold, 3sigma of 12 samples | met |
| gain_6db | -0.1 to 0.1 dB | 3 sigma -0.02613 to 0.03265 | 0.0461 at ss_cold, 3sigma of 12 samples | met |
| gain_12db | -0.1 to 0.1 dB | 3 sigma -0.02609 to 0.02751 | 0.03686 at ss_cold, 3sigma of 12 samples | met |
| gain_18db | -0.1 to 0.1 dB | 3 sigma -0.02516 to 0.02519 | 0.03881 at ss_cold, 3sigma of 12 samples | met |
| gain_24db | -0.1 to 0.1 dB | 3 sigma -0.03926 to 0.03473 | 0.05044 at ss_cold, 3sigma of 12 samples | met |
| offset | -6 to 6 mV | 3 sigma -3.51 to 3.413 | -3.51 at tt, 3sigma of 30 samples | met |
| noise | 40 uVrms or less | 28.42 | 36.77 at ss_hot | met |
| supply_current | 100 uA or less | 90.93 | 90.93 at tt | met |
| thd | -60 dB or less | -95.4 | -95.4 at tt | stretch, met |
| startup | 20 us or less | 4.401 | 7.859 at ss_cold | met |
| model_settling | 15 % or less | 7.431 | 7.431 at tt | met |
| sequencer_bench | 0 or less | 0 | 0 at tt | met |
| sequencer_reset | 0 or less | 0 | 0 at tt | met |
| flow_routing | 0 or less | 0 | 0 at tt | met |
| flow_setup_slow | 0 ns or more | 58.47 | 58.47 at tt | met |
| flow_hold_slow | 0 ns or more | 0.3481 | 0.3481 at tt | met |
| flow_setup_fast | 0 ns or more | 59.24 | 59.24 at tt | met |
| flow_hold_fast | 0 ns or more | 0.1161 | 0.1161 at tt | met |
| model_zero_place | 2 to 5 | 2.695 | 2.514 at ss_hot | met |
| model_settling_24db | 15 % or less | 0.8268 | 24.65 at ff_cold | pending |
| settle_slew | 250 ns or less | 191.9 | 221.2 at ss_hot | met |
| settle_linear | 550 ns or less | 321.5 | 423.2 at ss_hot | met |
| slow_residue | 0.05 % or less | 0.01767 | 0.04151 at ss_hot | met |
| settling_mismatch | 1000 ns or less | 12 samples 488.5 to 641.6 | 815.7 at ss_hot sample 8 | met |
| residue_mismatch | 0.05 % or less | 12 samples 0.01612 to 0.02336 | 0.2041 at ss_hot sample 8 | pending |
| settle_kick | 1000 ns or less | 534.1 | 747.2 at ss_hot | met |
| keeper_delay | 1 ns or more | 3.368 | 1.949 at ff_cold | met |
| settle_reconnect | 1000 ns or less | 435.1 | 560 at ss_hot | met |
| kick_24db | 1 mV or less | 0.7333 | 0.7333 at tt | met |
| pole_residue | 0.05 % or less | 0.005372 | 0.01192 at ss_hot | met |
| rc_zero_plan | 1.5 to 2.5 MHz | 1.559 | 1.283 at ss_hot | stretch, missed |
| input_node_plan | 250 fF or less | 283.9 | 296.3 at ff_cold | stretch, missed |
| crossover | 3.5 to 7 MHz | 4.622 | 3.606 at ss_hot | met |
| pm_6db | 45 deg or more | 64.45 | 60.58 at ff_cold | met |
| pm_12db | 45 deg or more | 63.53 | 61.97 at ff_cold | met |
| pm_18db | 45 deg or more | 62.08 | 61.03 at ff_cold | met |
| pm_24db | 45 deg or more | 62.68 | 60.71 at ff_cold | met |
| pm_force_24db | 60 deg or more | 61.45 | 60.86 at ff_hot | met |
| pm_noload_dm | 55 deg or more | 62.98 | 57.24 at ff_cold | met |
| pm_target_tracking | 57 deg or more | 64.79 | 58.39 at ff_cold | stretch, met |
| pm_target_converting | 57 deg or more | 62.98 | 57.24 at ff_cold | stretch, met |
| gm_outputs_open | 6 dB or more | 13.13 | 11.16 at ss_cold | met |
| pm_noload_cm | 45 deg or more | 91.1 | 86.33 at ff_cold | met |
| pm_cm1 | 45 deg or more | 54.32 | 47.66 at ss_cold | met |
| pm_cm2 | 45 deg or more | 76.16 | 65.59 at ss_cold | met |
| cm_error | 10 mV or less | 3.74 | 8.531 at ff_cold | met |
| cm_gain_fullscale | 6 dB or more | 12.29 | 9.458 at ss_hot | met |
| pm_cm_fullscale | 45 deg or more | 99.76 | 94.35 at ff_hot | met |
| cm_error_mismatch | 10 mV or less | 3 sigma -11.39 to 32.37 | 39.95 at ss_cold, 3sigma of 12 samples | pending |
| startup_mismatch | 20 us or less | 12 samples 4.379 to 4.447 | 8.013 at ss_cold sample 9 | met |
| function_mismatch | 0.1 dB or less | 12 samples 0.006157 to 0.03587 | 0.04086 at ss_hot sample 9 | met |
| ring_idle | 2 mV or less | 0.0006307 | 0.00622 at ss_cold | met |
| ring_done | 2 mV or less | 0.004541 | 0.01209 at ff_hot | met |
| switch_tap | 10 kohm or less | 1.044 | 4.444 at ss_cold | met |
| switch_tap_hot | 2.5 kohm or less | - | 2.208 at ss_hot | met |
| switch_force | 5 kohm or less | 0.7905 | 2.413 at ss_cold | met |
| switch_sense | 5 kohm or less | 1.064 | 3.368 at ss_cold | met |
| switch_pad | 5 kohm or less | 1.064 | 3.368 at ss_cold | met |
| ladder_ratio | 0.005 dB or less | 0.0007795 | 0.00322 at ff_hot | met |
| rppd_noise | 0.9 to 1.1 | 1 | 1 at tt | met |

<!-- results table end -->

The drawn core is shown below (`make layout-image`).

![Drawn OTA core](doc/pga_core_layout.png)

## 2. Commands

Each command does all of its set-up on a fresh machine of this kind.

| Purpose | Command |
|---|---|
| Main job: the whole circuit at typical, printing settling and the five gains | `make main` |
| Drawn core: GDS of pga_ota and pga_cmfb under `build/layout/` | `make layout` |
| Controller's self-checking bench around the model and its reset test | `make seq` |
| Controller through the stock OpenROAD flow, route violations and slack at both corners | `make flow` |
| Model parameters at every corner into `model/CORNER/pga_model_params.svh` | `make model-params` |
| Model records: settling at each code, code change and overload | `make model-settling` |
| Model records: linearity, 10 kHz spectrum, track and convert sequence | `make model-records` |
| Runs behind the datasheet's plots, at tt | `make plot-runs` |
| Datasheet plots from those runs | `make plots` |
| Datasheet runs: swing, current and open-input margins at the five corners, input range at ss_cold, code change and overload recovery at tt and ss_hot | `make datasheet-runs` |
| Shortest bench of each block at the corner crossings, written into the design notes | `make crossings` |
| Tests: builds everything, runs the measurement tests and every sign-off configuration | `bash .ci/run` |

`.ci/run` installs the Python packages it uses (pytest, numpy, matplotlib) and then runs
`make check`, which builds the controller for ngspice and the drawn core, runs
`python3 -m pytest -q tests` and `signoff run` on every configuration in `signoff/`,
and prints `signoff/pending`. The last clean-clone run (commit c5aa6b6, 8 cores,
empty HOME, the run of the table in section 1) took 24 minutes 35 seconds of wall
time, within the 30-minute aim, and 172 CPU-minutes of user time and 2 of system
time, under the 200 CPU-minutes that keep a 2-core machine inside CI's 120 minutes.
The settle, conversion and loop
benches run on KLU, and each transient bench has a step limit that keeps its figures
(design note 55). By single runs at tt, the test mode's 83 runs take about
67 CPU-minutes and the 36 mismatch samples of the step bench about 42. `make main` took
45 seconds of wall time and 0.75 CPU-minutes on the same machine.

## 3. Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It
runs every bench of `signoff/pga.toml` at the corners and mismatch samples of the
locked limits in `signoff/pga.limits.toml`, and `signoff/pga_core.toml` checks the
drawn core for DRC, LVS and extraction with one row on each drawn block. The DRC
is the kit's KLayout deck, latch-up (LU.b) and wide-metal spacing rules included.
The planted fault of `signoff/pga_core.toml`, layout_tie_dropped, draws pga_cmfb
without the ptap strip of its DDA pair row, which LU.b catches. The last line of a
run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list, and is not a sign-off. This revision ends in
SIGNOFF OPEN for `signoff/pga.toml`, whose failing rows stand on the pending list with
their figures and the designs tried: cm_error_mismatch, the output common-mode error
at 3 sigma of the mismatch samples (design note 50), residue_mismatch, the slow residue
of the 0 dB full-scale step under mismatch at ss_hot (design note 54), and
model_settling_24db, the model's 24 dB step at the two cold corners (design note 56).
It ends in SIGNOFF PASS for `signoff/pga_core.toml`. The pending list also holds the
project's own open items: two rows missed at the corner crossings outside the sign-off
corners, three targets of the plan, and the parts of the plan not built yet (the
32 dB code, power-down, the chopped mode and the layouts of the other blocks).

The project also needs ngspice 45 with its Icarus bridge (`ivlng`), Icarus
Verilog 13, Python 3, KLayout's Python module (in `$PYTHON_EXE`), Magic and netgen
for signoff's extraction, OpenROAD, Yosys and the OpenROAD flow scripts (in
`$FLOW_HOME`) for the controller's flow, and the IHP SG13G2 kit in `$PDK_ROOT`, all
of which the machine image provides. The datasheet's plots and the spectrum record
need matplotlib, which `.ci/run`, `make plots` and `make model-spectrum` install.

## 4. Contents

The files of the design are listed below.

| Path | Content |
|---|---|
| `circuits/pga_ota.spice` | three-stage OTA with local common mode of stages 1 and 2 |
| `circuits/pga_cmfb.spice` | output common-mode loop, two DDA pairs behind rhigh dividers |
| `circuits/pga_bias.spice` | bias from iref, input cascode replica, Rc replica |
| `circuits/pga_ladder.spice` | two rppd ladders, tap gates, break-before-make drivers |
| `circuits/pga_testbus.spice` | force, sense and pad gates, rppd pad isolation resistors |
| `circuits/pga_keeper.spice` | 2 pF per output behind transmission gates, delayed close on adc_samp |
| `circuits/pga.spice` | top level, control buffers (sg13g2_buf_2) and wire estimates between blocks |
| `rtl/pga_ctrl.sv` | gain decode and test sequencer |
| `tb/` | the controller's self-checking bench around the model, and its reset test |
| `flow/` | ORFS configuration, constraints and script of the controller's flow |
| `model/pga_model.sv` | real-number model of the whole PGA |
| `model/CORNER/pga_model_params.svh` | model parameters of each sign-off corner, written by `make model-params`; the sequencer bench and the records take `model/tt/` |
| `model/step_tb.sv`, `model/records/` | model benches of the model bench and of the long records |
| `layout/pga_core.py` | klayout.db script drawing pga_ota and pga_cmfb from the kit's PCells |
| `benches/` | ngspice testbenches, one per row group |
| `measure/` | measurement commands run after the benches, tested in `tests/` |
| `crossings/` | configuration and script of `make crossings` |
| `doc/datasheet.rst` | datasheet, with its plots `doc/plot_*.png` from `doc/plots.py` and its tables from `doc/tables.py` |
| `doc/datasheet.toml` | runs for the datasheet beyond the sign-off rows, taken with `signoff sim` |
| `doc/design_review.rst` | review findings and the run that covers each |
| `doc/design_notes.rst` | design failures met, with cause and fix, and the crossings table |
| `doc/pga_core_layout.png` | picture of the drawn core, made by `make layout-image` |

Every block that is not drawn ends with a ruled section of wire estimates, one
capacitor to vss per routed net at 0.1 fF per um of expected Metal2 route and 0.3 fF
per via stack. The drawn blocks are simulated from their extraction instead.
