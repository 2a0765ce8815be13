# ----------------------------------------------------------------------
# test_measure_ringing.py  Tests of the ringing measurement
# ----------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import data, ringing  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 100e-9


def waveform(amplitude=0.0123, sign=1):
    time = np.arange(0, 2e-6, 0.25e-9)
    v = 0.6 + sign * amplitude * np.sin(2 * np.pi * time / PERIOD)
    v[time < 0.5e-6] += 0.3
    return time, v


def write(path, time, v):
    lines = ["time v(outp)-v(outn)"] + [f"{a:.12e} {b:.12e}" for a, b in zip(time, v)]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def figures(capsys, *args):
    code = data.run(ringing.main, [str(arg) for arg in args])
    output = capsys.readouterr()
    assert code == 0, output.err
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.out.splitlines())}


def failure(capsys, *args):
    code = data.run(ringing.main, [str(arg) for arg in args])
    output = capsys.readouterr()
    assert code != 0
    assert output.out == ""
    return output.err


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_whole_periods(capsys, tmp_path, sign):
    path = write(tmp_path / "r.dat", *waveform(sign=sign))
    result = figures(capsys, "--file", path, "--from", 1e-6, "--to", 1.5e-6)
    assert result["ring_mv"] == pytest.approx(24.6, abs=0.01)


def test_quarter_period_uses_window_edges(capsys, tmp_path):
    # from zero crossing to crest, neither edge on a sample
    path = write(tmp_path / "r.dat", *waveform())
    result = figures(capsys, "--file", path, "--from", 1.0001e-6,
                     "--to", 1.0251e-6, "--prefix", "idle_")
    expected = 12.3 * (np.sin(2 * np.pi * 0.1e-9 / PERIOD) - 1) * -1
    assert result["idle_ring_mv"] == pytest.approx(expected, abs=0.02)


def test_step_outside_window_is_ignored(capsys, tmp_path):
    path = write(tmp_path / "r.dat", *waveform(amplitude=0.001))
    assert figures(capsys, "--file", path, "--from", 0.6e-6,
                   "--to", 1.9e-6)["ring_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures(capsys, "--file", path, "--from", 0.4e-6,
                   "--to", 1.9e-6)["ring_mv"] == pytest.approx(302.0, abs=0.1)


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

@pytest.mark.parametrize("start, stop", [(1.5e-6, 1e-6), (1e-6, 1e-6),
                                         (1e-6, 3e-6), (-1e-9, 1e-6)])
def test_bad_window_fails(capsys, tmp_path, start, stop):
    path = write(tmp_path / "r.dat", *waveform())
    assert "window" in failure(capsys, "--file", path, f"--from={start}",
                               f"--to={stop}")


def test_missing_file_fails(capsys, tmp_path):
    assert "no such file" in failure(capsys, "--file", tmp_path / "absent.dat",
                                     "--from", 0, "--to", 1e-6)


def test_garbled_file_fails(capsys, tmp_path):
    path = tmp_path / "g.dat"
    path.write_text("time v\n0 0.6\n1e-9 0.61\n2e-9 --\n")
    assert "not numeric" in failure(capsys, "--file", path, "--from", 0, "--to", 1e-9)


# ----------------------------------------------------------------------
# Window from a logic edge
# ----------------------------------------------------------------------

def write_gated(path, time, v, rise):
    gate = np.interp(time, [rise - 0.5e-9, rise + 0.5e-9], [0, 1.2])
    lines = ["time v(outp)-v(outn) v(done)"] + [
        f"{a:.12e} {b:.12e} {c:.12e}" for a, b, c in zip(time, v, gate)]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


@pytest.mark.parametrize("rise, expected", [(0.3e-6, 302.0), (0.7e-6, 2.0)])
def test_window_follows_the_edge(capsys, tmp_path, rise, expected):
    # the 0.3 V step ends at 0.5 us: a window from the edge on sees it only
    # when the edge comes first
    path = write_gated(tmp_path / "d.dat", *waveform(amplitude=0.001), rise)
    result = figures(capsys, "--file", path, "--from", 0, "--to", 1.2e-6,
                     "--edge-vdd", 1.2, "--prefix", "done_")
    assert result["done_ring_mv"] == pytest.approx(expected, abs=0.1)


def test_window_past_the_record_after_the_edge_fails(capsys, tmp_path):
    path = write_gated(tmp_path / "d.dat", *waveform(), 1.5e-6)
    assert "window" in failure(capsys, "--file", path, "--from", 0,
                               "--to", 1e-6, "--edge-vdd", 1.2)


def test_gate_that_never_rises_fails(capsys, tmp_path):
    path = write_gated(tmp_path / "d.dat", *waveform(), 5e-6)
    assert "never rises" in failure(capsys, "--file", path, "--from", 0,
                                    "--to", 1e-7, "--edge-vdd", 1.2)


def test_gated_window_needs_three_columns(capsys, tmp_path):
    path = write(tmp_path / "r.dat", *waveform())
    assert "columns" in failure(capsys, "--file", path, "--from", 0,
                                "--to", 1e-7, "--edge-vdd", 1.2)
