# ----------------------------------------------------------------------
# test_measure_settle.py  Tests of the settling measurement
# ----------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import data, settle  # noqa: E402

CASES = ROOT / "tests" / "cases"
TAU = 100e-9
T_STEP = 100e-9


def write(path, *columns):
    lines = ["time v"] + [" ".join(f"{value:.12e}" for value in row)
                          for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def figures(capsys, *args):
    code = data.run(settle.main, [str(arg) for arg in args])
    output = capsys.readouterr()
    assert code == 0, output.err
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.out.splitlines())}


def failure(capsys, *args):
    code = data.run(settle.main, [str(arg) for arg in args])
    output = capsys.readouterr()
    assert code != 0
    assert output.out == ""
    return output.err


def slewed_step(initial, step, stop=3e-6):
    # 80% of the step as a 200 ns ramp, the rest as one exponential
    time = np.arange(0, stop, 0.2e-9)
    since = time - T_STEP
    ramp = 0.8 * np.clip(since / 200e-9, 0, 1)
    tail = np.where(since > 200e-9, 0.2 * (1 - np.exp(-(since - 200e-9) / TAU)), 0)
    return time, initial + step * (ramp + tail)


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_ngspice_rc_step(capsys):
    # tau = 1k x 10p, edge at 20 ns
    result = figures(capsys, "--file", CASES / "measure_tran_step.dat",
                     "--t-step", 20e-9)
    assert result["settle_ns"] == pytest.approx(10 * math.log(1000), abs=0.1)
    assert result["slew_ns"] == pytest.approx(10 * math.log(10), abs=0.05)
    assert result["linear_ns"] == pytest.approx(10 * math.log(100), abs=0.1)


@pytest.mark.parametrize("initial, step", [(0.0, 1.0), (0.3, -1.0), (0.6, 0.25)])
def test_slew_then_exponential(capsys, tmp_path, initial, step):
    time, v = slewed_step(initial, step)
    result = figures(capsys, "--file", write(tmp_path / "s.dat", time, v),
                     "--t-step", T_STEP)
    settle_ns = 200 + 1e9 * TAU * math.log(200)
    slew_ns = 200 + 1e9 * TAU * math.log(2)
    assert result["settle_ns"] == pytest.approx(settle_ns, abs=0.5)
    assert result["slew_ns"] == pytest.approx(slew_ns, abs=0.5)
    assert result["linear_ns"] == pytest.approx(settle_ns - slew_ns, abs=1)


def test_overshoot_leaves_slew_band(capsys, tmp_path):
    # up to 1.2 at 120 ns and back to 1.0 at 220 ns after the step, so the
    # output enters the 10% band at 90 ns and again at 170 ns
    time = np.arange(0, 2e-6, 0.2e-9)
    v = np.interp(time, T_STEP + np.array([0, 120e-9, 220e-9]), [0, 1.2, 1.0])
    result = figures(capsys, "--file", write(tmp_path / "s.dat", time, v),
                     "--t-step", T_STEP)
    assert result["slew_ns"] == pytest.approx(90, abs=0.01)
    assert result["settle_ns"] == pytest.approx(220 - 100 * 0.001 / 0.2, abs=0.01)


def test_tolerance_option(capsys, tmp_path):
    time, v = slewed_step(0.0, 1.0)
    result = figures(capsys, "--file", write(tmp_path / "s.dat", time, v),
                     "--t-step", T_STEP, "--tol", 0.01)
    assert result["settle_ns"] == pytest.approx(200 + 1e9 * TAU * math.log(20),
                                                abs=0.5)


def test_late_excursion_sets_settling(capsys, tmp_path):
    # triangle of 4 bands peaking at 2020 ns, back inside at 2035 ns
    time, v = slewed_step(0.0, 1.0)
    v = v + np.interp(time, [2000e-9, 2020e-9, 2040e-9], [0, 0.004, 0],
                      left=0, right=0)
    result = figures(capsys, "--file", write(tmp_path / "s.dat", time, v),
                     "--t-step", T_STEP)
    assert result["settle_ns"] == pytest.approx(2035 - 100, abs=0.1)
    assert result["slew_ns"] == pytest.approx(200 + 1e9 * TAU * math.log(2), abs=0.5)


