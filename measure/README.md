# Measurement commands

## 1. Operation

Each testbench writes its waveforms into its run folder with `wrdata`, and signoff
then runs one of these commands as the bench's `post` step from the project root.
A relative `--file` is taken from `$SIGNOFF_DIR`. A command prints its figures as
`name = number` lines and nothing else on stdout, and `--prefix` is put before every
name so that one bench can print several sets. Time and frequency arguments accept
SPICE suffixes (`700n`, `2meg`).

A command exits with status 1 and a message on stderr when the file is missing,
empty or garbled, has the wrong column count or holds NaN, or when the waveform
cannot give the figure (for example an output that never settles). It never prints
a figure in that case.

## 2. Data files

Every deck that feeds these commands sets the following before its analyses.

```
set wr_singlescale
set wr_vecnames
```

The file then holds one header line of vector names and one scale column (time or
frequency) ahead of the vectors. A complex vector takes two columns, real and
imaginary. A header is required, and the scale must not decrease, so a file with a
second sweep appended is refused. Every node named in `wrdata` must be saved.

## 3. Commands

The columns and figures of each command are listed below.

| Command | Columns | Arguments | Figures |
|---|---|---|---|
| settle | time, v | `--t-step`, `--tol` 0.001, `--final-window` 50e-9, `--until`, `--residue-at`, `--band` | settle_ns, slew_ns, linear_ns, residue_pct |
| loopgain | freq, re, im of L | | pm_deg, fc_mhz, gm_db |
| gains | time, v(tp_p) - v(tp_n), strobe | `--vdd`, `--window` | gain0_err_db to gain24_err_db, offset_mv, with `--window` dev_STATE_mv and out_dev_mv |
| startup | time, outp, outn, vcm | `--t0`, `--band` 0.010, `--reach` 0.100, `--tail` 0.1 | start_us, settled_cm_mv |
| ringing | time, v (and a logic gate with `--edge-vdd`) | `--from`, `--to`, `--edge-vdd` | ring_mv |
| function | code, vin, vout | | gain_err_db |
| thd | time, v | `--freq`, `--periods`, `--harmonics` 9 | thd_db |
| worst | named columns, one or more rows | `--figure` NAME=COLUMN[,COLUMN...], `--scale` 1 | one figure per `--figure` |
| model | none, runs its own decks and the model | `--netlist`, `--header`, `--dir`, `--vdd`, `--cell` pga_ota, `--params`, `--simulator` ngspice, `--iverilog`, `--vvp` | settle_err_pct, fc_zero_ratio, fc_mhz, pm_deg, model_settle_ns, transistor_settle_ns, tap_fit_rms, c_in_ff, and the model's parameters |
| seq | none, runs the controller's benches in Icarus | | failures, unknown_after_reset, checks |
| poles | none, runs its own deck | `--netlist`, `--header`, `--dir`, `--cell` pga_ota, `--at` 700e-9, `--node-freq` 1e6, `--fit-tol` 1e-5, `--simulator` ngspice | rc_zero_mhz and its parts, slow_pole_mhz, slow_residue_pct, fit_err_pct, input_node_ff, tap_pole_mhz (see 3.8) |

### 3.1 settle

The final value is the mean over the last `--final-window`, and the step is that
value less the mean over the 20 ns before `--t-step`. The settling time runs from
`--t-step` until the output stays within `--tol` of the step to the end of the
record. The slewing time ends when the output first comes within 10% of the step,
and the linear time is the difference. The last 10% of the record must lie inside
the settling band. The transient needs a maximum step well below the settling band's
time resolution (0.5 ns is usual). With `--residue-at`, residue_pct is the largest
|v - final| from that time after the step to the end, in percent of the step.
`--until` cuts the record before a later event, and `--band` instead measures the
recovery from a disturbance with no step into an absolute band. With `--band`, the
record must leave the band somewhere after `--t-step`, or the command fails, so an
event that did not happen cannot pass as an instant recovery.

### 3.2 loopgain

The file holds the return ratio L, with L(0) positive real (within 30 degrees) for
negative feedback, so the bench negates its probe ratio where needed. Crossings are
interpolated linearly in log frequency. Where |L| crosses 1 more than once, the
crossing with the smallest phase margin is reported. The gain margin is the smallest
of -20 log10 |L| over the crossings of -180 degrees by the unwrapped phase.

When the phase never reaches -180 degrees in the sweep, gm_db is a lower bound and a
note on stderr says so. It is minus the highest |L| in dB above the last unity-gain
crossing, taken from the point of lowest phase to the end of the sweep, which is
-20 log10 |L| at the last frequency when |L| and the phase both fall. The bound
holds as long as |L| keeps falling beyond the sweep. A sweep that ends with |L| at or
above 1 has no point above crossover and fails.

### 3.3 gains

