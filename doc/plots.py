# ============================================================================
# plots.py  datasheet plots from named sign-off runs
# ============================================================================
import argparse
import math
import pathlib
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import data, gains, loopgain

RUNS = "build/signoff/pga.sim.{0}/spec/{0}"
CORNER = "tt"

# picture size: 6.4 in x 4.0 in at 100 dpi
SIZE_IN = (6.4, 4.0)
DPI = 100

# 0 dB step of the model bench
T_STEP = 1.5e-6
STEP_SPAN = (1.4e-6, 2.6e-6)
BASELINE = 20e-9
FINAL_WINDOW = 50e-9
SETTLE_TOL_PCT = 0.1

LOOP_SPAN = (1e3, 100e6)
NOISE_SPAN = (1e3, 1e6)
GAIN_LIMIT_DB = 0.1

PLAIN = matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def printed(path, names):
    """Figures printed as `name = number`, each exactly once in the file."""
    found = {}
    for line in data.read_text(str(path)).splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))
    result = {}
    for name in names:
        values = found.get(name, [])
        if len(values) != 1:
            raise data.MeasureError(f"{path}: {name} printed {len(values)} "
                                    "times, expected once")
        try:
            result[name] = float(values[0])
        except ValueError:
            raise data.MeasureError(f"{path}: {name} is not a number "
                                    f"({values[0]})") from None
        if not math.isfinite(result[name]):
            raise data.MeasureError(f"{path}: {name} is not finite")
    return result


def covering(table, span, path):
    """Rows of a table inside span, which the table's scale must cover."""
    if table[0, 0] > span[0] or table[-1, 0] < span[1]:
        raise data.MeasureError(f"{path}: scale runs from {table[0, 0]:g} to "
                                f"{table[-1, 0]:g}, short of {span[0]:g} to "
                                f"{span[1]:g}")
    inside = (table[:, 0] >= span[0]) & (table[:, 0] <= span[1])
    return table[inside]


def step_error(path):
    """Time, output and error in % of the step over the plotted span."""
    table = data.read_table(str(path), 2)
    time, v = table[:, 0], table[:, 1]
    initial = data.window_mean(time, v, T_STEP - BASELINE, T_STEP)
    final = data.window_mean(time, v, time[-1] - FINAL_WINDOW, time[-1])
    if final == initial:
        raise data.MeasureError(f"{path}: no step")
    shown = covering(table, STEP_SPAN, path)
    error = 100 * np.abs(shown[:, 1] - final) / abs(final - initial)
    return shown[:, 0], shown[:, 1], error


def read_step(folder):
    figures = printed(folder / "command.log",
                      ("transistor_settle_ns", "model_settle_ns"))
    return {"transistor": step_error(folder / "code0_step.dat"),
            "model": step_error(folder / "model_code0_step.dat"),
            "figures": figures}


def read_loop(folder):
    sweeps = {}
    for phase, name in (("track", "dm_1"), ("convert", "dm_2")):
        path = folder / name
        table = data.read_table(str(path), 3)
        freq = table[:, 0]
        loop = table[:, 1] + 1j * table[:, 2]
        figures = dict(loopgain.measure(freq, loop))
        shown = covering(table, LOOP_SPAN, path)
        sweeps[phase] = (shown[:, 0], shown[:, 1] + 1j * shown[:, 2], figures)
    return sweeps


def read_noise(folder):
    path = folder / "noise.dat"
    table = covering(data.read_table(str(path), 2), NOISE_SPAN, path)
    if np.any(table[:, 1] <= 0):
        raise data.MeasureError(f"{path}: density not positive")
    total = printed(folder / "run.log", ("vn_uvrms",))["vn_uvrms"]
    return table[:, 0], table[:, 1], total