def test_prefix(capsys, tmp_path):
    time, v = slewed_step(0.0, 1.0)
    result = figures(capsys, "--file", write(tmp_path / "s.dat", time, v),
                     "--t-step", T_STEP, "--prefix", "ff_hot_")
    assert sorted(result) == ["ff_hot_linear_ns", "ff_hot_settle_ns",
                              "ff_hot_slew_ns"]


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def test_unsettled_tail_fails(capsys, tmp_path):
    time, v = slewed_step(0.0, 1.0)
    v = v + 0.01 * np.sin(2 * np.pi * time / 30e-9) * (time > 2.8e-6)
    error = failure(capsys, "--file", write(tmp_path / "s.dat", time, v),
                    "--t-step", T_STEP)
    assert "not settled" in error


def test_slow_signal_fails(capsys, tmp_path):
    time, v = slewed_step(0.0, 1.0, stop=0.6e-6)
    error = failure(capsys, "--file", write(tmp_path / "s.dat", time, v),
                    "--t-step", T_STEP)
    assert "not settled" in error


def test_flat_signal_fails(capsys, tmp_path):
    time = np.arange(0, 1e-6, 1e-9)
    error = failure(capsys, "--file", write(tmp_path / "s.dat", time, 0 * time),
                    "--t-step", T_STEP)
    assert "no step" in error


def test_step_too_early_fails(capsys, tmp_path):
    time, v = slewed_step(0.0, 1.0)
    error = failure(capsys, "--file", write(tmp_path / "s.dat", time, v),
                    "--t-step", 10e-9)
    assert "20 ns before" in error


def test_missing_file_fails(capsys, tmp_path):
    assert "no such file" in failure(capsys, "--file", tmp_path / "absent.dat",
                                     "--t-step", T_STEP)


def test_garbled_file_fails(capsys, tmp_path):
    path = tmp_path / "g.dat"
    path.write_text("time v\n0 0\n1e-9 0.5\n2e-9 0.9x\n")
    assert "not numeric" in failure(capsys, "--file", path, "--t-step", T_STEP)


def test_wrong_column_count_fails(capsys):
    assert "columns" in failure(capsys, "--file", CASES / "measure_ac_loop.dat",
                                "--t-step", T_STEP)


# ----------------------------------------------------------------------
# Record end and absolute band
# ----------------------------------------------------------------------
def test_until_cuts_a_later_event(capsys, tmp_path):
    # a second step at 2 us must not move the first one's figures
    time, v = slewed_step(0.0, 1.0, stop=4e-6)
    v = v + np.where(time >= 2e-6, 0.5, 0.0)
    path = write(tmp_path / "two.dat", time, v)
    whole = figures(capsys, "--file", path, "--t-step", T_STEP, "--until", 1.99e-6)
    time1, v1 = slewed_step(0.0, 1.0, stop=1.99e-6)
    alone = figures(capsys, "--file", write(tmp_path / "one.dat", time1, v1),
                    "--t-step", T_STEP)
    assert whole["settle_ns"] == pytest.approx(alone["settle_ns"], abs=0.5)


def test_band_recovery_known_answer(capsys, tmp_path):
    # a 100 mV kick decaying with 100 ns leaves a 1 mV band after tau ln(100)
    time = np.arange(0, 2e-6, 0.2e-9)
    since = time - 500e-9
    v = 0.5 + np.where(since >= 0, 0.1 * np.exp(-since / TAU), 0.0)
    got = figures(capsys, "--file", write(tmp_path / "kick.dat", time, v),
                  "--t-step", 500e-9, "--band", 1e-3)
    assert got == {"settle_ns": pytest.approx(TAU * math.log(100) * 1e9, abs=1)}


