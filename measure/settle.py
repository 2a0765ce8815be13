# ----------------------------------------------------------------------
# settle.py  Settling, slewing and linear time of a step
# ----------------------------------------------------------------------
import sys

import numpy as np

from measure import data

BASELINE = 20e-9
SLEW_BAND = 0.1
TAIL = 0.1


def parser():
    result = data.parser("settle", "Settling time of a step response.")
    result.add_argument("--t-step", type=data.number, required=True,
                        help="time of the input step's edge (s)")
    result.add_argument("--tol", type=data.number, default=0.001,
                        help="settling band relative to the step")
    result.add_argument("--final-window", type=data.number, default=50e-9,
                        help="final value is the mean over this last window (s)")
    result.add_argument("--until", type=data.number,
                        help="end of the record taken (s); default: all of it")
    result.add_argument("--residue-at", type=data.number,
                        help="also print residue_pct, the largest error from "
                        "this time after the step on, in %% of the step (s)")
    result.add_argument("--band", type=data.number,
                        help="absolute settling band (V) for a disturbance "
                        "with no step; prints settle_ns alone")
    return result


def recover(time, v, t_event, band, final_window=50e-9):
    """Time after an event until v stays within an absolute band of its end."""
    if band <= 0:
        raise data.MeasureError(f"band {band:g} must be positive")
    if t_event < time[0] or t_event >= time[-1] - final_window:
        raise data.MeasureError("the record must hold the event and the final "
                                "window after it")
    final = data.window_mean(time, v, time[-1] - final_window, time[-1])
    tail = time >= time[-1] - TAIL * (time[-1] - time[0])
    if np.any(np.abs(v[tail] - final) > band):
        raise data.MeasureError("not settled: the last 10% of the record "
                                "leaves the band")
    # a kick that never happened must not pass as instant recovery
    after = time >= t_event
    deviation = v[after] - final
    if np.all(np.abs(deviation) <= band):
        raise data.MeasureError(f"no disturbance: nothing after {t_event:g} s "
                                f"leaves the band of {band:g} V")
    settled = data.last_entry(time[after], deviation, band)
    return [("settle_ns", (settled - t_event) * 1e9)]


def measure(time, v, t_step, tol=0.001, final_window=50e-9, residue_at=None):
    if not 0 < tol < SLEW_BAND:
        raise data.MeasureError(f"tolerance {tol:g} must lie between 0 and "
                                f"{SLEW_BAND:g}")
    if t_step - BASELINE < time[0] or t_step >= time[-1] - final_window:
        raise data.MeasureError("the record must hold 20 ns before the step "
                                "and the final window after it")

    initial = data.window_mean(time, v, t_step - BASELINE, t_step)
    final = data.window_mean(time, v, time[-1] - final_window, time[-1])
    step = final - initial
    if step == 0:
        raise data.MeasureError("no step: initial and final values are equal")
    band = tol * abs(step)

    # tail check
    tail = time >= time[-1] - TAIL * (time[-1] - time[0])
    if np.any(np.abs(v[tail] - final) > band):
        raise data.MeasureError("not settled: the last 10% of the record "
                                "leaves the band")

    after = time >= t_step
    deviation = v[after] - final
    try:
        slewed = data.first_entry(time[after], deviation, SLEW_BAND * abs(step))
        settled = data.last_entry(time[after], deviation, band)
    except data.MeasureError as error:
        raise data.MeasureError(f"after the step the output {error}") from None

    settle_ns = (settled - t_step) * 1e9
    slew_ns = (slewed - t_step) * 1e9
    figures = [("settle_ns", settle_ns),
               ("slew_ns", slew_ns),
               ("linear_ns", settle_ns - slew_ns)]

    # residue envelope
    if residue_at is not None:
        if residue_at <= 0 or t_step + residue_at >= time[-1] - final_window:
            raise data.MeasureError(f"residue time {residue_at:g} s must lie "
                                    "after the step and before the final "
                                    "window")
        late = time >= t_step + residue_at
        residue = np.max(np.abs(v[late] - final)) / abs(step)
        figures.append(("residue_pct", 100 * residue))
    return figures


def main(argv=None):
    args = parser().parse_args(argv)
    table = data.read_table(args.file, 2)
    if args.until is not None:
        table = table[table[:, 0] <= args.until]
        if len(table) < 2:
            raise data.MeasureError(f"no record before {args.until:g} s")
    if args.band is not None:
        figures = recover(table[:, 0], table[:, 1], args.t_step, args.band,
                          args.final_window)
    else:
        figures = measure(table[:, 0], table[:, 1], args.t_step, args.tol,
                          args.final_window, args.residue_at)
    data.report(figures, args.prefix)


if __name__ == "__main__":
    sys.exit(data.run(main))
