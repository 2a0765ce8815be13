# ----------------------------------------------------------------------
# tail.py  Slow settling tail fitted with one exponential
# ----------------------------------------------------------------------
import sys

import numpy as np

from measure import data

BASELINE = 20e-9
FINAL_WINDOW = 50e-9
MIN_SAMPLES = 10
MIN_SPAN = 200e-9
MAX_RESIDUAL = 0.1


def parser():
    result = data.parser("tail", "Time constant and size of the slow tail "
                         "of a step response.")
    result.add_argument("--t-step", type=data.number, required=True,
                        help="time of the input step's edge (s)")
    result.add_argument("--until", type=data.number,
                        help="end of the record taken (s); default: all of it")
    result.add_argument("--from", dest="start", type=data.number,
                        default=500e-9, help="fit window start after the step (s)")
    result.add_argument("--to", dest="stop", type=data.number,
                        default=1200e-9, help="fit window end after the step (s)")
    result.add_argument("--floor", type=data.number, default=20e-6,
                        help="smallest settling error fitted (V)")
    result.add_argument("--at", type=data.number, default=700e-9,
                        help="time after the step for the tail size (s)")
    return result


def measure(time, v, t_step, start=500e-9, stop=1200e-9, floor=20e-6,
            at=700e-9):
    if not 0 <= start < stop:
        raise data.MeasureError(f"fit window {start:g} s to {stop:g} s after "
                                "the step is empty")
    if floor <= 0:
        raise data.MeasureError(f"floor {floor:g} must be positive")
    if t_step - BASELINE < time[0]:
        raise data.MeasureError("the record must hold 20 ns before the step")
    if t_step + stop > time[-1] - FINAL_WINDOW:
        raise data.MeasureError(f"the record ends at {time[-1]:g} s, before "
                                "the fit window and the final window after it")

    initial = data.window_mean(time, v, t_step - BASELINE, t_step)
    final = data.window_mean(time, v, time[-1] - FINAL_WINDOW, time[-1])
    step = final - initial
    if step == 0:
        raise data.MeasureError("no step: initial and final values are equal")

    since = time - t_step
    inside = (since >= start) & (since <= stop)
    since = since[inside]
    error = v[inside] - final

    # one sign above the floor
    # Samples under the floor are left out of this check because noise and
    # the final value's own error can flip their sign.
    above = np.abs(error) >= floor
    signs = np.sign(error[above])
    if np.any(signs != signs[:1]):
        flip = since[above][np.flatnonzero(signs != signs[-1])[-1] + 1]
        raise data.MeasureError(f"the settling error changes sign at "
                                f"{flip * 1e9:.0f} ns after the step, inside "
                                "the fit window, so the tail is not one "
                                "real pole")

    # window ends at the floor
    under = np.flatnonzero(~above)
    if under.size:
        since = since[:under[0]]
        error = error[:under[0]]
    span = since[-1] - since[0] if since.size else 0.0
    if since.size < MIN_SAMPLES or span < MIN_SPAN:
        raise data.MeasureError(f"only {since.size} samples over "
                                f"{span * 1e9:.0f} ns lie above the floor of "
                                f"{floor:g} V in the fit window, but "
                                f"{MIN_SAMPLES} and {MIN_SPAN * 1e9:.0f} ns "
                                "are needed")

    # ln|e| = ln|A| - t / tau
    level = np.log(np.abs(error))
    slope, intercept = np.polyfit(since, level, 1)
    if slope >= 0:
        raise data.MeasureError("the settling error does not decay in the "
                                "fit window")
    residual = float(np.sqrt(np.mean((level - (intercept + slope * since)) ** 2)))
    if residual > MAX_RESIDUAL:
        raise data.MeasureError(f"one exponential does not fit the tail: rms "
                                f"residual of ln|e| is {residual:.3g}, above "
                                f"{MAX_RESIDUAL:g}")

    tau = -1 / slope
    size = np.exp(intercept - at / tau) / abs(step)
    return [("tail_tau_ns", tau * 1e9),
            (f"tail_{at * 1e9:.0f}_pct", 100 * size),
            ("tail_fit_rms", residual)]


def main(argv=None):
    args = parser().parse_args(argv)
    table = data.read_table(args.file, 2)
    if args.until is not None:
        table = table[table[:, 0] <= args.until]
        if len(table) < 2:
            raise data.MeasureError(f"no record before {args.until:g} s")
    figures = measure(table[:, 0], table[:, 1], args.t_step, args.start,
                      args.stop, args.floor, args.at)
    data.report(figures, args.prefix)


if __name__ == "__main__":
    sys.exit(data.run(main))
