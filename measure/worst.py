# ----------------------------------------------------------------------
# worst.py  Largest magnitude over named columns
# ----------------------------------------------------------------------
import argparse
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
    names, table = data.read_named(args.file)
    data.report(measure(names, table, args.figure, args.scale), args.prefix)


if __name__ == "__main__":
    sys.exit(data.run(main))
