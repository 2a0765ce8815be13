# ----------------------------------------------------------------------
# test_measure_data.py  Tests of the shared wrdata reader
# ----------------------------------------------------------------------
import argparse
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import data  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write(path, text):
    path.write_text(text)
    return str(path)


# ----------------------------------------------------------------------
# Real ngspice files
# ----------------------------------------------------------------------

def test_reads_transient_sample():
    table = data.read_table(str(CASES / "measure_tran_step.dat"), 2)
    assert table.shape == (421, 2)
    assert table[0, 0] == 0 and table[-1, 0] == pytest.approx(200e-9)
    assert table[-1, 1] == pytest.approx(1.0, abs=1e-3)


def test_reads_complex_ac_sample():
    table = data.read_table(str(CASES / "measure_ac_loop.dat"), 3)
    assert table.shape == (91, 3)
    assert table[0, 1] == pytest.approx(1000, rel=1e-5)
    assert table[0, 2] == pytest.approx(-1.0, rel=1e-3)


def test_header_names_may_hold_spaces(tmp_path):
    path = write(tmp_path / "a.dat",
                 " time            v(out) - v(in)  v(in)          \n"
                 " 0.00000000e+00  1.00000000e+00  2.00000000e+00 \n"
                 " 1.00000000e-09  3.00000000e+00  4.00000000e+00 \n")
    assert data.read_table(path, 3).tolist() == [[0, 1, 2], [1e-9, 3, 4]]


# ----------------------------------------------------------------------
# Bad files
# ----------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" \n\n", "empty"),
    ("time v\n", "fewer than two"),
    ("0 1\n1 2\n2 3\n", "no header"),
    ("time v\n0 1\n1 2 3\n", "3 columns"),
    ("time v\n0 1\n1\n", "1 columns"),
    ("time v\n0 1\n1 x\n", "not numeric"),
    ("time v\n0 1\n1 nan\n", "NaN"),
    ("time v\n0 1\n1 -inf\n", "NaN"),
    ("time v\n0 1\n2 2\n1 3\n", "decreases"),
    ("time v\n0 1\n\x00\x01\x02 7\n", "not numeric"),
])
def test_bad_tables_fail(tmp_path, text, message):
    path = write(tmp_path / "bad.dat", text)
    with pytest.raises(data.MeasureError, match=message):
        data.read_table(path, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(data.MeasureError, match="no such file"):
        data.read_table(str(tmp_path / "absent.dat"), 2)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.dat"
    path.write_bytes(b"\xff\xfe\x00\x81" * 20)
    with pytest.raises(data.MeasureError, match="cannot be read"):
        data.read_table(str(path), 2)


def test_scale_order_is_optional(tmp_path):
    path = write(tmp_path / "table.dat", "code v\n2 1\n0 2\n")
    assert data.read_table(path, 2, increasing=False)[:, 0].tolist() == [2, 0]


# ----------------------------------------------------------------------
# Paths and printing
# ----------------------------------------------------------------------

def test_relative_path_uses_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert data.resolve("x.dat") == os.path.join(str(tmp_path), "x.dat")
    assert data.resolve("/abs/x.dat") == "/abs/x.dat"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert data.resolve("x.dat") == "x.dat"


def test_report_format(capsys):
    data.report([("settle_ns", 512.345678), ("gm_db", -3.0)], "dm_")
    assert capsys.readouterr().out == "dm_settle_ns = 512.346\ndm_gm_db = -3\n"


def test_report_refuses_nan_and_prints_nothing(capsys):
    with pytest.raises(data.MeasureError):
        data.report([("a", 1.0), ("b", float("nan"))])
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("text, value", [
    ("700e-9", 700e-9), ("700n", 700e-9), ("-20N", -20e-9), ("1.5meg", 1.5e6),
    ("2m", 2e-3), (".5u", 0.5e-6), ("10", 10.0), ("3k", 3e3), ("1e3p", 1e-9),
])
def test_number_arguments(text, value):
    assert data.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["nan", "inf", "1x", "n", "", "1e", "1 n"])
def test_bad_number_arguments(text):
    with pytest.raises(argparse.ArgumentTypeError):
        data.number(text)


# ----------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------

def test_window_mean_of_ramp():
    time = np.array([0.0, 0.3, 1.0, 2.0])
    assert data.window_mean(time, 5 * time, 0.5, 1.5) == pytest.approx(5.0)
    with pytest.raises(data.MeasureError):
        data.window_mean(time, time, -1.0, 1.0)


def test_band_entries():
    time = np.arange(6.0)
    deviation = np.array([-4.0, -2.0, 0.5, 3.0, 0.0, 0.2])
    assert data.first_entry(time, deviation, 1.0) == pytest.approx(1 + 1 / 2.5)
    assert data.last_entry(time, deviation, 1.0) == pytest.approx(3 + 2 / 3)
    with pytest.raises(data.MeasureError, match="at the end"):
        data.last_entry(time, np.append(deviation[:-1], 2.0), 1.0)
    with pytest.raises(data.MeasureError, match="never leaves"):
        data.last_entry(time, np.zeros(6), 1.0)
    with pytest.raises(data.MeasureError, match="at the start"):
        data.first_entry(time, deviation[2:], 1.0)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def command(*args, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_figures_only():
    result = command("measure.settle", "--file", "measure_tran_step.dat",
                     "--t-step", "20e-9", folder=CASES)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["settle_ns", "slew_ns", "linear_ns"]


def test_command_fails_on_missing_file(tmp_path):
    result = command("measure.loopgain", "--file", "absent.dat", folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "measure.loopgain: error:" in result.stderr
    assert "absent.dat: no such file" in result.stderr


def test_threshold_crossings_interpolate_both_edges():
    # a 0 to 1.2 V pulse with 10 ns edges, crossing 0.6 V at 105 and 305 ns
    time = np.arange(0, 400e-9, 10e-9)
    value = np.interp(time, [100e-9, 110e-9, 300e-9, 310e-9], [0, 1.2, 1.2, 0])
    both = data.threshold_crossings(time, value, 0.6)
    assert both == pytest.approx([105e-9, 305e-9], abs=1e-12)
    rising = data.threshold_crossings(time, value, 0.6, rising_only=True)
    assert rising == pytest.approx([105e-9], abs=1e-12)
    falling_first = data.threshold_crossings(time, 1.2 - value, 0.6, rising_only=True)
    assert falling_first == pytest.approx([305e-9], abs=1e-12)