def test_band_recovery_sign_and_scale(capsys, tmp_path):
    # a negative kick twice as large takes tau ln(2) longer
    time = np.arange(0, 2e-6, 0.2e-9)
    since = time - 500e-9
    v = 0.5 + np.where(since >= 0, -0.2 * np.exp(-since / TAU), 0.0)
    got = figures(capsys, "--file", write(tmp_path / "kick.dat", time, v),
                  "--t-step", 500e-9, "--band", 1e-3)
    assert got["settle_ns"] == pytest.approx(TAU * math.log(200) * 1e9, abs=1)


def test_band_recovery_unsettled_fails(capsys, tmp_path):
    time = np.arange(0, 2e-6, 0.2e-9)
    v = 0.5 + 0.01 * np.sin(2 * np.pi * 3e6 * time)
    err = failure(capsys, "--file", write(tmp_path / "ring.dat", time, v),
                  "--t-step", 500e-9, "--band", 1e-3)
    assert "not settled" in err


def kicked(amplitude, tau, t_kick, stop=3e-6, level=0.5):
    time = np.arange(0, stop, 0.2e-9)
    since = time - t_kick
    return time, level + np.where(since >= 0,
                                  amplitude * np.exp(-np.clip(since, 0, None) / tau),
                                  0.0)


@pytest.mark.parametrize("amplitude, tau, settle_ns", [
    (0.040, 150e-9, 150 * math.log(40)),
    (-0.040, 300e-9, 300 * math.log(40)),
])
def test_band_recovery_amplitude_and_time_constant(capsys, tmp_path, amplitude,
                                                   tau, settle_ns):
    # 553.3 ns and 1106.7 ns into a 1 mV band
    time, v = kicked(amplitude, tau, 600e-9, stop=4e-6)
    got = figures(capsys, "--file", write(tmp_path / "kick.dat", time, v),
                  "--t-step", 600e-9, "--band", 1e-3, "--prefix", "kick_")
    assert got == {"kick_settle_ns": pytest.approx(settle_ns, abs=1)}


def test_band_recovery_counts_from_the_event(capsys, tmp_path):
    # the kick comes 100 ns after the event and is timed from the event
    time, v = kicked(0.1, TAU, 600e-9)
    got = figures(capsys, "--file", write(tmp_path / "kick.dat", time, v),
                  "--t-step", 500e-9, "--band", 1e-3)
    assert got["settle_ns"] == pytest.approx(100 + TAU * math.log(100) * 1e9,
                                             abs=1)


def test_band_flat_record_fails(capsys, tmp_path):
    time = np.arange(0, 2e-6, 0.2e-9)
    err = failure(capsys, "--file", write(tmp_path / "flat.dat", time,
                                          0.5 + 0 * time),
                  "--t-step", 500e-9, "--band", 1e-3, "--prefix", "kick_")
    assert "no disturbance" in err


def test_band_kick_inside_the_band_fails(capsys, tmp_path):
    time, v = kicked(0.8e-3, TAU, 500e-9)
    err = failure(capsys, "--file", write(tmp_path / "kick.dat", time, v),
                  "--t-step", 500e-9, "--band", 1e-3)
    assert "no disturbance" in err


def test_band_kick_before_the_event_fails(capsys, tmp_path):
    # the kick has died out by 1.2 us, so the event at 1.5 us sees nothing
    time, v = kicked(0.1, TAU, 200e-9)
    err = failure(capsys, "--file", write(tmp_path / "kick.dat", time, v),
                  "--t-step", 1.5e-6, "--band", 1e-3)
    assert "no disturbance" in err


def test_band_missing_file_fails(capsys, tmp_path):
    err = failure(capsys, "--file", tmp_path / "absent.dat",
                  "--t-step", 500e-9, "--band", 1e-3)
    assert "no such file" in err


