# ----------------------------------------------------------------------
# test_measure_residue.py  Tests of the slow-pole residue
# ----------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import data, residue  # noqa: E402

CASES = ROOT / "tests" / "cases"
TWO_PI = 2 * math.pi
SLOW = -TWO_PI * 300e3
FAST = -TWO_PI * 6e6
ZERO = -TWO_PI * 350e3


def write(path, poles, zeros):
    lines = [f"pole({k}) = {p.real:.6e},{p.imag:.6e}"
             for k, p in enumerate(map(complex, poles), 1)]
    lines += [f"zero({k}) = {z.real:.6e},{z.imag:.6e}"
              for k, z in enumerate(map(complex, zeros), 1)]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def figures(capsys, *args):
    code = data.run(residue.main, [str(arg) for arg in args])
    output = capsys.readouterr()
    assert code == 0, output.err
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.out.splitlines())}


def failure(capsys, *args):
    code = data.run(residue.main, [str(arg) for arg in args])
    output = capsys.readouterr()
    assert code != 0
    assert output.out == ""
    return output.err


def step_response(poles, zeros, gain, at, step=1e-4):
    # Trapezoidal integration of the controllable canonical form, in
    # microseconds so that the polynomial coefficients stay near unity.
    poles = np.array(poles, complex) * 1e-6
    zeros = np.array(zeros, complex) * 1e-6
    denominator = np.real(np.poly(poles) * np.prod(-1 / poles))
    numerator = np.real(np.poly(zeros) * np.prod(-1 / zeros)) * gain
    numerator, denominator = numerator / denominator[0], denominator / denominator[0]
    order = len(poles)
    numerator = np.concatenate((np.zeros(order - len(numerator)), numerator))

    a = np.zeros((order, order))
    a[:-1, 1:] = np.eye(order - 1)
    a[-1] = -denominator[:0:-1]
    b = np.zeros(order)
    b[-1] = 1
    c = numerator[::-1]

    identity = np.eye(order)
    forward = np.linalg.solve(identity - step * a / 2, identity + step * a / 2)
    drive = np.linalg.solve(identity - step * a / 2, step * b)
    state = np.zeros(order)
    for _ in range(round(at * 1e6 / step)):
        state = forward @ state + drive
    return c @ state


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

@pytest.mark.parametrize("poles", [(SLOW, FAST), (FAST, SLOW)])
def test_analytic_two_pole(capsys, tmp_path, poles):
    at = 700e-9
    slow_term = FAST * (1 - SLOW / ZERO) / (SLOW - FAST) * math.exp(SLOW * at)
    result = figures(capsys, "--file", write(tmp_path / "pz.txt", poles, [ZERO]),
                     "--dc-gain", 3.0)
    assert result["slow_pole_khz"] == pytest.approx(300, rel=1e-5)
    assert result["zero_mhz"] == pytest.approx(0.35, rel=1e-5)
    assert result["residue_pct"] == pytest.approx(100 * abs(slow_term), rel=1e-4)


def test_numerical_step_response(capsys, tmp_path):
    poles = [FAST, complex(-TWO_PI * 5e6, TWO_PI * 5e6),
             complex(-TWO_PI * 5e6, -TWO_PI * 5e6), SLOW]
    zeros = [TWO_PI * 2e9, ZERO]
    gain = -2.0
    at = 700e-9
    settled = step_response(poles, zeros, gain, at)
    result = figures(capsys, "--file", write(tmp_path / "pz.txt", poles, zeros),
                     "--dc-gain", gain, "--at", at)
    assert result["residue_pct"] == pytest.approx(
        100 * abs(settled - gain) / abs(gain), rel=1e-3)


def test_residue_decays_with_time(capsys, tmp_path):
    path = write(tmp_path / "pz.txt", [SLOW, FAST], [ZERO])
    early = figures(capsys, "--file", path, "--dc-gain", 1, "--at", 200e-9)
    late = figures(capsys, "--file", path, "--dc-gain", 1, "--at", 700e-9)
    ratio = early["residue_pct"] / late["residue_pct"]
    assert ratio == pytest.approx(math.exp(-SLOW * 500e-9), rel=1e-5)


