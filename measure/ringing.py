# ----------------------------------------------------------------------
# ringing.py  Peak-to-peak ringing in a time window
# ----------------------------------------------------------------------
import sys

import numpy as np

from measure import data


def parser():
    result = data.parser("ringing", "Peak-to-peak of a signal in a window.")
    result.add_argument("--from", dest="start", type=data.number, required=True,
                        help="window start (s)")
    result.add_argument("--to", dest="stop", type=data.number, required=True,
                        help="window end (s)")
    return result


def measure(time, v, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise data.MeasureError(f"window {start:g} s to {stop:g} s is empty or "
                                "not inside the record")
    inside = (time > start) & (time < stop)
    values = np.concatenate((np.interp([start, stop], time, v), v[inside]))
    return [("ring_mv", 1000 * (values.max() - values.min()))]


def main(argv=None):
    args = parser().parse_args(argv)
    table = data.read_table(args.file, 2)
    figures = measure(table[:, 0], table[:, 1], args.start, args.stop)
    data.report(figures, args.prefix)


if __name__ == "__main__":
    sys.exit(data.run(main))
