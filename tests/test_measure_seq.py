# ----------------------------------------------------------------------
# test_measure_seq.py  Tests of the sequencer bench summary
# ----------------------------------------------------------------------
import pathlib
import stat
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import data, seq  # noqa: E402

CASES = ROOT / "tests" / "cases"
MAIN_LOG = (CASES / "seq_main.log").read_text()
RESET_LOG = "unknown_after_reset = 0\nchecks = 5592\n"


def read_main(text):
    return seq.summary(text, "failures", "main.log")


def tool(folder, name, body):
    path = folder / name
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


# ----------------------------------------------------------------------
# Summary lines
# ----------------------------------------------------------------------

def test_known_answer():
    assert read_main(MAIN_LOG) == (3, 13302)
    assert seq.summary(RESET_LOG, "unknown_after_reset", "reset.log") == (0, 5592)


def test_missing_line_fails():
    text = MAIN_LOG.replace("failures = 3\n", "")
    with pytest.raises(data.MeasureError, match="no failures line"):
        read_main(text)
    with pytest.raises(data.MeasureError, match="no unknown_after_reset line"):
        seq.summary("checks = 5592\n", "unknown_after_reset", "reset.log")


def test_duplicated_line_fails():
    with pytest.raises(data.MeasureError, match="repeats checks"):
        read_main(MAIN_LOG + "checks = 13302\n")


@pytest.mark.parametrize("line", ["failures = 3x", "failures=3", "failures = -3",
                                  "failures =", "failures = 3 of 13302"])
def test_garbled_line_fails(line):
    text = MAIN_LOG.replace("failures = 3", line)
    with pytest.raises(data.MeasureError, match="not a summary line"):
        read_main(text)


def test_fail_lines_with_no_failures_fail():
    text = MAIN_LOG.replace("failures = 3", "failures = 0")
    with pytest.raises(data.MeasureError, match="3 FAIL lines against failures = 0"):
        read_main(text)


def test_count_above_fail_lines_fails():
    with pytest.raises(data.MeasureError, match="0 FAIL lines"):
        seq.summary("unknown_after_reset = 2\nchecks = 5592\n",
                    "unknown_after_reset", "reset.log")


def test_zero_checks_fail():
    with pytest.raises(data.MeasureError, match="no checks"):
        seq.summary("unknown_after_reset = 0\nchecks = 0\n",
                    "unknown_after_reset", "reset.log")


# ----------------------------------------------------------------------
# Command, with stand-ins for the simulator
# ----------------------------------------------------------------------
# The stand-in compiler writes an empty program, and the stand-in vvp
# prints the summary of the bench named in its argument.

COMPILER = 'for word; do [ "$last" = -o ] && : > "$word"; last=$word; done\n'
RUNNER = ('case "$2" in *reset*) printf "unknown_after_reset = 0\\nchecks = 12\\n";;\n'
          '*) printf "failures = 0\\nchecks = 345\\n";; esac\n')


def command(capsys, *args):
    code = data.run(seq.main, [str(arg) for arg in args])
    return code, capsys.readouterr()


def test_figures_printed(capsys, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    code, output = command(capsys, "--dir", tmp_path / "run",
                           "--iverilog", tool(tmp_path, "iverilog", COMPILER),
                           "--vvp", tool(tmp_path, "vvp", RUNNER))
    assert code == 0, output.err
    assert output.out == "failures = 0\nunknown_after_reset = 0\nchecks = 345\n"


@pytest.mark.parametrize("compiler, runner, message", [
    ("exit 1\n", RUNNER, "exited with status 1"),
    ("exit 0\n", RUNNER, "wrote no"),
    (COMPILER, "exit 2\n", "exited with status 2"),
    (COMPILER, "echo checks = 345\n", "no failures line"),
])
def test_run_that_cannot_check_fails(capsys, tmp_path, monkeypatch, compiler,
                                     runner, message):
    monkeypatch.chdir(ROOT)
    code, output = command(capsys, "--dir", tmp_path / "run",
                           "--iverilog", tool(tmp_path, "iverilog", compiler),
                           "--vvp", tool(tmp_path, "vvp", runner))
    assert code == 1
    assert output.out == ""
    assert message in output.err


def test_outside_the_project_root_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code, output = command(capsys, "--dir", tmp_path / "run")
    assert code == 1
    assert output.out == ""
    assert "project root" in output.err
