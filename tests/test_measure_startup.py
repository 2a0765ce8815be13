# ----------------------------------------------------------------------
# test_measure_startup.py  Tests of the start-up time
# ----------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import data, startup  # noqa: E402

CASES = ROOT / "tests" / "cases"
T0 = 1e-6


def waveform(p_tau, p_start, n_tau, n_start, stop=20e-6):
    # vcm ramps with the supply, outp comes from above and outn from below
    time = np.arange(0, stop, 5e-9)
    since = np.clip(time - T0, 0, None)
    vcm = 0.6 * np.clip(since / 2e-6, 0, 1)
    outp = vcm + p_start * np.exp(-since / p_tau) * (time >= T0)
    outn = vcm - n_start * np.exp(-since / n_tau) * (time >= T0)
    return time, outp, outn, vcm


def write(path, *columns):
    lines = ["time v(outp) v(outn) v(vcm)"] + [
        " ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def figures(capsys, *args):
    code = data.run(startup.main, [str(arg) for arg in args])
    output = capsys.readouterr()
    assert code == 0, output.err
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.out.splitlines())}


def failure(capsys, *args):
    code = data.run(startup.main, [str(arg) for arg in args])
    output = capsys.readouterr()
    assert code != 0
    assert output.out == ""
    return output.err


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

@pytest.mark.parametrize("p_tau, n_tau", [(2e-6, 1e-6), (1e-6, 2e-6)])
def test_slower_output_sets_start(capsys, tmp_path, p_tau, n_tau):
    path = write(tmp_path / "s.dat", *waveform(p_tau, 0.3, n_tau, 0.5))
    expected = max(p_tau * math.log(0.3 / 0.010), n_tau * math.log(0.5 / 0.010))
    result = figures(capsys, "--file", path, "--t0", T0)
    assert result["start_us"] == pytest.approx(expected * 1e6, abs=0.002)


def test_band_option(capsys, tmp_path):
    path = write(tmp_path / "s.dat", *waveform(2e-6, 0.3, 1e-6, 0.5))
    result = figures(capsys, "--file", path, "--t0", T0, "--band", 0.005)
    assert result["start_us"] == pytest.approx(2 * math.log(0.3 / 0.005), abs=0.002)


def test_prefix(capsys, tmp_path):
    path = write(tmp_path / "s.dat", *waveform(2e-6, 0.3, 1e-6, 0.5))
    assert list(figures(capsys, "--file", path, "--t0", T0,
                        "--prefix", "ss_cold_")) == ["ss_cold_start_us"]


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def test_output_stuck_fails(capsys, tmp_path):
    time, outp, outn, vcm = waveform(2e-6, 0.3, 1e-6, 0.5)
    outn = np.where(time > 10e-6, 0.0, outn)
    path = write(tmp_path / "s.dat", time, outp, outn, vcm)
    assert "outn still outside" in failure(capsys, "--file", path, "--t0", T0)


def test_record_too_short_fails(capsys, tmp_path):
    path = write(tmp_path / "s.dat", *waveform(2e-6, 0.3, 1e-6, 0.5, stop=5e-6))
    assert "outp still outside" in failure(capsys, "--file", path, "--t0", T0)


def test_no_start_up_in_record_fails(capsys, tmp_path):
    path = write(tmp_path / "s.dat", *waveform(2e-6, 0.0, 1e-6, 0.0))
    assert "never leaves" in failure(capsys, "--file", path, "--t0", T0)


def test_t0_outside_record_fails(capsys, tmp_path):
    path = write(tmp_path / "s.dat", *waveform(2e-6, 0.3, 1e-6, 0.5))
    assert "not inside" in failure(capsys, "--file", path, "--t0", 30e-6)


def test_missing_file_fails(capsys, tmp_path):
    assert "no such file" in failure(capsys, "--file", tmp_path / "absent.dat",
                                     "--t0", T0)


def test_garbled_file_fails(capsys, tmp_path):
    path = tmp_path / "g.dat"
    path.write_text("time outp outn vcm\n0 0 0 0\n1e-9 0 0\n")
    assert "columns" in failure(capsys, "--file", path, "--t0", 0)