def test_ngspice_pole_zero_output(capsys):
    # three poles and two zeros as printed by ngspice, in rad/s
    p1 = complex(-4.02191e7, 3.043285e8)
    p2 = complex(-4.02191e7, -3.04329e8)
    p3, z1, z2 = -2.65617e7, -2.39249e7, 1.043892e10
    at = 100e-9
    term = (1 - p3 / z1) * (1 - p3 / z2) / ((1 - p3 / p1) * (1 - p3 / p2))
    result = figures(capsys, "--file", CASES / "measure_pz.txt",
                     "--dc-gain", 1.0, "--at", at)
    assert result["slow_pole_khz"] == pytest.approx(-p3 / TWO_PI / 1e3, rel=1e-5)
    assert result["zero_mhz"] == pytest.approx(-z1 / TWO_PI / 1e6, rel=1e-5)
    assert result["residue_pct"] == pytest.approx(
        100 * abs(term) * math.exp(p3 * at), rel=1e-5)


@pytest.mark.parametrize("zeros", [
    (ZERO, 3 * ZERO, TWO_PI * 100e3),
    (TWO_PI * 100e3, 3 * ZERO, ZERO),
])
def test_choices_in_both_orders(capsys, tmp_path, zeros):
    # a complex pair slower than the real pole and a right-half-plane zero
    # nearer the origin than any left-half-plane one
    poles = [complex(-TWO_PI * 100e3, TWO_PI * 50e3),
             complex(-TWO_PI * 100e3, -TWO_PI * 50e3), FAST, SLOW, 2 * SLOW]
    result = figures(capsys, "--file", write(tmp_path / "pz.txt", poles, zeros),
                     "--dc-gain", 1)
    assert result["slow_pole_khz"] == pytest.approx(300, rel=1e-5)
    assert result["zero_mhz"] == pytest.approx(0.35, rel=1e-5)

    reversed_poles = write(tmp_path / "pz2.txt", poles[::-1], zeros[::-1])
    assert figures(capsys, "--file", reversed_poles, "--dc-gain", 1) == result


def test_prefix(capsys):
    result = figures(capsys, "--file", CASES / "measure_pz.txt", "--dc-gain", 1,
                     "--prefix", "cl_")
    assert sorted(result) == ["cl_residue_pct", "cl_slow_pole_khz", "cl_zero_mhz"]


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def test_aborted_analysis_fails(capsys):
    # print all after an aborted pz lists the constants plot
    assert "no pole lines" in failure(capsys, "--file",
                                      CASES / "measure_pz_aborted.txt",
                                      "--dc-gain", 1)


def test_shorted_input_port_fails(capsys):
    # two grounded sources on the input port give a pole and a zero at 0
    assert "origin" in failure(capsys, "--file", CASES / "measure_pz_shorted.txt",
                               "--dc-gain", 1)


@pytest.mark.parametrize("poles, zeros, message", [
    ([SLOW, -SLOW], [ZERO], "right of the imaginary axis"),
    ([SLOW, FAST], [-ZERO], "no real zero in the left"),
    ([SLOW, FAST], [], "no real zero in the left"),
    ([SLOW, SLOW, FAST], [ZERO], "repeated"),
    ([SLOW, FAST], [ZERO, 0.0], "origin"),
    ([complex(-1e6, 1e6), complex(-1e6, -1e6)], [ZERO], "no real pole"),
])
def test_unsupported_systems_fail(capsys, tmp_path, poles, zeros, message):
    assert message in failure(capsys, "--file",
                              write(tmp_path / "pz.txt", poles, zeros),
                              "--dc-gain", 1)


def test_zero_gain_fails(capsys):
    assert "must not be zero" in failure(capsys, "--file", CASES / "measure_pz.txt",
                                         "--dc-gain", 0)


def test_missing_file_fails(capsys, tmp_path):
    assert "no such file" in failure(capsys, "--file", tmp_path / "absent.txt",
                                     "--dc-gain", 1)


@pytest.mark.parametrize("line", ["pole(2) = -1.0e6", "pole(2) = x,0",
                                  "zero(1) = -1e6,nan", "pole(2) = -1e6;0"])
def test_garbled_file_fails(capsys, tmp_path, line):
    path = tmp_path / "g.txt"
    path.write_text(f"pole(1) = -1.0e6,0.0\n{line}\n")
    assert "line 2" in failure(capsys, "--file", path, "--dc-gain", 1)
