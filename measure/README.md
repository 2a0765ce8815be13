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
| residue | ngspice pole and zero lines | `--dc-gain`, `--at` 700e-9 | slow_pole_khz, residue_pct, zero_mhz |
| gains | time, v(tp_p) - v(tp_n), strobe | `--vdd` | gain0_err_db to gain24_err_db, offset_mv |
| startup | time, outp, outn, vcm | `--t0`, `--band` 0.010 | start_us |
| ringing | time, v | `--from`, `--to` | ring_mv |
| function | code, vin, vout | | gain_err_db |
| thd | time, v | `--freq`, `--periods`, `--harmonics` 9 | thd_db |
| worst | named columns, one or more rows | `--figure` NAME=COLUMN[,COLUMN...], `--scale` 1 | one figure per `--figure` |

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
recovery from a disturbance with no step into an absolute band.

### 3.2 loopgain

The file holds the return ratio L, with L(0) positive real (within 30 degrees) for
negative feedback, so the bench negates its probe ratio where needed. Crossings are
interpolated linearly in log frequency. Where |L| crosses 1 more than once, the
crossing with the smallest phase margin is reported. The gain margin is the smallest
of -20 log10 |L| over the crossings of -180 degrees by the unwrapped phase. When the
phase never reaches -180 degrees in the sweep, gm_db is printed as 999.

### 3.3 residue

The input is the output of `print all` after `pz ... vol pz`, redirected to a file so
that its `pole(n) = re, im` lines do not reach the run log. ngspice gives the roots
in rad/s. With H(s) = K prod(1 - s/z) / prod(1 - s/p), the step-response term of the
slow pole p is -K prod(1 - p/z) / prod(1 - p/p_k) exp(p t). The slow pole is the
real pole nearest the origin, and residue_pct is its term at `--at` as a percentage
of the final value K. It fails for a pole on or right of the imaginary axis, a
repeated slow pole, or no real left-half-plane zero. Note that an aborted pole-zero
analysis still lets `print all` list the constants plot, and that file is refused.

### 3.4 gains

The strobe is high above `--vdd`/2, and v is read at the centre of each high
interval. Exactly 22 strobes are expected, in this order: OFFSET_OUT, OFFSET_SENSE,
then P_SENSE, P_OUT, N_SENSE and N_OUT for each code from 0 to 4. Each gain is
(P_OUT - N_OUT) / (P_SENSE - N_SENSE), and its error is taken against 10^(dB/20), so
the 24 dB nominal is 15.849. The offset is V(OFFSET_OUT) / G(24 dB) - V(OFFSET_SENSE).

### 3.5 function

The bench writes its own table with `echo`, one header line and one row per code.
Every code from 0 to 4 must appear exactly once, in any order. The figure is the
largest |20 log10((vout/vin)/nominal)| over the codes. Note that `echo` prints six
significant digits, which limits the figure to about 1e-4 dB.

### 3.6 thd

The last `--periods` whole periods are resampled at 1024 points a period, and the
harmonic amplitudes are read from their DFT bins. The transient's largest step in
that span must be below the period / 250, since linear resampling of a coarser
record adds distortion near -80 dB.

### 3.7 worst

The header names the columns (as `wrdata` with `wr_vecnames` writes it, or a line
the bench echoes), and each following line is one row. Each figure is the largest
|value| over every row of its columns, times `--scale`.

## 4. Testbench lines

The lines below are the ones each bench needs in its `.control` block, with the
`post` command that reads the result.

| Command | ngspice lines | post |
|---|---|---|
| settle | `tran 0.1n 2u 0 0.5n` then `wrdata settle.dat v(outp)-v(outn)` | `python3 -m measure.settle --file settle.dat --t-step 100n` |
| loopgain | `ac dec 50 1 10g`, `let loop = ...` then `wrdata loop_dm.dat loop` | `python3 -m measure.loopgain --file loop_dm.dat --prefix dm_` |
| residue | `pz inp inn outp outn vol pz` then `print all > pz.txt` | `python3 -m measure.residue --file pz.txt --dc-gain 1` |
| gains | `wrdata testmode.dat v(tp_p)-v(tp_n) v(strobe)` | `python3 -m measure.gains --file testmode.dat --vdd 1.2` |
| startup | `wrdata startup.dat v(outp) v(outn) v(vcm)` | `python3 -m measure.startup --file startup.dat --t0 10u` |
| ringing | `wrdata ring.dat v(outp)-v(outn)` | `python3 -m measure.ringing --file ring.dat --from 5u --to 9u` |
| function | `echo "code vin vout" > function.dat`, then per code `echo "0 $&vin0 $&vout0" >> function.dat` | `python3 -m measure.function --file function.dat` |
| thd | `tran 100n 1.2m 0 100n` then `wrdata thd.dat v(outp)-v(outn)` | `python3 -m measure.thd --file thd.dat --freq 10k --periods 10` |
| worst | `dc vsw 0.3 0.9 0.01` then `wrdata ron.dat rtap rforce` | `python3 -m measure.worst --file ron.dat --figure ron_tap_kohm=rtap` |

The pole-zero input port must be driven by one source across it that carries `ac 1`
(a floating source between inp and inn). Without `ac 1` ngspice reports the input
as shorted and aborts the analysis, and a deck that runs other analyses still exits
0. With a grounded source on each input node, the analysis completes but returns a
pole and a zero at the origin. The residue command refuses both results. The strobe must be an analog node,
so a digital strobe passes through a bridge or a kit buffer before it is written.
The sample files in `tests/cases` were written by ngspice 45 from
`measure_samples.sp` and `measure_pz.sp` in that folder. The aborted pole-zero file
comes from `measure_pz.sp` without `ac 1`, and the shorted one from a differential
RC network driven by a grounded source on each input.
