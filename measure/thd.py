# ----------------------------------------------------------------------
# thd.py  Total harmonic distortion over whole periods
# ----------------------------------------------------------------------
import math
import sys

import numpy as np

from measure import data

POINTS_PER_PERIOD = 1024

# Linear resampling adds about (2 pi h / T)^2 / 8 of error, so a step
# coarser than T/250 could show as distortion near -80 dB.
STEPS_PER_PERIOD = 250


def parser():
    result = data.parser("thd", "Total harmonic distortion of a sine.")
    result.add_argument("--freq", type=data.number, required=True,
                        help="fundamental frequency (Hz)")
    result.add_argument("--periods", type=int, required=True,
                        help="number of whole periods at the end analysed")
    result.add_argument("--harmonics", type=int, default=9,
                        help="highest harmonic counted")
    return result


def measure(time, v, freq, periods, harmonics=9):
    if freq <= 0 or periods < 1:
        raise data.MeasureError("frequency and periods must be positive")
    if not 2 <= harmonics < POINTS_PER_PERIOD // 2:
        raise data.MeasureError(f"harmonics must lie between 2 and "
                                f"{POINTS_PER_PERIOD // 2 - 1}")
    period = 1 / freq
    start = time[-1] - periods * period
    if start < time[0]:
        raise data.MeasureError(f"the record is shorter than {periods} periods")
    inside = time >= start
    if np.max(np.diff(time[inside])) > period / STEPS_PER_PERIOD:
        raise data.MeasureError(f"time step exceeds period/{STEPS_PER_PERIOD}; "
                                "set a smaller maximum step")

    count = periods * POINTS_PER_PERIOD
    grid = start + np.arange(count) * (period / POINTS_PER_PERIOD)
    samples = np.interp(grid, time, v)
    spectrum = np.fft.rfft(samples)
    amplitude = 2 * np.abs(spectrum[periods * np.arange(1, harmonics + 1)]) / count

    fundamental = amplitude[0]
    distortion = math.sqrt(np.sum(amplitude[1:] ** 2))
    if fundamental <= 1e-6 * np.max(np.abs(samples)):
        raise data.MeasureError(f"no fundamental at {freq:g} Hz")
    if distortion == 0:
        raise data.MeasureError("harmonics are exactly zero")
    return [("thd_db", 20 * math.log10(distortion / fundamental))]


def main(argv=None):
    args = parser().parse_args(argv)
    table = data.read_table(args.file, 2)
    figures = measure(table[:, 0], table[:, 1], args.freq, args.periods,
                      args.harmonics)
    data.report(figures, args.prefix)


if __name__ == "__main__":
    sys.exit(data.run(main))
