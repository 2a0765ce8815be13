# ----------------------------------------------------------------------
# gains.py  Test-mode gain errors and input offset
# ----------------------------------------------------------------------
import math
import sys

import numpy as np

from measure import data

CODES_DB = (0, 6, 12, 18, 24)
STATES = ["offset_out", "offset_sense"] + [
    f"{state}{code}" for code in range(len(CODES_DB))
    for state in ("p_sense", "p_out", "n_sense", "n_out")]


def parser():
    result = data.parser("gains", "Gain errors and offset from the test-mode "
                         "strobes.")
    result.add_argument("--vdd", type=data.number, required=True,
                        help="supply, strobe threshold is half of it (V)")
    result.add_argument("--window", type=data.number,
                        help="also print each OUT reading's largest deviation "
                        "from its strobe value over this time before the "
                        "strobe, cut at the previous strobe (s)")
    return result


def strobe_centres(time, strobe, threshold):
    high = strobe > threshold
    if high[0] or high[-1]:
        raise data.MeasureError("strobe is high at the start or end of the record")
    crossings = data.threshold_crossings(time, strobe, threshold)
    return (crossings[0::2] + crossings[1::2]) / 2


def deviations(time, v, centres, window):
    """Largest |v - v(strobe)| before each OUT strobe, in mV."""
    if window <= 0:
        raise data.MeasureError(f"window {window:g} s must be positive")
    figures = []
    for k, state in enumerate(STATES):
        if "out" not in state:
            continue
        stop = centres[k]
        start = max(stop - window, centres[k - 1] if k else time[0])
        inside = (time > start) & (time < stop)
        values = np.concatenate((np.interp([start, stop], time, v), v[inside]))
        figures.append((f"dev_{state}_mv", 1000 * np.max(np.abs(values - values[1]))))
    figures.append(("out_dev_mv", max(value for _, value in figures)))
    return figures


def measure(time, v, strobe, vdd, window=None):
    centres = strobe_centres(time, strobe, vdd / 2)
    if len(centres) != len(STATES):
        raise data.MeasureError(f"found {len(centres)} strobes, expected "
                                f"{len(STATES)}")
    level = dict(zip(STATES, np.interp(centres, time, v)))

    figures = []
    for code, nominal_db in enumerate(CODES_DB):
        sensed = level[f"p_sense{code}"] - level[f"n_sense{code}"]
        output = level[f"p_out{code}"] - level[f"n_out{code}"]
        if sensed == 0:
            raise data.MeasureError(f"code {code}: sensed input is zero")
        gain = output / sensed
        if gain <= 0:
            raise data.MeasureError(f"code {code}: gain {gain:g} is not positive")
        error_db = 20 * math.log10(gain) - nominal_db
        figures.append((f"gain{nominal_db}_err_db", error_db))

    # offset is read at code 4, the last gain of the loop
    offset = level["offset_out"] / gain - level["offset_sense"]
    figures.append(("offset_mv", 1000 * offset))
    if window is not None:
        figures += deviations(time, v, centres, window)
    return figures


def main(argv=None):
    args = parser().parse_args(argv)
    table = data.read_table(args.file, 3)
    figures = measure(table[:, 0], table[:, 1], table[:, 2], args.vdd,
                      args.window)
    data.report(figures, args.prefix)


if __name__ == "__main__":
    sys.exit(data.run(main))
