# ----------------------------------------------------------------------
# loopgain.py  Phase and gain margin of a loop gain
# ----------------------------------------------------------------------
import sys

import numpy as np

from measure import data

START_PHASE_DEG = 30.0


def parser():
    result = data.parser("loopgain", "Phase and gain margin of a loop gain "
                         "L written as freq, re, im.")
    result.add_argument("--loop", default="",
                        help="loop name put inside each figure's name "
                        "(dm gives pm_dm_deg, fc_dm_mhz, gm_dm_db)")
    result.add_argument("--beta", type=data.number,
                        help="feedback factor; also prints gain_db, the "
                        "forward gain |L|/beta at the first frequency")
    result.add_argument("--gain-only", action="store_true",
                        help="with --beta, print gain_db alone")
    return result


def phase_deg(loop):
    return np.degrees(np.unwrap(np.angle(loop)))


def named(figures, loop):
    """Put a loop name after the first word of each figure's name."""
    if not loop:
        return figures
    return [(name.replace("_", f"_{loop}_", 1), value) for name, value in figures]


def _crossings(values, level):
    above = values >= level
    return np.flatnonzero(above[:-1] != above[1:])


def measure(freq, loop):
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise data.MeasureError("frequencies must be positive and increasing")
    if np.any(loop == 0):
        raise data.MeasureError("loop gain is zero at some frequency")

    log_freq = np.log10(freq)
    gain_db = 20 * np.log10(np.abs(loop))
    phase = phase_deg(loop)
    if loop[0].real <= 0 or abs(phase[0]) > START_PHASE_DEG:
        raise data.MeasureError(f"loop gain at {freq[0]:g} Hz is not positive "
                                f"real (phase {phase[0]:.1f} deg)")

    # unity-gain crossings, worst margin
    margins = []
    for k in _crossings(gain_db, 0.0):
        fraction = gain_db[k] / (gain_db[k] - gain_db[k + 1])
        crossover = 10 ** (log_freq[k] + fraction * (log_freq[k + 1] - log_freq[k]))
        margin = 180 + phase[k] + fraction * (phase[k + 1] - phase[k])
        margins.append((margin, crossover))
    if not margins:
        raise data.MeasureError("|L| never crosses 1")
    phase_margin, crossover = min(margins)

    # -180 degree crossings, worst margin
    margins = []
    for k in _crossings(phase, -180.0):
        fraction = (phase[k] + 180) / (phase[k] - phase[k + 1])
        margins.append(-(gain_db[k] + fraction * (gain_db[k + 1] - gain_db[k])))
    if not margins:
        margins.append(gain_margin_bound(gain_db, phase))

    return [("pm_deg", phase_margin),
            ("fc_mhz", crossover / 1e6),
            ("gm_db", min(margins))]


def reaches_180(loop):
    return _crossings(phase_deg(loop), -180.0).size > 0


def gain_margin_bound(gain_db, phase):
    """Lower bound of the gain margin when the phase stays above -180 degrees.

    The -180 degree crossing then lies beyond the sweep. The bound is minus
    the highest |L| above the last unity-gain crossing from the point of
    lowest phase on, which is -20 log10 |L| at the sweep's end for a loop
    whose |L| and phase both fall; it holds as long as |L| keeps falling
    beyond the sweep.
    """
    if gain_db[-1] >= 0:
        raise data.MeasureError("the sweep ends with |L| at or above 1, so no "
                                "point lies above crossover for a gain margin")
    above = np.flatnonzero(gain_db >= 0)[-1] + 1
    lowest = above + np.argmin(phase[above:])
    return -np.max(gain_db[lowest:])


def main(argv=None):
    args = parser().parse_args(argv)
    table = data.read_table(args.file, 3)
    loop = table[:, 1] + 1j * table[:, 2]
    if args.gain_only and args.beta is None:
        raise data.MeasureError("--gain-only needs --beta")
    if args.beta is not None and not 0 < args.beta <= 1:
        raise data.MeasureError(f"beta {args.beta:g} must lie in (0, 1]")

    # a low-frequency sweep for the gain alone need not reach crossover
    if args.gain_only:
        if loop[0].real <= 0:
            raise data.MeasureError("loop gain at the first frequency is not "
                                    "positive")
        figures = []
    else:
        figures = named(measure(table[:, 0], loop), args.loop)
    if args.beta is not None:
        figures.append(("gain_db", 20 * np.log10(abs(loop[0]) / args.beta)))
    data.report(figures, args.prefix)

    if not args.gain_only and not reaches_180(loop):
        name = args.prefix + next(name for name, _ in figures
                                  if name.startswith("gm_"))
        print(f"loopgain: {name} is a lower bound: the phase stays above "
              f"-180 deg up to {table[-1, 0]:g} Hz, so it is minus the highest "
              "|L| above crossover from the lowest phase on", file=sys.stderr)


if __name__ == "__main__":
    sys.exit(data.run(main))