def test_band_garbled_file_fails(capsys, tmp_path):
    time, v = kicked(0.1, TAU, 500e-9)
    path = pathlib.Path(write(tmp_path / "kick.dat", time, v))
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    err = failure(capsys, "--file", path, "--t-step", 500e-9, "--band", 1e-3)
    assert "not numeric" in err


def test_band_truncated_file_fails(capsys, tmp_path):
    path = tmp_path / "kick.dat"
    path.write_text("time v\n0 0.5\n")
    err = failure(capsys, "--file", path, "--t-step", 500e-9, "--band", 1e-3)
    assert "fewer than two data rows" in err


def test_until_before_record_fails(capsys, tmp_path):
    time, v = slewed_step(0.0, 1.0)
    err = failure(capsys, "--file", write(tmp_path / "s.dat", time + 1e-6, v),
                  "--t-step", T_STEP, "--until", 0.5e-6)
    assert "no record" in err


# ----------------------------------------------------------------------
# Residue envelope
# ----------------------------------------------------------------------

def slow_term(hump, since):
    # a slow term of the opposite sign, as a slow doublet leaves it
    return hump * (np.exp(-since / 600e-9) - np.exp(-since / 300e-9)) / 0.25


def humped_step(initial, step, hump, stop=5e-6):
    time = np.arange(0, stop, 0.5e-9)
    since = np.clip(time - T_STEP, 0, None)
    main = 1 - np.exp(-since / 50e-9)
    v = np.where(time >= T_STEP,
                 initial + step * (main - slow_term(hump, since)), initial)
    return time, v


@pytest.mark.parametrize("initial, step", [(-0.5, 1.0), (0.5, -1.0)])
def test_residue_is_the_largest_late_error(capsys, tmp_path, initial, step):
    path = write(tmp_path / "h.dat", *humped_step(initial, step, 3e-4))
    result = figures(capsys, "--file", path, "--t-step", T_STEP,
                     "--residue-at", "700n")
    # the slow term peaks at 600n*300n/300n*ln2 = 416 ns, so from 700 ns on
    # the largest error is its value at 700 ns
    assert result["residue_pct"] == pytest.approx(
        100 * slow_term(3e-4, 700e-9), rel=0.01)


@pytest.mark.parametrize("hump", [2e-4, 4e-4])
def test_residue_scales_with_the_slow_term(capsys, tmp_path, hump):
    path = write(tmp_path / "h.dat", *humped_step(-0.5, 1.0, hump))
    result = figures(capsys, "--file", path, "--t-step", T_STEP,
                     "--residue-at", "700n")
    assert result["residue_pct"] == pytest.approx(
        100 * slow_term(hump, 700e-9), rel=0.01)


def test_residue_takes_a_later_peak(capsys, tmp_path):
    # a residue of 0.1% at 700 ns and a larger one of 0.2% at 1.5 us
    time = np.arange(0, 4e-6, 0.5e-9)
    since = np.clip(time - T_STEP, 0, None)
    v = np.where(time >= T_STEP, -0.5 + (1 - np.exp(-since / 50e-9)), -0.5)
    v = v + np.where(np.abs(time - (T_STEP + 700e-9)) < 1e-9, 1e-3, 0)
    v = v - np.where(np.abs(time - (T_STEP + 1.5e-6)) < 1e-9, 2e-3, 0)
    path = write(tmp_path / "p.dat", time, v)
    result = figures(capsys, "--file", path, "--t-step", T_STEP,
                     "--residue-at", "700n", "--tol", "0.003")
    assert result["residue_pct"] == pytest.approx(0.2, rel=1e-6)


def test_residue_time_past_the_record_fails(capsys, tmp_path):
    path = write(tmp_path / "h.dat", *humped_step(-0.5, 1.0, 3e-4, stop=2e-6))
    assert "residue time" in failure(capsys, "--file", path, "--t-step",
                                     T_STEP, "--residue-at", "2u")
