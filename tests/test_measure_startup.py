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


def waveform(p_tau, p_start, n_tau, n_start, stop=20e-6, p_off=0.0, n_off=0.0):
    # vcm ramps with the supply, outp comes from above and outn from below,
    # each toward its own settled value p_off or n_off off vcm
    time = np.arange(0, stop, 5e-9)
    since = np.clip(time - T0, 0, None)
    vcm = 0.6 * np.clip(since / 2e-6, 0, 1)
    live = time >= T0
    outp = vcm + live * (p_off + p_start * np.exp(-since / p_tau))
    outn = vcm + live * (n_off - n_start * np.exp(-since / n_tau))
    return time, outp, outn, vcm


def entry(tau, start, band=0.010, stop=20e-6):
    # the last sample still holds a trace of the exponential, and the band
    # is taken about that sample
    rest = start * math.exp(-(stop - 5e-9 - T0) / tau)
    return -tau * math.log((band + rest) / start) * 1e6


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
    expected = max(entry(p_tau, 0.3), entry(n_tau, 0.5))
    result = figures(capsys, "--file", path, "--t0", T0)
    assert result["start_us"] == pytest.approx(expected, abs=0.002)
    assert result["settled_cm_mv"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("p_off, n_off", [(0.020, -0.005), (-0.020, 0.005)])
def test_band_about_settled_value(capsys, tmp_path, p_off, n_off):
    # outp settles 20 mV off vcm, outside a band about vcm, yet settles
    path = write(tmp_path / "s.dat", *waveform(2e-6, 0.3, 1e-6, 0.5,
                                               p_off=p_off, n_off=n_off))
    result = figures(capsys, "--file", path, "--t0", T0)
    assert result["start_us"] == pytest.approx(entry(2e-6, 0.3), abs=0.002)
    assert result["settled_cm_mv"] == pytest.approx((p_off + n_off) / 2 * 1e3, abs=0.05)


def test_band_option(capsys, tmp_path):
    path = write(tmp_path / "s.dat", *waveform(2e-6, 0.3, 1e-6, 0.5))
    result = figures(capsys, "--file", path, "--t0", T0, "--band", 0.005)
    assert result["start_us"] == pytest.approx(entry(2e-6, 0.3, 0.005), abs=0.002)


def test_prefix(capsys, tmp_path):
    path = write(tmp_path / "s.dat", *waveform(2e-6, 0.3, 1e-6, 0.5))
    assert list(figures(capsys, "--file", path, "--t0", T0, "--prefix",
                        "ss_cold_")) == ["ss_cold_start_us", "ss_cold_settled_cm_mv"]


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def test_output_stuck_fails(capsys, tmp_path):
    time, outp, outn, vcm = waveform(2e-6, 0.3, 1e-6, 0.5)
    outn = np.where(time > 10e-6, 0.0, outn)
    path = write(tmp_path / "s.dat", time, outp, outn, vcm)
    assert "outn settles" in failure(capsys, "--file", path, "--t0", T0)


def test_output_far_from_vcm_fails(capsys, tmp_path):
    path = write(tmp_path / "s.dat", *waveform(2e-6, 0.3, 1e-6, 0.5, p_off=0.15))
    assert "outp settles" in failure(capsys, "--file", path, "--t0", T0)


def test_record_too_short_fails(capsys, tmp_path):
    path = write(tmp_path / "s.dat", *waveform(2e-6, 0.3, 1e-6, 0.5, stop=5e-6))
    assert "outp still moves" in failure(capsys, "--file", path, "--t0", T0)


def test_late_disturbance_fails(capsys, tmp_path):
    # a 5 mV step in the last tenth of the record is not a settled end
    time, outp, outn, vcm = waveform(2e-6, 0.3, 1e-6, 0.5)
    outn = outn + 0.005 * (time > 19e-6)
    path = write(tmp_path / "s.dat", time, outp, outn, vcm)
    assert "outn still moves" in failure(capsys, "--file", path, "--t0", T0)


def test_no_start_up_in_record_fails(capsys, tmp_path):
    time = np.arange(0, 20e-6, 5e-9)
    level = np.full_like(time, 0.6)
    path = write(tmp_path / "s.dat", time, level, level, level)
    assert "never leaves" in failure(capsys, "--file", path, "--t0", T0)


def test_t0_outside_record_fails(capsys, tmp_path):
    path = write(tmp_path / "s.dat", *waveform(2e-6, 0.3, 1e-6, 0.5))
    assert "not inside" in failure(capsys, "--file", path, "--t0", 30e-6)


def test_bad_tail_fails(capsys, tmp_path):
    path = write(tmp_path / "s.dat", *waveform(2e-6, 0.3, 1e-6, 0.5))
    assert "tail" in failure(capsys, "--file", path, "--t0", T0, "--tail", 1.5)


def test_missing_file_fails(capsys, tmp_path):
    assert "no such file" in failure(capsys, "--file", tmp_path / "absent.dat",
                                     "--t0", T0)


def test_garbled_file_fails(capsys, tmp_path):
    path = tmp_path / "g.dat"
    path.write_text("time outp outn vcm\n0 0 0 0\n1e-9 0 0\n")
    assert "columns" in failure(capsys, "--file", path, "--t0", 0)
