# ----------------------------------------------------------------------
# startup.py  Output start-up time after the supply ramp
# ----------------------------------------------------------------------
import sys

import numpy as np

from measure import data


def parser():
    result = data.parser("startup", "Time for both outputs to settle after the "
                         "supply ramp, and the settled common-mode error.")
    result.add_argument("--t0", type=data.number, required=True,
                        help="start of the supply ramp (s)")
    result.add_argument("--band", type=data.number, default=0.010,
                        help="allowed distance of each output from its own "
                        "settled value (V)")
    result.add_argument("--reach", type=data.number, default=0.100,
                        help="largest distance of a settled output from vcm (V)")
    result.add_argument("--tail", type=data.number, default=0.1,
                        help="share of the record after t0 over which each "
                        "output must hold within a quarter of the band")
    return result


def measure(time, outp, outn, vcm, t0, band=0.010, reach=0.100, tail=0.1):
    if band <= 0:
        raise data.MeasureError("band must be positive")
    if reach <= 0:
        raise data.MeasureError("reach must be positive")
    if not 0 < tail < 1:
        raise data.MeasureError("tail must lie between 0 and 1")
    if not time[0] <= t0 < time[-1]:
        raise data.MeasureError(f"t0 = {t0:g} s is not inside the record")

    # Settled value is the last sample. A record that ends while an output
    # still moves would give a false target, so the end must be flat.
    after = time >= t0
    end = time >= time[-1] - tail * (time[-1] - t0)
    settled = []
    for name, output in (("outp", outp), ("outn", outn)):
        final = output[-1]
        if abs(final - vcm[-1]) > reach:
            raise data.MeasureError(f"{name} settles {final - vcm[-1]:.3g} V "
                                    "from vcm")
        drift = np.max(np.abs(output[end] - final))
        if drift > band / 4:
            raise data.MeasureError(f"{name} still moves by {drift:.3g} V at "
                                    "the end of the record")
        try:
            settled.append(data.last_entry(time[after], output[after] - final,
                                           band))
        except data.MeasureError as error:
            raise data.MeasureError(f"{name} {error}") from None

    cm_error = (outp[-1] + outn[-1]) / 2 - vcm[-1]
    return [("start_us", (max(settled) - t0) * 1e6),
            ("settled_cm_mv", cm_error * 1e3)]


def main(argv=None):
    args = parser().parse_args(argv)
    table = data.read_table(args.file, 4)
    figures = measure(*table.T, args.t0, args.band, args.reach, args.tail)
    data.report(figures, args.prefix)


if __name__ == "__main__":
    sys.exit(data.run(main))
