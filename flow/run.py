#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run.py  ORFS flow and routed timing of the PGA controller
# ----------------------------------------------------------------------
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "pga_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
ROUTE_METRIC = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------
# Report reading
# ----------------------------------------------------------------------

SLACK_ROW = re.compile(r"^(\S+)\s+(\S+)$")


def route_violations(text):
    """Violations left after detailed routing, from the step's metrics."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"route metrics hold no {ROUTE_METRIC}")
    value = metrics[ROUTE_METRIC]
    if type(value) is not int or value < 0:
        raise FlowError(f"route metrics give {ROUTE_METRIC} = {value!r}")
    return value


def worst_slacks(text, corner):
    """Worst setup and hold slack in ns, from one corner's timing report.

    The report holds a 'check setup' and a 'check hold' section, each
    with OpenSTA's slack_only table of the worst slack of every path
    group (recovery and removal form the group asynchronous). The worst
    over the groups is taken.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != f"corner {corner}":
        raise FlowError(f"timing report is not for corner {corner}")

    groups = {}
    check = None
    for line in lines[1:]:
        if line.startswith("check "):
            check = line.split(None, 1)[1]
            if check in groups:
                raise FlowError(f"timing report repeats check {check}")
            groups[check] = []
        elif check is None:
            raise FlowError(f"timing report starts with '{line}'")
        elif line.startswith("Group") or set(line) == {"-"}:
            continue
        elif line == "No paths found.":
            raise FlowError(f"no {check} path is timed at {corner}")
        else:
            match = SLACK_ROW.match(line)
            if not match:
                raise FlowError(f"{check} report at {corner} has '{line}'")
            group, text_value = match.groups()
            try:
                slack = float(text_value)
            except ValueError:
                raise FlowError(f"{check} slack of {group} at {corner} is "
                                f"'{text_value}'") from None
            if not math.isfinite(slack) or abs(slack) >= 1e6:
                raise FlowError(f"{check} slack of {group} at {corner} is "
                                f"unconstrained ({text_value})")
            groups[check].append(slack)

    worst = {}
    for check in ("setup", "hold"):
        if not groups.get(check):
            raise FlowError(f"timing report has no {check} slack at {corner}")
        worst[check] = min(groups[check])
    return worst


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


# ----------------------------------------------------------------------
# Flow steps
# ----------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not on PATH")
    return path


def run(command, log, work, env):
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=work, env=env, stdout=stream,
                                    stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL)
    except OSError as error:
        raise FlowError(f"cannot run {command[0]}: {error.strerror}") from None
    if result.returncode != 0:
        tail = read(log).splitlines()[-15:]
        raise FlowError(f"{pathlib.Path(command[0]).name} failed "
                        f"({result.returncode}), see {log}:\n"
                        + "\n".join(tail))


def orfs(flow_home, work, *targets):
    return ["make", "--no-print-directory",
            f"--file={flow_home / 'Makefile'}",
            f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
            f"OPENROAD_EXE={tool('openroad')}", f"YOSYS_EXE={tool('yosys')}",
            *targets]


def corner_libs(flow_home, work, env):
    """Liberty files of each corner, as the platform defines them."""
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    command = orfs(flow_home, work, *(f"print-{name}" for name in names))
    result = subprocess.run(command, cwd=work, env=env, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    libs = {}
    for corner, name in zip(CORNERS, names):
        found = re.search(rf"^{name}: (.+)$", result.stdout, re.MULTILINE)
        files = found.group(1).split() if found else []
        if result.returncode != 0 or not files:
            raise FlowError(f"the platform gives no {name}")
        for path in files:
            if not pathlib.Path(path).is_file():
                raise FlowError(f"{name} names a missing {path}")
        libs[corner] = " ".join(files)
    return libs


def flow(work, scratch):
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {flow_home}")

    # Yosys's abc hangs with a long TMPDIR or a dumb terminal, so the tools
    # get a short temporary folder of their own, which also takes the state
    # and caches they would leave in the home folder. The settings of a
    # calling make must not reach the flow's own make.
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env.update(FLOW_HOME=str(flow_home), WORK_HOME=str(work), TERM="xterm",
               TMPDIR=scratch, XDG_RUNTIME_DIR=scratch,
               XDG_STATE_HOME=scratch, XDG_CACHE_HOME=scratch)

    # Place and route
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stage / PLATFORM / DESIGN, ignore_errors=True)
    run(orfs(flow_home, work, "finish"), work / "flow.log", work, env)

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    figures = {"route_violations": route_violations(read(logs / "5_2_route.json"))}

    # Timing, one corner at a time
    libs = corner_libs(flow_home, work, env)
    timing = work / "timing"
    timing.mkdir(exist_ok=True)
    for corner in CORNERS:
        report = timing / f"{corner}.rpt"
        report.unlink(missing_ok=True)
        corner_env = dict(env, TIMING_CORNER=corner, TIMING_LIBS=libs[corner],
                          TIMING_ODB=str(results / "6_final.odb"),
                          TIMING_SPEF=str(results / "6_final.spef"),
                          TIMING_SDC=str(FLOW / "pga_ctrl.sdc"),
                          TIMING_REPORT=str(report))
        for name in ("TIMING_ODB", "TIMING_SPEF"):
            if not pathlib.Path(corner_env[name]).is_file():
                raise FlowError(f"the flow left no {corner_env[name]}")
        run([tool("openroad"), "-exit", "-no_init", "-no_splash",
             "-threads", "2", str(FLOW / "timing.tcl")],
            timing / f"{corner}.log", work, corner_env)
        worst = worst_slacks(read(report), corner)
        figures[f"setup_slack_{corner}_ns"] = worst["setup"]
        figures[f"hold_slack_{corner}_ns"] = worst["hold"]
    return figures


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        with tempfile.TemporaryDirectory(prefix="pga_flow_", dir="/tmp") as scratch:
            figures = flow(work, scratch)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
