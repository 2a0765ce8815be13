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
    result.add_argument("--edge-vdd", type=data.number,
                        help="the file holds a third column, a logic signal on "
                        "this supply, and the window counts from its first "
                        "rise through half the supply (V)")
    return result


def first_rise(time, gate, threshold):
    rises = data.threshold_crossings(time, gate, threshold, rising_only=True)
    if rises.size == 0:
        raise data.MeasureError(f"the gate never rises through {threshold:g} V")
    return rises[0]


def measure(time, v, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise data.MeasureError(f"window {start:g} s to {stop:g} s is empty or "
                                "not inside the record")
    inside = (time > start) & (time < stop)
    values = np.concatenate((np.interp([start, stop], time, v), v[inside]))
    return [("ring_mv", 1000 * (values.max() - values.min()))]


def main(argv=None):
    args = parser().parse_args(argv)
    if args.edge_vdd is None:
        table = data.read_table(args.file, 2)
        start, stop = args.start, args.stop
    else:
        if args.edge_vdd <= 0:
            raise data.MeasureError(f"supply {args.edge_vdd:g} V must be positive")
        table = data.read_table(args.file, 3)
        edge = first_rise(table[:, 0], table[:, 2], args.edge_vdd / 2)
        start, stop = edge + args.start, edge + args.stop
    figures = measure(table[:, 0], table[:, 1], start, stop)
    data.report(figures, args.prefix)


if __name__ == "__main__":
    sys.exit(data.run(main))
