# ----------------------------------------------------------------------
# test_measure_tail.py  Tests of the slow tail fit
# ----------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import data, tail  # noqa: E402

T_STEP = 1.5e-6
FAST_AND_SLOW = [(0.9, 20e-9), (0.1, 250e-9)]


def write(path, time, v):
    lines = ["time v(outp)-v(outn)"] + [f"{a:.12e} {b:.12e}"
                                        for a, b in zip(time, v)]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def figures(capsys, *args):
    code = data.run(tail.main, [str(arg) for arg in args])
    output = capsys.readouterr()
    assert code == 0, output.err
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.out.splitlines())}


def failure(capsys, *args):
    code = data.run(tail.main, [str(arg) for arg in args])
    output = capsys.readouterr()
    assert code != 0
    assert output.out == ""
    return output.err


def stepped(terms, initial=-0.5, step=1.0, stop=6e-6):
    # error terms (size, tau) as fractions of the step, decaying from T_STEP
    time = np.arange(0, stop + 1e-13, 0.5e-9)
    since = np.clip(time - T_STEP, 0, None)
    error = sum(size * np.exp(-since / tau) for size, tau in terms)
    v = np.where(time >= T_STEP, initial + step * (1 - error), initial)
    return time, v


def exact_pct(terms, at):
    return 100 * sum(size * math.exp(-at / tau) for size, tau in terms)


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

@pytest.mark.parametrize("initial, step", [(-0.5, 1.0), (0.5, -1.0)])
def test_fast_and_slow_terms(capsys, tmp_path, initial, step):
    path = write(tmp_path / "s.dat", *stepped(FAST_AND_SLOW, initial, step))
    result = figures(capsys, "--file", path, "--t-step", "1.5u")
    assert result["tail_tau_ns"] == pytest.approx(250, rel=0.01)
    assert result["tail_700_pct"] == pytest.approx(
        100 * 0.1 * math.exp(-700 / 250), rel=0.02)
    assert result["tail_fit_rms"] < 0.01


@pytest.mark.parametrize("terms, window, tau_ns", [
    # larger term is the slower one
    ([(0.9, 20e-9), (0.1, 250e-9), (0.01, 100e-9)], ("500n", "1200n"), 250),
    # smaller term is the slower one and owns the late window
    ([(0.1, 100e-9), (0.003, 500e-9)], ("1200n", "2000n"), 500),
])
def test_two_slow_terms_in_either_order(capsys, tmp_path, terms, window,
                                        tau_ns):
    at = 1500e-9 if window[0] == "1200n" else 700e-9
    results = []
    for order in (terms, terms[::-1]):
        path = write(tmp_path / "s.dat", *stepped(order))
        results.append(figures(capsys, "--file", path, "--t-step", T_STEP,
                               "--from", window[0], "--to", window[1],
                               "--at", at))
    assert results[0] == results[1]
    size = results[0][f"tail_{at * 1e9:.0f}_pct"]
    assert results[0]["tail_tau_ns"] == pytest.approx(tau_ns, rel=0.01)
    assert size == pytest.approx(exact_pct(terms, at), rel=0.02)


def test_until_cuts_a_later_event(capsys, tmp_path):
    # A 100 ns tail falls under the floor at 852 ns, so the window is cut
    # there, and a second step at 3.2 us must not reach the final value.
    terms = [(0.9, 20e-9), (0.1, 100e-9)]
    time, v = stepped(terms)
    v = v + np.where(time >= 3.2e-6, 0.5, 0.0)
    path = write(tmp_path / "s.dat", time, v)
    result = figures(capsys, "--file", path, "--t-step", "1.5u", "--until", "3u")
    assert result["tail_tau_ns"] == pytest.approx(100, rel=0.01)
    assert result["tail_700_pct"] == pytest.approx(exact_pct(terms, 700e-9),
                                                   rel=0.02)


def test_prefix(capsys, tmp_path):
    path = write(tmp_path / "s.dat", *stepped(FAST_AND_SLOW))
    result = figures(capsys, "--file", path, "--t-step", T_STEP,
                     "--prefix", "ss_hot_")
    assert sorted(result) == ["ss_hot_tail_700_pct", "ss_hot_tail_fit_rms",
                              "ss_hot_tail_tau_ns"]


@pytest.mark.xfail(strict=True, reason="the final value is taken 1.45 us "
                   "after the step, where a 250 ns tail still holds 0.03% of "
                   "the step, so tau reads about 10% low and the fit passes")
def test_bench_record_length_with_slow_tail(capsys, tmp_path):
    path = write(tmp_path / "s.dat", *stepped(FAST_AND_SLOW, stop=3e-6))
    result = figures(capsys, "--file", path, "--t-step", T_STEP)
    assert result["tail_tau_ns"] == pytest.approx(250, rel=0.01)
    assert result["tail_700_pct"] == pytest.approx(
        100 * 0.1 * math.exp(-700 / 250), rel=0.02)


# ----------------------------------------------------------------------
# Refused tails
# ----------------------------------------------------------------------

def test_ringing_tail_fails(capsys, tmp_path):
    time = np.arange(0, 6e-6, 0.5e-9)
    since = np.clip(time - T_STEP, 0, None)
    ring = 0.01 * np.exp(-since / 250e-9) * np.cos(2 * np.pi * since / 400e-9)
    v = np.where(time >= T_STEP, 0.5 - ring, -0.5)
    error = failure(capsys, "--file", write(tmp_path / "r.dat", time, v),
                    "--t-step", T_STEP)
    assert "changes sign" in error


@pytest.mark.parametrize("tau", [50e-9, 60e-9])
def test_tail_under_floor_fails(capsys, tmp_path, tau):
    # none of the window above 20 uV, then only its first 10 ns
    path = write(tmp_path / "s.dat", *stepped([(0.9, 20e-9), (0.1, tau)]))
    error = failure(capsys, "--file", path, "--t-step", T_STEP)
    assert "above the floor" in error


def test_two_tails_of_equal_weight_fail(capsys, tmp_path):
    path = write(tmp_path / "s.dat", *stepped([(0.1, 100e-9), (1e-4, 2e-6)]))
    error = failure(capsys, "--file", path, "--t-step", T_STEP)
    assert "does not fit" in error


# ----------------------------------------------------------------------
# Files and record length
# ----------------------------------------------------------------------

def test_missing_file_fails(capsys, tmp_path):
    assert "no such file" in failure(capsys, "--file", tmp_path / "absent.dat",
                                     "--t-step", T_STEP)


def test_empty_file_fails(capsys, tmp_path):
    path = tmp_path / "e.dat"
    path.write_text("")
    assert "empty file" in failure(capsys, "--file", path, "--t-step", T_STEP)


def test_garbled_file_fails(capsys, tmp_path):
    path = tmp_path / "g.dat"
    path.write_text("time v(outp)-v(outn)\n0 -0.5\n1e-9 abc\n2e-9 0.5\n")
    assert "not numeric" in failure(capsys, "--file", path, "--t-step", T_STEP)


@pytest.mark.parametrize("stop, until", [(2.5e-6, None), (6e-6, "2.7u")])
def test_record_ending_before_window_fails(capsys, tmp_path, stop, until):
    path = write(tmp_path / "s.dat", *stepped(FAST_AND_SLOW, stop=stop))
    args = ["--file", path, "--t-step", T_STEP]
    if until:
        args += ["--until", until]
    assert "record ends" in failure(capsys, *args)
