# ----------------------------------------------------------------------
# function.py  Worst gain error over the five codes
# ----------------------------------------------------------------------
import math
import sys

from measure import data

CODES_DB = (0, 6, 12, 18, 24)


def parser():
    return data.parser("function", "Worst gain error from a table of code, "
                       "vin, vout.")


def measure(codes, vin, vout):
    seen = {}
    for code, given, taken in zip(codes, vin, vout):
        if code != int(code) or not 0 <= code < len(CODES_DB):
            raise data.MeasureError(f"unknown code {code:g}")
        if int(code) in seen:
            raise data.MeasureError(f"code {int(code)} is repeated")
        seen[int(code)] = (given, taken)
    missing = sorted(set(range(len(CODES_DB))) - set(seen))
    if missing:
        raise data.MeasureError(f"code {missing[0]} is missing")

    worst = 0.0
    for code, nominal_db in enumerate(CODES_DB):
        given, taken = seen[code]
        if given == 0 or taken / given <= 0:
            raise data.MeasureError(f"code {code}: gain {taken:g}/{given:g} "
                                    "is not positive")
        worst = max(worst, abs(20 * math.log10(taken / given) - nominal_db))
    return [("gain_err_db", worst)]


def main(argv=None):
    args = parser().parse_args(argv)
    table = data.read_table(args.file, 3, increasing=False)
    figures = measure(*table.T)
    data.report(figures, args.prefix)


if __name__ == "__main__":
    sys.exit(data.run(main))