The strobe is high above `--vdd`/2, and v is read at the centre of each high
interval. Exactly 22 strobes are expected, in this order: OFFSET_OUT, OFFSET_SENSE,
then P_SENSE, P_OUT, N_SENSE and N_OUT for each code from 0 to 4. Each gain is
(P_OUT - N_OUT) / (P_SENSE - N_SENSE), and its error is taken against 10^(dB/20), so
the 24 dB nominal is 15.849. The offset is V(OFFSET_OUT) / G(24 dB) - V(OFFSET_SENSE).
With `--window`, each OUT reading also gets dev_STATE_mv, the largest |v - v(strobe)|
from `--window` before its strobe centre up to it, and out_dev_mv, the largest of
these. The window is cut at the previous strobe centre, so a state shorter than the
window is judged from its own start.

### 3.4 function

The bench writes its own table with `echo`, one header line and one row per code.
Every code from 0 to 4 must appear exactly once, in any order. The figure is the
largest |20 log10((vout/vin)/nominal)| over the codes. Note that `echo` prints six
significant digits, which limits the figure to about 1e-4 dB.

### 3.5 thd

The last `--periods` whole periods are resampled at 1024 points a period, and the
harmonic amplitudes are read from their DFT bins. The transient's largest step in
that span must be below the period / 250, since linear resampling of a coarser
record adds distortion near -80 dB.

### 3.6 worst

The header names the columns (as `wrdata` with `wr_vecnames` writes it, or a line
the bench echoes), and each following line is one row. Each figure is the largest
|value| over every row of its columns, times `--scale`.

### 3.7 poles

This command is a command bench of its own and not a `post` step. It finds the
OTA's compensation devices in `$SIGNOFF_NETLIST` by their connections, fills in
`benches/poles.sp` with `$SIGNOFF_HEADER`, the cells and one operating-point probe
per device, and runs ngspice (one thread) in `$SIGNOFF_DIR`. The deck is wired as
`benches/common/core_open.spice`, at code 0 with the ADC tracking and adc_samp high
through 1 kohm. A cell that the netlist does not hold is included from `circuits/`,
or from the kit's library for a kit standard cell, so the bench runs with one cell
or with the whole list in its `cell` key. No device name is used, because an
extracted netlist renumbers its devices.

```
[[bench]]
name    = "poles"
cell    = "pga_ota"
command = "python3 -m measure.poles --netlist $SIGNOFF_NETLIST --header $SIGNOFF_HEADER"
```

The devices are found in the `--cell` subcircuit as listed below. Nested
subcircuits are flattened, drain and source may come in either order, and fingers,
segments and plates are combined in parallel or in series as they are connected.

| Device | Found as | Quantity |
|---|---|---|
| Triode Rc | NMOS with its gate on vrc, one pair of diffusion nets per half | gds |
| Stage-2 PMOS | gate on one end of the triode device (node 1), a diffusion on vdd, the other diffusion is node 2 | gm |
| rppd of Rc | kit resistors from the triode's other end, one branch at a time, up to the net with a kit capacitor to node 2 | r_dc of r3_cmc |
| Cc2 | every capacitor between that net and node 2, wiring included | capacitance |

With no DC across it, r_dc of the r3_cmc model equals the resistor's small-signal
value. The zero of each half is 1/(2 pi Cc2 (Rc - 1/gm2)), Rc being the triode and
rppd parts in series, and a right-half-plane zero prints as a negative frequency.
Every part and the zero are printed as the mean of the two halves.

The deck writes the closed-loop response (outp - outn)/(inp - inn) from 1 kHz to
100 MHz at 40 points a decade. Vector fitting with weights 1/|H| and 20 relocation
passes fits it with 2, 4 and up to 20 poles, and the lowest order whose worst
relative error is within `--fit-tol` is kept. Poles are reflected into the left
half plane while they relocate, so an unstable response ends without a fit. The
slow term is the real pole or complex pair whose step term |r/p| exp(Re(p) t) is
largest at `--at`, a pair being taken at its envelope of twice that value. Note
that this term is linear, so the large-signal step of the settle bench leaves a
larger tail.

The input-node admittances are read at `--node-freq`. On the OTA side, the probe
sources vzp and vzn lift vipx and vinx against the ladder, and the current that
they carry is the OTA's own, so the loop does not enter the ratio. This part holds
the input pair and the OTA cell's wiring on vip. The ladder side is a second ladder
whose ends and tap codes follow the core's operating point through unity VCVS and
carry no AC. Its admittance at vip holds the five tap switches, the tap node and the
ladder cell's wiring. Wiring between the blocks is in neither part. The tap
resistance is 1/Re(Y) of the ladder side, and the tap pole is 1/(2 pi R C) with the
sum of both capacitances.

The figures are listed below.

| Figure | Meaning |
|---|---|
| rc_triode_kohm, rc_rppd_kohm | the two parts of Rc |
| inv_gm2_kohm | 1/gm of the stage-2 PMOS |
| cc2_pf | Cc2 |
| rc_zero_mhz | zero of Rc and Cc2 |
| slow_pole_mhz | -Re(p)/2 pi of the slow term |
| slow_pole_imag_mhz | Im(p)/2 pi of the slow term, 0 for a real pole |
| slow_residue_pct | slow term at `--at` in percent of the final value |
| fit_err_pct, fit_order | worst relative error and pole count of the fit |
| input_ota_ff, input_ladder_ff, input_node_ff | capacitance at vip, OTA side, ladder side and total |
| tap_kohm, tap_pole_mhz | tap Thevenin resistance and its pole with the total capacitance |