def read_mismatch(folder):
    names = [f"gain{code}_err_db" for code in gains.CODES_DB] + ["offset_mv"]
    if not folder.is_dir():
        raise data.MeasureError(f"{folder}: no such folder")
    samples = sorted(folder.glob(f"{CORNER}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(samples) < 2:
        raise data.MeasureError(f"{folder}: fewer than two mismatch samples")
    rows = [printed(sample / "post.log", names) for sample in samples]
    return {name: np.array([row[name] for row in rows]) for name in names}


# ----------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------

def figure(rows=1, heights=None):
    result, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True,
                                layout="constrained",
                                gridspec_kw={"height_ratios": heights}
                                if heights else None)
    return result, axes


def save(result, path):
    result.savefig(path, dpi=DPI)
    plt.close(result)
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    print(f"wrote {shown} ({path.stat().st_size // 1024} kB)")


def plot_step(step, path):
    result, (top, bottom) = figure(2, (3, 2))
    figures = step["figures"]
    curves = (("transistor", "transistors", "C0", "-",
               figures["transistor_settle_ns"]),
              ("model", "model", "C3", "--", figures["model_settle_ns"]))
    for key, label, color, style, settle_ns in curves:
        time, v, error = step[key]
        top.plot(time * 1e6, v, color=color, linestyle=style, linewidth=1.2,
                 label=f"{label}, 0.1% in {settle_ns:.0f} ns")
        bottom.semilogy(time * 1e6, error, color=color, linestyle=style,
                        linewidth=1.0)

    top.set_ylabel("outp - outn (V)")
    top.legend(loc="lower right", fontsize=8)
    top.grid(True, linewidth=0.4)
    top.set_title("0 dB full-scale step, tt: transistors with OTA and CMFB "
                  "extracted, and the model", fontsize=9)

    bottom.axhline(SETTLE_TOL_PCT, color="k", linewidth=0.8, linestyle=":")
    bottom.text(STEP_SPAN[1] * 1e6, SETTLE_TOL_PCT * 1.3, "0.1% ",
                ha="right", va="bottom", fontsize=8)
    bottom.set_ylim(1e-3, 200)
    bottom.set_yticks([1e-2, 1, 100])
    bottom.yaxis.set_major_formatter(PLAIN)
    bottom.set_ylabel("|error| (% of step)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(STEP_SPAN[0] * 1e6, STEP_SPAN[1] * 1e6)
    bottom.grid(True, which="major", linewidth=0.4)
    save(result, path)


def plot_loop(sweeps, path):
    result, (top, bottom) = figure(2, (1, 1))
    styles = {"track": ("C0", "-", "track, ADC 2 pF"),
              "convert": ("C3", "--", "convert, keeper 2 pF")}
    for phase, (freq, loop, figures) in sweeps.items():
        color, style, label = styles[phase]
        label = (f"{label}: fc {figures['fc_mhz']:.2f} MHz, "
                 f"PM {figures['pm_deg']:.1f} deg")
        top.semilogx(freq, 20 * np.log10(np.abs(loop)), color=color,
                     linestyle=style, linewidth=1.2, label=label)
        bottom.semilogx(freq, np.degrees(np.unwrap(np.angle(loop))),
                        color=color, linestyle=style, linewidth=1.2)

    top.axhline(0, color="k", linewidth=0.6)
    top.set_ylabel("|T| (dB)")
    top.legend(loc="lower left", fontsize=8)
    top.grid(True, which="both", linewidth=0.3)
    top.set_title("Differential loop gain at 0 dB, tt, extracted OTA and CMFB",
                  fontsize=9)

    bottom.axhline(-180, color="k", linewidth=0.6)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xlim(*LOOP_SPAN)
    bottom.grid(True, which="both", linewidth=0.3)
    save(result, path)


def plot_noise(noise, path):
    freq, density, total = noise
    result, axes = figure()
    axes.loglog(freq, density * 1e9, color="C0", linewidth=1.2)
    axes.set_xlim(*NOISE_SPAN)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.yaxis.set_major_formatter(PLAIN)
    axes.yaxis.set_minor_formatter(PLAIN)
    axes.set_title(f"Input noise at 24 dB, tt, extracted OTA and CMFB: "
                   f"{total:.1f} uVrms over 1 kHz to 1 MHz", fontsize=9)
    save(result, path)


def plot_mismatch(mismatch, path):
    result, axes = figure()
    count = len(mismatch["offset_mv"])
    spread = np.linspace(-0.8, 0.8, count)
    for code in gains.CODES_DB:
        errors = mismatch[f"gain{code}_err_db"]
        axes.plot(code + spread, errors, "o", color="C0", markersize=3,
                  alpha=0.7, label="one sample" if code == 0 else None)
        mean, sigma = errors.mean(), errors.std(ddof=1)
        axes.errorbar(code + 1.6, mean, yerr=3 * sigma, fmt="s", color="C3",
                      markersize=4, capsize=3, linewidth=1.0,
                      label="mean and 3 sigma" if code == 0 else None)

    for limit in (-GAIN_LIMIT_DB, GAIN_LIMIT_DB):
        axes.axhline(limit, color="k", linewidth=0.8, linestyle=":")
    largest = max(np.max(np.abs(mismatch[f"gain{code}_err_db"]))
                  for code in gains.CODES_DB)
    reach = max(1.5 * GAIN_LIMIT_DB, 1.1 * largest)
    axes.set_ylim(-reach, reach)
    axes.set_xticks(gains.CODES_DB)
    axes.set_xlim(-3, 27)
    axes.set_xlabel("nominal gain (dB)")
    axes.set_ylabel("gain error (dB)")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    axes.set_title(f"Gain error through the test mode, tt, {count} mismatch "
                   "samples, extracted OTA and CMFB", fontsize=9)
    save(result, path)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def parser():
    result = argparse.ArgumentParser(
        prog="python3 doc/plots.py",
        description="Datasheet plots from the model, loop, noise and "
        "testmode runs of signoff sim.")
    for bench, where in (("model", "tt"), ("loop", "tt"), ("noise", "tt"),
                         ("testmode", "")):
        default = ROOT / RUNS.format(bench) / where
        result.add_argument(f"--{bench}", type=pathlib.Path, default=default,
                            help="run folder (default "
                            f"{default.relative_to(ROOT)})")
    result.add_argument("--out", type=pathlib.Path, default=ROOT / "doc",
                        help="folder for the pictures (default doc)")
    return result


def main(argv=None):
    args = parser().parse_args(argv)

    # every input before any picture, so a bad file leaves none half made
    step = read_step(args.model.resolve())
    sweeps = read_loop(args.loop.resolve())
    noise = read_noise(args.noise.resolve())
    mismatch = read_mismatch(args.testmode.resolve())

    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    plot_step(step, out / "plot_step.png")
    plot_loop(sweeps, out / "plot_loop.png")
    plot_noise(noise, out / "plot_noise.png")
    plot_mismatch(mismatch, out / "plot_gain_mismatch.png")


if __name__ == "__main__":
    try:
        main()
    except data.MeasureError as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        sys.exit(1)
