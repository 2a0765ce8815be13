# ----------------------------------------------------------------------
# startup.py  Output start-up time after the supply ramp
# ----------------------------------------------------------------------
import sys

from measure import data


def parser():
    result = data.parser("startup", "Time for both outputs to reach the "
                         "common-mode band.")
    result.add_argument("--t0", type=data.number, required=True,
                        help="start of the supply ramp (s)")
    result.add_argument("--band", type=data.number, default=0.010,
                        help="allowed distance of each output from vcm (V)")
    return result


def measure(time, outp, outn, vcm, t0, band=0.010):
    if band <= 0:
        raise data.MeasureError("band must be positive")
    if not time[0] <= t0 < time[-1]:
        raise data.MeasureError(f"t0 = {t0:g} s is not inside the record")

    after = time >= t0
    settled = []
    for name, output in (("outp", outp), ("outn", outn)):
        try:
            settled.append(data.last_entry(time[after], output[after] - vcm[after],
                                           band))
        except data.MeasureError as error:
            raise data.MeasureError(f"{name} {error}") from None
    return [("start_us", (max(settled) - t0) * 1e6)]


def main(argv=None):
    args = parser().parse_args(argv)
    table = data.read_table(args.file, 4)
    figures = measure(*table.T, args.t0, args.band)
    data.report(figures, args.prefix)


if __name__ == "__main__":
    sys.exit(data.run(main))
