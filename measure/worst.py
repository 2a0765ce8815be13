# ----------------------------------------------------------------------
# worst.py  Largest magnitude over named columns
# ----------------------------------------------------------------------
import argparse
import math
import re
import sys

import numpy as np

from measure import data

FIGURE = re.compile(r"^([a-z][a-z0-9_]*)=([^,=\s]+(?:,[^,=\s]+)*)$")


def figure(text):
    match = FIGURE.match(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(
            f"not NAME=COLUMN[,COLUMN...]: {text}")
    return match.group(1), match.group(2).split(",")


def parser():
    result = data.parser("worst", "Worst magnitude over the rows and named "
                         "columns of a table.")
    result.add_argument("--figure", type=figure, action="append",
                        required=True, metavar="NAME=COLUMN[,COLUMN...]",
                        help="figure and the columns it is taken over")
    result.add_argument("--scale", type=data.number, default=1.0,
                        help="factor applied to every figure")
    return result


def read_named(path):
    """Header of column names, then one or more numeric rows."""
    full = data.resolve(path)
    lines = [(number, line.split())
             for number, line in enumerate(data.read_text(path).splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise data.MeasureError(f"{full}: empty file")
    names = lines[0][1]
    if len(set(names)) != len(names):
        raise data.MeasureError(f"{full}: repeated column names in the header")
    if len(lines) < 2:
        raise data.MeasureError(f"{full}: no data rows")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise data.MeasureError(f"{full}: line {number} has {len(fields)} "
                                    f"columns, the header {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise data.MeasureError(f"{full}: line {number} is not "
                                    "numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise data.MeasureError(f"{full}: line {number} holds NaN or "
                                    "infinity")
        rows.append(values)
    return names, np.array(rows)


def measure(names, table, figures, scale=1.0):
    result = []
    for name, columns in figures:
        missing = [column for column in columns if column not in names]
        if missing:
            raise data.MeasureError(f"{name}: no column {', '.join(missing)}")
        picked = table[:, [names.index(column) for column in columns]]
        result.append((name, scale * float(np.max(np.abs(picked)))))
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    names, table = read_named(args.file)
    data.report(measure(names, table, args.figure, args.scale), args.prefix)


if __name__ == "__main__":
    sys.exit(data.run(main))
