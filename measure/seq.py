# ----------------------------------------------------------------------
# seq.py  Sequencer bench and reset test of the controller
# ----------------------------------------------------------------------
import argparse
import os
import pathlib
import re
import sys

from measure import data

SOURCES = ("rtl/pga_ctrl.sv", "model/pga_model.sv")
INCLUDE = "model/tt"
BENCH_FOLDER = "tb"
DEFAULT_DIR = "build/seq"

# top module and the name of its failure count
MAIN = ("pga_ctrl_tb", "failures")
RESET = ("pga_ctrl_reset_tb", "unknown_after_reset")


# ----------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------

def summary(text, count, source):
    """Failure count and number of checks from a bench's log.

    Each of the two summary lines must appear exactly once as
    `name = integer`, and the count must equal the number of FAIL lines.
    """
    names = (count, "checks")
    heads = re.compile(rf"^\s*({'|'.join(map(re.escape, names))})\b")
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        head = heads.match(line)
        if not head:
            continue
        name = head.group(1)
        match = re.fullmatch(rf"{re.escape(name)} = (\d+)", line.strip())
        if not match:
            raise data.MeasureError(f"{source}: line {number} is not a "
                                    f"summary line: {line.strip()}")
        if name in found:
            raise data.MeasureError(f"{source}: line {number} repeats {name}")
        found[name] = int(match.group(1))

    for name in names:
        if name not in found:
            raise data.MeasureError(f"{source}: no {name} line")
    failed = sum(1 for line in text.splitlines() if line.startswith("FAIL"))
    if failed != found[count]:
        raise data.MeasureError(f"{source}: {failed} FAIL lines against "
                                f"{count} = {found[count]}")
    if found["checks"] == 0:
        raise data.MeasureError(f"{source}: no checks were made")
    return found[count], found["checks"]


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def bench(folder, top, count, iverilog, vvp):
    """Compile and run one bench, and read its summary."""
    sources = [pathlib.Path(path) for path in
               SOURCES + (f"{BENCH_FOLDER}/{top}.sv",)]
    for path in sources + [pathlib.Path(INCLUDE)]:
        if not path.exists():
            raise data.MeasureError(f"{path}: not found; run from the "
                                    "project root")
    program = folder / f"{top}.vvp"
    log_path = folder / f"{top}.log"
    for stale in (program, log_path):
        stale.unlink(missing_ok=True)

    data.run_logged([iverilog, "-g2012", "-Wall", "-I",
                     str(pathlib.Path(INCLUDE).resolve()), "-s", top, "-o",
                     str(program)] + [str(path.resolve()) for path in sources],
                    folder, folder / f"{top}_build.log")
    if not program.is_file():
        raise data.MeasureError(f"{iverilog} wrote no {program}")
    data.run_logged([vvp, "-n", str(program)], folder, log_path)
    return summary(data.read_text(str(log_path)), count, str(log_path))


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def parser():
    result = argparse.ArgumentParser(
        prog="python3 -m measure.seq",
        description="Self-checking sequencer bench with the model, and the "
        "reset test of the controller, in Icarus.")
    result.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR") or DEFAULT_DIR,
                        help=f"run folder ($SIGNOFF_DIR, else {DEFAULT_DIR})")
    result.add_argument("--iverilog", default="iverilog")
    result.add_argument("--vvp", default="vvp")
    result.add_argument("--prefix", default="",
                        help="text put before every printed name")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    folder = pathlib.Path(args.dir).resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise data.MeasureError(f"{folder}: cannot be made ({error})") from None

    failures, checks = bench(folder, *MAIN, args.iverilog, args.vvp)
    unknown, _ = bench(folder, *RESET, args.iverilog, args.vvp)

    data.report([("failures", failures),
                 ("unknown_after_reset", unknown),
                 ("checks", checks)], args.prefix)


if __name__ == "__main__":
    sys.exit(data.run(main))
