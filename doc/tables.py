#!/usr/bin/env python3
# ----------------------------------------------------------------------
# tables.py  Results tables of the datasheet and README from a run
# ----------------------------------------------------------------------
import argparse
import csv
import json
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
RST_MARKS = (".. electrical table start", ".. electrical table end")
MARKDOWN_MARKS = ("<!-- results table start -->", "<!-- results table end -->")


class TableError(Exception):
    pass


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def load_rows(config, seen=None):
    """Every [[spec]] row of a configuration, those of its includes first."""
    seen = set() if seen is None else seen
    path = ROOT / config
    if path in seen:
        return []
    seen.add(path)
    try:
        settings = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    included = settings.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        rows += load_rows(name, seen)
    rows += settings.get("spec", [])
    if not rows:
        raise TableError(f"{config}: no [[spec]] rows")
    return rows


def load_values(path):
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    if not table or not {"row", "where", "value"} <= set(table[0]):
        raise TableError(f"{path}: no row, where and value columns")
    return table


def load_report(path):
    try:
        report = json.loads(pathlib.Path(path).read_text(encoding="utf-8"))
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        notes = report["checks"]["spec"].get("notes", [])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path}: no spec items ({error})") from None

    # stretch rows are reported as notes, "stretch row NAME, met ...: TEXT"
    for note in notes:
        match = re.match(r"^stretch row (\S+), (met|missed)[^:]*: (.*)$", str(note))
        if match and match.group(1) not in items:
            items[match.group(1)] = {
                "status": "pass" if match.group(2) == "met" else "fail",
                "text": match.group(3)}
    return report, items


def load_pending(path):
    keys = set()
    for line in pathlib.Path(path).read_text(encoding="utf-8").splitlines():
        if line.strip():
            keys.add(line.split()[0])
    return keys


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"{row['max']:g}{unit} or less"
    if "min" in row:
        return f"{row['min']:g}{unit} or more"
    raise TableError(f"row {row['name']} has no limit")


def number(text):
    return f"{float(text):.4g}"


def entries(rows, values, items, pending, name):
    result = []
    for row in rows:
        key = row["name"]
        typical = [entry for entry in values
                   if entry["row"] == key and entry["where"].startswith("tt")]
        item = items.get(key)
        if item is None:
            raise TableError(f"the report holds no item for row {key}")
        match = re.match(r"^(\S+)(?: \S+)? \(.*?\) at ([^;]+)", item["text"])
        if match:
            worst = f"{number(match.group(1))} at {match.group(2).strip()}"
        else:
            worst = "not measured"
        if row.get("stretch"):
            status = "stretch, " + ("met" if item["status"] == "pass" else "missed")
        elif item["status"] == "pass":
            status = "met"
        elif f"{name}:spec:{key}" in pending:
            status = "pending"
        else:
            status = "failed"
        result.append((key, limit_text(row), typical_text(key, typical), worst,
                       status))
    return result


def typical_text(key, typical):
    """The tt figure, the 3 sigma band that a sampled row reports as two values,
    or the span of a row whose every sample is judged."""
    if not typical:
        return "-"
    if len(typical) == 1 and "sigma" not in typical[0]["where"]:
        return number(typical[0]["value"])
    if len(typical) == 2 and all("3sigma" in entry["where"] for entry in typical):
        low, high = sorted(float(entry["value"]) for entry in typical)
        return f"3 sigma {low:.4g} to {high:.4g}"
    samples = {entry["where"] for entry in typical}
    if len(typical) > 1 and len(samples) == len(typical) and all(
            re.fullmatch(r"tt sample \d+", where) for where in samples):
        spread = [float(entry["value"]) for entry in typical]
        return f"{len(typical)} samples {min(spread):.4g} to {max(spread):.4g}"
    raise TableError(f"row {key}: {len(typical)} values at tt, at "
                     + "; ".join(entry["where"] for entry in typical))


def rst(table, run):
    lines = [f"Run: {run}.", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - tt", "     - Worst of the run",
             "     - Status"]
    for entry in table:
        lines.append(f"   * - {entry[0]}")
        lines += [f"     - {cell}" for cell in entry[1:]]
    return "\n".join(lines)


def markdown(table, run):
    lines = [f"Run: {run}.", "", "| Row | Limit | tt | Worst of the run | Status |",
             "|---|---|---|---|---|"]
    lines += ["| " + " | ".join(entry) + " |" for entry in table]
    return "\n".join(lines)


def replace(path, marks, text):
    content = pathlib.Path(path).read_text(encoding="utf-8")
    start, end = content.find(marks[0]), content.find(marks[1])
    if start < 0 or end < start:
        raise TableError(f"{path}: no '{marks[0]}' ... '{marks[1]}'")
    head = content[:start + len(marks[0])]
    pathlib.Path(path).write_text(f"{head}\n\n{text}\n\n{content[end:]}",
                                  encoding="utf-8")


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 doc/tables.py",
        description="Write the results tables of a sign-off run into the "
        "datasheet and the README.")
    parser.add_argument("--config", default="signoff/pga.toml")
    parser.add_argument("--name", default="pga", help="configuration name")
    parser.add_argument("--run", required=True, help="words naming the run")
    parser.add_argument("--rst", default="doc/datasheet.rst")
    parser.add_argument("--markdown", default="README.md")
    parser.add_argument("--folder", help="run folder (build/signoff/NAME)")
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.folder or ROOT / "build" / "signoff" / args.name)
    rows = load_rows(args.config)
    values = load_values(folder / "spec" / "values.csv")
    _, items = load_report(folder / "report.json")
    table = entries(rows, values, items, load_pending(ROOT / "signoff" / "pending"),
                    args.name)
    replace(ROOT / args.rst, RST_MARKS, rst(table, args.run))
    replace(ROOT / args.markdown, MARKDOWN_MARKS, markdown(table, args.run))


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"tables.py: error: {error}", file=sys.stderr)
        sys.exit(1)
