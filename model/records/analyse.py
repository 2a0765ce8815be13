#!/usr/bin/env python3
# ----------------------------------------------------------------------
# analyse.py  Figures from the long records of the model
# ----------------------------------------------------------------------
import argparse
import math
import pathlib
import sys

import numpy as np

CODES        = range(5)
FULL_SCALE   = 1.0              # ADC input span, differential peak to peak
LSB          = FULL_SCALE / 1024
SMALL_SIGNAL = 0.05             # output half-range of the gain fit
WIDE         = 1.0              # output half-range of the wide INL fit
HARMONICS    = range(2, 7)      # the first five above the fundamental
TOLERANCE    = 1e-9

COLUMNS = {
    "linearity": ("code", "vin", "vout", "drift"),
    "spectrum": ("time", "v"),
    "conversion": ("code", "part", "vin", "vout", "kick", "residue"),
}
PARTS = ("sine", "step")


class RecordError(Exception):
    pass


def nominal_gain(code):
    return 10 ** (6 * code / 20)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

def read_record(path, columns):
    try:
        lines = pathlib.Path(path).read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read ({error})") from None

    if not lines or lines[0].split() != list(columns):
        raise RecordError(f"{path}: first line is not '{' '.join(columns)}'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(columns):
            raise RecordError(f"{path}: line {number} has {len(fields)} columns, "
                              f"not {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}: line {number} is not numeric: "
                              f"{line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}: line {number} is not finite: {line.strip()}")
        rows.append(values)
    if not rows:
        raise RecordError(f"{path}: no data")
    return np.array(rows)


def codes_of(table, path):
    codes = table[:, 0]
    if np.any(codes != np.round(codes)) or not set(codes) <= set(CODES):
        raise RecordError(f"{path}: gain codes must be integers 0 to 4")
    for code in CODES:
        if not np.any(codes == code):
            raise RecordError(f"{path}: no rows at code {code}")
    return codes


# ----------------------------------------------------------------------
# Gain linearity
# ----------------------------------------------------------------------

def line_fit(vin, vout, inside, what):
    if np.count_nonzero(inside) < 3:
        raise RecordError(f"{what}: fewer than 3 points to fit")
    slope, offset = np.polyfit(vin[inside], vout[inside], 1)
    return slope, offset


def linearity(table, path):
    codes = codes_of(table, path)
    figures = []
    drift = []
    for code in CODES:
        rows = table[codes == code]
        rows = rows[np.argsort(rows[:, 1])]
        vin, vout = rows[:, 1], rows[:, 2]
        gain = nominal_gain(code)
        ideal = gain * vin
        what = f"{path}: code {code}"

        small = np.abs(ideal) <= SMALL_SIGNAL + TOLERANCE
        slope, _ = line_fit(vin, vout, small, what)
        if slope <= 0:
            raise RecordError(f"{what}: gain is not positive")

        full = np.abs(ideal) <= FULL_SCALE / 2 + TOLERANCE
        deviation = vout - np.polyval(line_fit(vin, vout, full, what), vin)
        inl = np.max(np.abs(deviation[full]))

        wide = np.abs(ideal) <= WIDE + TOLERANCE
        wide_fit = line_fit(vin, vout, wide, what)
        inl_wide = np.max(np.abs(vout[wide] - np.polyval(wide_fit, vin[wide])))

        # the outermost points must lie off the full-scale line
        if deviation[-1] > -LSB or deviation[0] < LSB:
            raise RecordError(f"{what}: the sweep does not reach clipping")

        drift.extend(rows[wide, 3])

        prefix = f"code{code}_"
        figures += [
            (prefix + "gain_db", 20 * math.log10(slope)),
            (prefix + "gain_error_db", 20 * math.log10(slope / gain)),
            (prefix + "inl_pct", 100 * inl / FULL_SCALE),
            (prefix + "inl_lsb", inl / LSB),
            (prefix + "inl_1v_lsb", inl_wide / LSB),
            (prefix + "clip_high_v", float(np.max(vout))),
            (prefix + "clip_low_v", float(np.min(vout))),
        ]
    figures.append(("linearity_settle_lsb", float(np.max(np.abs(drift))) / LSB))
    return figures


# ----------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------

def spectrum(table, path, freq):
    time, v = table[:, 0], table[:, 1]
    count = len(time)
    if count < 16:
        raise RecordError(f"{path}: fewer than 16 samples")
    steps = np.diff(time)
    interval = (time[-1] - time[0]) / (count - 1)
    if interval <= 0 or np.max(np.abs(steps - interval)) > 1e-6 * interval:
        raise RecordError(f"{path}: samples are not uniformly spaced")

    periods = count * interval * freq
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 1e-6:
        raise RecordError(f"{path}: the record holds {periods:.6g} periods, "
                          "not a whole number")
    if max(HARMONICS) * whole >= count // 2:
        raise RecordError(f"{path}: too few samples per period for the harmonics")

    amplitude = 2 * np.abs(np.fft.rfft(v)) / count
    if count % 2 == 0:
        amplitude[-1] /= 2
    fundamental = amplitude[whole]
    if fundamental <= 1e-6 * np.max(np.abs(v - np.mean(v))):
        raise RecordError(f"{path}: no fundamental at {freq:g} Hz")

    distortion = math.sqrt(sum(amplitude[order * whole] ** 2 for order in HARMONICS))
    spurs = amplitude.copy()
    spurs[0] = 0.0
    spurs[whole] = 0.0
    spur = int(np.argmax(spurs))
    if distortion == 0 or spurs[spur] == 0:
        raise RecordError(f"{path}: harmonics are exactly zero")

    figures = [
        ("spectrum_fundamental_v", float(fundamental)),
        ("spectrum_thd_db", 20 * math.log10(distortion / fundamental)),
        ("spectrum_sfdr_db", 20 * math.log10(fundamental / spurs[spur])),
        ("spectrum_spur_hz", spur * freq / whole),
    ]
    bins = np.arange(len(amplitude)) * freq / whole
    return figures, (bins, amplitude / fundamental)


def plot(file_name, bins, relative):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise RecordError("a plot was asked for and matplotlib is not installed") from None
    level = 20 * np.log10(np.maximum(relative[1:], 1e-20))
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.semilogx(bins[1:] / 1e3, level, linewidth=0.7)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_ylim(max(np.min(level), -320) - 10, 10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(file_name)
    plt.close(figure)


# ----------------------------------------------------------------------
# Track and convert cycles
# ----------------------------------------------------------------------

def conversion(table, path):
    codes = codes_of(table, path)
    parts = table[:, 1]
    if not set(parts) <= set(range(len(PARTS))):
        raise RecordError(f"{path}: parts must be 0 (sine) or 1 (step)")
    gains = np.array([nominal_gain(int(code)) for code in codes])
    error = (table[:, 3] - gains * table[:, 2]) / LSB

    figures = []
    for code in CODES:
        here = codes == code
        prefix = f"code{code}_"
        for index, part in enumerate(PARTS):
            rows = here & (parts == index)
            if not np.any(rows):
                raise RecordError(f"{path}: no {part} cycles at code {code}")
            figures.append((prefix + f"{part}_error_lsb", worst(error[rows])))
        figures.append((prefix + "kick_lsb", float(np.max(np.abs(table[here, 4]))) / LSB))
        figures.append((prefix + "residue_lsb", worst(table[here, 5]) / LSB))
    figures.append(("conversion_error_lsb", worst(error)))
    return figures


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def parser():
    result = argparse.ArgumentParser(prog="analyse.py",
                                     description="Figures from the model records.")
    kinds = result.add_subparsers(dest="kind", required=True)
    for kind in COLUMNS:
        command = kinds.add_parser(kind)
        command.add_argument("file", help="record written by the bench")
        if kind == "spectrum":
            command.add_argument("--freq", type=float, required=True,
                                 help="fundamental frequency (Hz)")
            command.add_argument("--plot", help="PNG of the spectrum")
    return result


def report(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise RecordError(f"{name} is not a finite number")
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures))


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        table = read_record(args.file, COLUMNS[args.kind])
        if args.kind == "linearity":
            figures = linearity(table, args.file)
        elif args.kind == "conversion":
            figures = conversion(table, args.file)
        else:
            if args.freq <= 0:
                raise RecordError("frequency must be positive")
            figures, (bins, relative) = spectrum(table, args.file, args.freq)
            if args.plot:
                plot(args.plot, bins, relative)
        report(figures)
    except RecordError as error:
        print(f"analyse.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
