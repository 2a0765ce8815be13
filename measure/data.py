# ----------------------------------------------------------------------
# data.py  Shared wrdata reading, crossings and figure printing
# ----------------------------------------------------------------------
import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9}
SPICE_NUMBER = re.compile(
    r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$")


def number(text):
    """A finite number, with an optional SPICE scale suffix (100n, 2meg)."""
    match = SPICE_NUMBER.match(text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parser(name, description):
    result = argparse.ArgumentParser(prog=f"python3 -m measure.{name}",
                                     description=description)
    result.add_argument("--file", required=True,
                        help="data file, relative to $SIGNOFF_DIR when set")
    result.add_argument("--prefix", default="",
                        help="text put before every printed name")
    return result


def signoff_paths(parser):
    """The run's netlist, header and folder, from signoff's environment."""
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="cells to simulate ($SIGNOFF_NETLIST)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="kit and corner lines ($SIGNOFF_HEADER)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder ($SIGNOFF_DIR)")


def run_logged(command, folder, log_path):
    """Run a tool in folder with its output in log_path; fail on its status."""
    try:
        with open(log_path, "w", encoding="utf-8") as log:
            result = subprocess.run(command, cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, check=False)
    except OSError as error:
        raise MeasureError(f"cannot run {command[0]}: {error}") from None
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} exited with status "
                           f"{result.returncode}; see {log_path}")


def run(main, argv=None):
    try:
        main(argv)
    except MeasureError as error:
        spec = getattr(sys.modules.get(main.__module__), "__spec__", None)
        name = spec.name if spec else main.__module__
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    return 0


def report(figures, prefix=""):
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    print("\n".join(f"{prefix}{name} = {value:.6g}" for name, value in figures))


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

def resolve(path):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        return os.path.join(folder, path)
    return path


def read_text(path):
    full = resolve(path)
    try:
        with open(full, encoding="utf-8") as handle:
            return handle.read()
    except FileNotFoundError:
        raise MeasureError(f"{full}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{full}: cannot be read ({error})") from None


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _split_lines(path):
    """Non-blank lines of a file as (line number, fields)."""
    full = resolve(path)
    lines = [(number, line.split())
             for number, line in enumerate(read_text(path).splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{full}: empty file")
    return full, lines


def _numeric_rows(full, lines, columns):
    rows = []
    for number, fields in lines:
        if len(fields) != columns:
            raise MeasureError(f"{full}: line {number} has {len(fields)} "
                               f"columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{full}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{full}: line {number} holds NaN or infinity")
        rows.append(values)
    return np.array(rows)


def read_table(path, columns, increasing=True):
    """Read a table written by wrdata with wr_singlescale and wr_vecnames.

    A complex vector takes two columns (real, imaginary), so the count is
    checked on the data rows and not on the header, whose names may hold
    spaces.
    """
    full, lines = _split_lines(path)
    if all(_is_number(field) for field in lines[0][1]):
        raise MeasureError(f"{full}: no header line of vector names "
                           "(set wr_vecnames)")
    if len(lines) < 3:
        raise MeasureError(f"{full}: fewer than two data rows")
    table = _numeric_rows(full, lines[1:], columns)

    if increasing and np.any(np.diff(table[:, 0]) < 0):
        row = int(np.flatnonzero(np.diff(table[:, 0]) < 0)[0]) + 2
        raise MeasureError(f"{full}: scale column decreases at data row "
                           f"{row} (more than one sweep?)")
    return table


def read_named(path):
    """Read a header of unique column names and one or more numeric rows."""
    full, lines = _split_lines(path)
    names = lines[0][1]
    if len(set(names)) != len(names):
        raise MeasureError(f"{full}: repeated column names in the header")
    if len(lines) < 2:
        raise MeasureError(f"{full}: no data rows")
    return names, _numeric_rows(full, lines[1:], len(names))


# ----------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------

def threshold_crossings(time, value, threshold, rising_only=False):
    """Interpolated times at which value crosses threshold."""
    high = value > threshold
    edges = np.flatnonzero(high[:-1] != high[1:])
    if rising_only:
        edges = edges[~high[edges]]
    fraction = (threshold - value[edges]) / (value[edges + 1] - value[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def window_mean(time, value, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} s to {stop:g} s is not inside "
                           f"the record ({time[0]:g} s to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    area = np.sum(np.diff(points) * (values[1:] + values[:-1])) / 2
    return area / (stop - start)


def _entry_time(time, deviation, limit, k):
    # Sample k lies outside the band and sample k + 1 inside it.
    edge = math.copysign(limit, deviation[k])
    fraction = (edge - deviation[k]) / (deviation[k + 1] - deviation[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def first_entry(time, deviation, limit):
    """Time at which |deviation| first falls within limit."""
    inside = np.flatnonzero(np.abs(deviation) <= limit)
    if inside.size == 0:
        raise MeasureError(f"never comes within {limit:g} of its final value")
    if inside[0] == 0:
        raise MeasureError(f"already within {limit:g} at the start")
    return _entry_time(time, deviation, limit, inside[0] - 1)


def last_entry(time, deviation, limit):
    """Time from which |deviation| stays within limit to the end."""
    outside = np.flatnonzero(np.abs(deviation) > limit)
    if outside.size == 0:
        raise MeasureError(f"never leaves the band of {limit:g}")
    if outside[-1] == len(time) - 1:
        raise MeasureError(f"still outside the band of {limit:g} at the end")
    return _entry_time(time, deviation, limit, outside[-1])