The command exits with status 1 and prints no figure when the netlist or header is
missing or garbled, a device is not found, ngspice exits non-zero or logs an error
or an aborted analysis, an output is missing or garbled, or no fit meets `--fit-tol`.
The outputs of an earlier run are removed first. A doublet that moves the response
by less than `--fit-tol` can be left out of the fit, and its step term is then below
that fraction of the step.

### 3.8 ringing

The figure is the peak-to-peak of v between `--from` and `--to`, with both window
edges interpolated. With `--edge-vdd`, the file holds a third column, a logic signal
on that supply, and the window is counted from its first rise through half the
supply. A gate that never rises fails.

### 3.9 model

The command runs two decks through the sign-off header and netlist, built from
`benches/model.sp` and `benches/model_step.sp`. The first takes the operating point
with the input pair's gm and current, two loop-gain sweeps at 0 dB (the ADC's 2 pF,
then the keeper's capacitor added), and short runs of the ladder, keeper and test
bus alone. The loop gain is fitted with T0 (1 + s/wz)(1 + s/wz2) / ((1 + s/wp1)
(1 + s/wo)(1 + s/wp3)(1 + s/wp4)), where wo = 1/(R_out (C_out + C_load)), first
without wz2 and wp4, from 1 Hz to 50 MHz, and the fit must hold within 0.25 rms in
log T. The lower zero is taken as the Rc zero. A second zero or fourth pole above
1000 times the fit's band is written as 0, and the model leaves that factor out.
Any other fitted value that is not a positive finite number stops the command.

A third sweep takes the loop gain at 24 dB. The 0 dB fit holds the tap node's pole
at code 0, with the tap's Thevenin resistance R = tap (1 - tap) R_ladder. At another
code the model scales the loop by the tap ratio and applies (1 + s R0 C_in) /
(1 + s Rk C_in), and C_in is fitted on the 24 dB sweep up to five times its
crossover, again within 0.25 rms in log T.

The parameters go into `pga_model_params.svh` in the run folder, the second deck
runs the settle bench's 0 dB step on the transistors, and `model/step_tb.sv` runs
the same step on the model in Icarus. The model starts 20 us ahead of the deck's
time 0 with the ADC tracking, because the deck starts from its operating point and
the model from zero states. settle_err_pct is |model - transistors| / transistors of the two 0.1%
settling times, and fc_zero_ratio the fitted loop's crossover with the ADC's load
over its Rc zero. A failed simulation, compile or fit stops it with no figure.

### 3.10 seq

The command compiles `tb/pga_ctrl_tb.sv` with the controller and the model, and
`tb/pga_ctrl_reset_tb.sv` with the controller alone, runs both in Icarus and reads
the summary lines that each prints last. A compile failure, a non-zero exit, a
missing or repeated summary, FAIL lines with a zero count, or a bench that made no
check stops it with no figure.

## 4. Testbench lines

The lines below are the ones each bench needs in its `.control` block, with the
`post` command that reads the result.

| Command | ngspice lines | post |
|---|---|---|
| settle | `tran 0.1n 2u 0 0.5n` then `wrdata settle.dat v(outp)-v(outn)` | `python3 -m measure.settle --file settle.dat --t-step 100n` |
| loopgain | `ac dec 50 1 10g`, `let loop = ...` then `wrdata loop_dm.dat loop` | `python3 -m measure.loopgain --file loop_dm.dat --prefix dm_` |
| gains | `wrdata testmode.dat v(tp_p)-v(tp_n) v(strobe)` | `python3 -m measure.gains --file testmode.dat --vdd 1.2` |
| startup | `wrdata startup.dat v(outp) v(outn) v(vcm)` | `python3 -m measure.startup --file startup.dat --t0 10u` |
| ringing | `wrdata ring.dat v(outp)-v(outn)` | `python3 -m measure.ringing --file ring.dat --from 5u --to 9u` |
| function | `echo "code vin vout" > function.dat`, then per code `echo "0 $&vin0 $&vout0" >> function.dat` | `python3 -m measure.function --file function.dat` |
| thd | `tran 100n 1.2m 0 100n` then `wrdata thd.dat v(outp)-v(outn)` | `python3 -m measure.thd --file thd.dat --freq 10k --periods 10` |
| worst | `dc vsw 0.3 0.9 0.01` then `wrdata ron.dat rtap rforce` | `python3 -m measure.worst --file ron.dat --figure ron_tap_kohm=rtap` |

The strobe must be an analog node,
so a digital strobe passes through a bridge or a kit buffer before it is written.
The sample files in `tests/cases` were written by ngspice 45 from
`measure_samples.sp` in that folder.
