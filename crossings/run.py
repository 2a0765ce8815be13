# ----------------------------------------------------------------------
# run.py  Shortest bench of each block at the corner crossings
# ----------------------------------------------------------------------
import concurrent.futures
import csv
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "crossings/pga_crossings.toml"
NOTES = ROOT / "doc" / "design_notes.rst"
START = ".. crossings table start"
END = ".. crossings table end"

# block and its shortest bench
BENCHES = [
    ("pga_ota", "openloop"),
    ("pga_ota", "loop"),
    ("pga_cmfb", "cmsweep"),
    ("pga_bias", "startup"),
    ("pga_ladder", "ladder"),
    ("pga_testbus", "switch"),
    ("pga_keeper", "settle"),
]


def rows():
    """Every row of the configuration, with its limits, by bench."""
    specs = []
    for name in ("signoff/pga.limits.toml", "signoff/pga.toml"):
        with open(ROOT / name, "rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    by_bench = {}
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        by_bench.setdefault(bench, []).append(spec)
    return by_bench


def corners():
    with open(ROOT / CONFIG, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def simulate(bench, corner):
    """Run one bench at one corner; each row's value and signoff's status."""
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner,
                    "--samples", "0"], cwd=ROOT, capture_output=True, text=True)
    folder = ROOT / "build" / "signoff" / f"pga_crossings.sim.{bench}" / "spec"
    values, states = {}, {}
    if (folder / "values.csv").exists():
        with open(folder / "values.csv", newline="") as handle:
            for line in csv.DictReader(handle):
                if line["where"] == corner:
                    values[line["row"]] = float(line["value"])
    if (folder / "table.md").exists():
        for line in (folder / "table.md").read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if len(cells) == 8:
                states[cells[0]] = cells[7]
    return values, states


def bench_runs(bench, names):
    return bench, [simulate(bench, corner) for corner in names]


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts)


def table(records, names):
    header = ["Block", "Row", "Limit"] + names
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + records:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(lines)


def main():
    by_bench = rows()
    names = corners()

    # one worker per bench, since two corners of a bench share its folder
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        runs = dict(pool.map(lambda bench: bench_runs(bench, names),
                             [bench for _, bench in BENCHES]))

    records, failures = [], 0
    for block, bench in BENCHES:
        for spec in by_bench.get(bench, []):
            if spec.get("stretch") or "samples" in spec:
                continue
            cells = []
            for values, states in runs[bench]:
                value = values.get(spec["name"])
                state = states.get(spec.get("about", ""), "not run")
                if value is None:
                    cells.append("no value")
                    failures += 1
                    continue
                met = state.startswith("met")
                failures += not met
                cells.append(f"{value:.4g}" + ("" if met else f" ({state.split()[0]})"))
            unit = f" ({spec['unit']})" if spec.get("unit") else ""
            records.append([block, spec["name"] + unit, limit(spec)] + cells)

    text = NOTES.read_text()
    if START not in text or END not in text:
        print(f"{NOTES}: no crossings markers", file=sys.stderr)
        return 1
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    NOTES.write_text(f"{head}{START}\n\n{table(records, names)}\n\n{END}{tail}")
    print(table(records, names))
    print(f"crossings: {failures} figures missed or not measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())
