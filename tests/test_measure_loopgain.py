# ----------------------------------------------------------------------
# test_measure_loopgain.py  Tests of the loop-gain margins
# ----------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import data, loopgain  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write(path, freq, loop):
    lines = ["frequency loop loop"] + [
        f"{f:.12e} {value.real:.12e} {value.imag:.12e}"
        for f, value in zip(freq, loop)]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def figures(capsys, *args):
    code = data.run(loopgain.main, [str(arg) for arg in args])
    output = capsys.readouterr()
    assert code == 0, output.err
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.out.splitlines())}


def failure(capsys, *args):
    code = data.run(loopgain.main, [str(arg) for arg in args])
    output = capsys.readouterr()
    assert code != 0
    assert output.out == ""
    return output.err


def poles_loop(freq, gain, poles):
    freq = np.asarray(freq)
    loop = gain * np.ones(len(freq), complex)
    for pole in poles:
        loop /= 1 + 1j * freq / pole
    return loop


def bisect(function, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return middle


def knotted_loop(gain_knots, phase_knots):
    # |L| in dB and phase are straight lines in log f between knots given as
    # (f, value), and every knot is also a sample, so interpolation is exact.
    gain_freq, gain_db = zip(*gain_knots)
    phase_freq, phase = zip(*phase_knots)
    freq = np.union1d(np.logspace(0, 9, 181), gain_freq + phase_freq)
    log_freq = np.log10(freq)
    magnitude = 10 ** (np.interp(log_freq, np.log10(gain_freq), gain_db) / 20)
    angle = np.radians(np.interp(log_freq, np.log10(phase_freq), phase))
    return freq, magnitude * np.exp(1j * angle)


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_ngspice_two_pole_loop(capsys):
    # gain 1000, poles from 100k x 1.5915n and 10k x 1.5915p
    pole1 = 1 / (2 * math.pi * 100e3 * 1.5915e-9)
    pole2 = 1 / (2 * math.pi * 10e3 * 1.5915e-12)
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    square = (-b + math.sqrt(b * b + 4 * (1000 ** 2 - 1) / (pole1 * pole2) ** 2)) \
        / (2 / (pole1 * pole2) ** 2)
    crossover = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(crossover / pole1)
                                + math.atan(crossover / pole2))

    # the phase stays above -180 degrees, so gm_db is the bound at 1 GHz,
    # 1000 / (1e9/1k x 1e9/10meg) = 1e-5
    code = data.run(loopgain.main, ["--file", str(CASES / "measure_ac_loop.dat")])
    output = capsys.readouterr()
    assert code == 0, output.err
    result = {name: float(value) for name, value in
              (line.split(" = ") for line in output.out.splitlines())}
    assert result["fc_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert result["gm_db"] == pytest.approx(100, abs=0.01)
    assert "gm_db is a lower bound" in output.err


def test_three_pole_loop(capsys, tmp_path):
    poles = (100.0, 3e6, 20e6)
    freq = np.logspace(0, 9, 181)

    def magnitude(f):
        return abs(poles_loop([f], 1e4, poles)[0])

    def phase(f):
        return -sum(math.degrees(math.atan(f / pole)) for pole in poles)

    crossover = bisect(lambda f: magnitude(f) - 1, 1e3, 1e9)
    phase_crossing = bisect(lambda f: phase(f) + 180, 1e3, 1e9)

    result = figures(capsys, "--file",
                     write(tmp_path / "l.dat", freq, poles_loop(freq, 1e4, poles)))
    assert result["fc_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert result["pm_deg"] == pytest.approx(180 + phase(crossover), abs=0.3)
    assert result["gm_db"] == pytest.approx(
        -20 * math.log10(magnitude(phase_crossing)), abs=0.2)


# Three equal poles at 1 MHz and a gain of 2: the phase is -180 degrees at
# sqrt(3) MHz, where |L| = 2 / 8, so the gain margin is 20 log10 4 = 12.04 dB.
# |L| = 1 at sqrt(2^(2/3) - 1) = 0.766 MHz.
EQUAL_POLES = (1e6, 1e6, 1e6)


def equal_pole_loop(top, points_per_decade=40):
    decades = math.log10(top)
    freq = np.logspace(0, decades, round(decades * points_per_decade) + 1)
    return freq, poles_loop(freq, 2.0, EQUAL_POLES)


def test_three_equal_poles_wide_sweep(capsys, tmp_path):
    freq, loop = equal_pole_loop(1e9)
    code = data.run(loopgain.main, ["--file", write(tmp_path / "l.dat", freq, loop)])
    output = capsys.readouterr()
    assert code == 0, output.err
    assert "bound" not in output.err
    result = dict(line.split(" = ") for line in output.out.splitlines())
    assert float(result["gm_db"]) == pytest.approx(20 * math.log10(4), abs=0.2)
    assert float(result["fc_mhz"]) == pytest.approx(math.sqrt(2 ** (2 / 3) - 1),
                                                    rel=0.01)


@pytest.mark.parametrize("top", [1e6, 1.5e6])
def test_three_equal_poles_short_sweep_gives_a_bound(capsys, tmp_path, top):
    # swept to below sqrt(3) MHz: -20 log10 |L(top)|, 3.01 dB at 1 MHz
    freq, loop = equal_pole_loop(top, points_per_decade=200)
    code = data.run(loopgain.main, ["--file", write(tmp_path / "l.dat", freq, loop),
                                    "--loop", "dm", "--prefix", "open_"])
    output = capsys.readouterr()
    assert code == 0, output.err
    result = {name: float(value) for name, value in
              (line.split(" = ") for line in output.out.splitlines())}
    bound = -20 * math.log10(2 / (1 + (top / 1e6) ** 2) ** 1.5)
    assert result["open_gm_dm_db"] == pytest.approx(bound, abs=1e-6)
    assert result["open_gm_dm_db"] < 20 * math.log10(4) - 1
    assert "open_gm_dm_db is a lower bound" in output.err
    assert "999" not in output.out


@pytest.mark.parametrize("at_30meg, at_300meg", [(-12, -20), (-20, -12)])
def test_bound_takes_the_highest_gain_from_the_lowest_phase(capsys, tmp_path,
                                                            at_30meg, at_300meg):
    # |L| falls through 1 at 1 MHz; the phase comes closest to -180 degrees
    # at 30 MHz and recovers, and |L| is -12 dB there or at 300 MHz
    freq, loop = knotted_loop(
        [(1, 60), (1e3, 60), (1e6, 0), (1e7, -30), (3e7, at_30meg),
         (1e8, -30), (3e8, at_300meg), (1e9, -40)],
        [(1, 0), (1e4, -90), (1e6, -120), (3e7, -175), (1e9, -150)])
    result = figures(capsys, "--file", write(tmp_path / "l.dat", freq, loop))
    assert result["gm_db"] == pytest.approx(12, abs=1e-6)


def test_bound_is_taken_above_the_last_crossing(capsys, tmp_path):
    # |L| dips below 1 at 1 MHz, rises to +6 dB at 2 MHz with the phase at
    # -178 degrees, and falls through 1 again at 4 MHz; above that the phase
    # is lowest at 100 MHz, where |L| is -50 log10(25) / log10(250) dB
    freq, loop = knotted_loop(
        [(1, 60), (1e5, 20), (1e6, 0), (2e6, 6), (4e6, 0), (1e9, -50)],
        [(1, 0), (1e5, -90), (2e6, -178), (4e6, -150), (1e8, -170),
         (1e9, -160)])
    result = figures(capsys, "--file", write(tmp_path / "l.dat", freq, loop))
    assert result["gm_db"] == pytest.approx(
        50 * math.log10(25) / math.log10(250), abs=1e-4)


def test_sweep_ending_at_crossover_fails(capsys, tmp_path):
    # the last point is the unity-gain crossing itself
    freq = np.logspace(0, 6, 121)
    loop = 1e6 / freq * np.exp(-1j * np.radians(90 * freq / (freq + 1e3)))
    loop[-1] = -1j
    err = failure(capsys, "--file", write(tmp_path / "l.dat", freq, loop))
    assert "never crosses 1" in err


def test_sweep_ending_above_1_fails(capsys, tmp_path):
    # |L| dips below 1 and the sweep ends with it above 1 again
    freq, loop = knotted_loop([(1, 60), (1e5, 20), (1e6, -3), (2e6, 6), (1e9, 6)],
                              [(1, 0), (1e5, -90), (1e9, -170)])
    err = failure(capsys, "--file", write(tmp_path / "l.dat", freq, loop))
    assert "no point lies above crossover" in err


@pytest.mark.parametrize("phase_knots, crossover, gain_margin", [
    ((-110, -125, -140), 5.0, 60 * 40 / 130),
    ((-140, -125, -110), 1.0, 60 * 70 / 160),
])
def test_worst_of_three_unity_crossings(capsys, tmp_path, phase_knots, crossover,
                                        gain_margin):
    # |L| crosses 1 at 1, 3 and 5 MHz
    gain_knots = [(1, 80), (1e5, 20), (1e6, 0), (2e6, -6), (3e6, 0), (4e6, 6),
                  (5e6, 0), (1e9, -60)]
    phase = [(1, 0), (1e5, -90), (1e6, phase_knots[0]), (3e6, phase_knots[1]),
             (5e6, phase_knots[2]), (1e9, -270)]
    freq, loop = knotted_loop(gain_knots, phase)
    result = figures(capsys, "--file", write(tmp_path / "l.dat", freq, loop))
    assert result["pm_deg"] == pytest.approx(40, abs=1e-4)
    assert result["fc_mhz"] == pytest.approx(crossover, rel=1e-5)
    assert result["gm_db"] == pytest.approx(gain_margin, abs=1e-4)


@pytest.mark.parametrize("gain_db, phase, gain_margin", [
    ((0, -20, -40, -60), (-120, -200, -160, -270), 15.0),
    ((0, -30, -30, -1), (-120, -200, -160, -185), 6.8),
])
def test_worst_of_three_phase_crossings(capsys, tmp_path, gain_db, phase,
                                        gain_margin):
    # phase passes -180 degrees three times, above 1 MHz
    knots = (1e6, 1e7, 1e8, 1e9)
    freq, loop = knotted_loop([(1, 80), (1e5, 20), *zip(knots, gain_db)],
                              [(1, 0), (1e5, -90), *zip(knots, phase)])
    result = figures(capsys, "--file", write(tmp_path / "l.dat", freq, loop))
    assert result["pm_deg"] == pytest.approx(60, abs=1e-4)
    assert result["gm_db"] == pytest.approx(gain_margin, abs=1e-4)


def test_prefix(capsys):
    result = figures(capsys, "--file", CASES / "measure_ac_loop.dat",
                     "--prefix", "cm_")
    assert sorted(result) == ["cm_fc_mhz", "cm_gm_db", "cm_pm_deg"]


def test_loop_name(capsys):
    result = figures(capsys, "--file", CASES / "measure_ac_loop.dat",
                     "--loop", "dm", "--prefix", "noload_")
    assert sorted(result) == ["noload_fc_dm_mhz", "noload_gm_dm_db",
                              "noload_pm_dm_deg"]


@pytest.mark.parametrize("beta, expected_db", [(0.5, 20 * math.log10(2000)),
                                               (0.05, 20 * math.log10(20000))])
def test_forward_gain(capsys, tmp_path, beta, expected_db):
    # a loop gain of 1000 at low frequency over beta is the forward gain
    freq = np.logspace(0, 9, 400)
    path = write(tmp_path / "loop.dat", freq, poles_loop(freq, 1000, [1e3, 1e8]))
    result = figures(capsys, "--file", path, "--beta", beta)
    assert result["gain_db"] == pytest.approx(expected_db, abs=0.01)


def test_gain_only(capsys, tmp_path):
    freq = np.logspace(0, 9, 400)
    path = write(tmp_path / "loop.dat", freq, poles_loop(freq, 1000, [1e3, 1e8]))
    result = figures(capsys, "--file", path, "--beta", 0.5, "--gain-only")
    assert list(result) == ["gain_db"]
    # a sweep that stops below crossover still gives the forward gain
    low = np.logspace(0, 4, 50)
    short = write(tmp_path / "low.dat", low, poles_loop(low, 1000, [1e3, 1e8]))
    result = figures(capsys, "--file", short, "--beta", 0.5, "--gain-only")
    assert result["gain_db"] == pytest.approx(20 * math.log10(2000), abs=0.01)
    assert "needs --beta" in failure(capsys, "--file", path, "--gain-only")


def test_beta_out_of_range_fails(capsys, tmp_path):
    freq = np.logspace(0, 9, 400)
    path = write(tmp_path / "loop.dat", freq, poles_loop(freq, 1000, [1e3, 1e8]))
    assert "beta" in failure(capsys, "--file", path, "--beta", 2)


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def test_inverted_loop_fails(capsys, tmp_path):
    freq = np.logspace(0, 9, 91)
    loop = -poles_loop(freq, 1000, (1e3, 1e7))
    assert "not positive real" in failure(capsys, "--file",
                                          write(tmp_path / "l.dat", freq, loop))


def test_phase_far_from_zero_fails(capsys, tmp_path):
    freq = np.logspace(0, 9, 91)
    loop = poles_loop(freq, 1000, (1e3, 1e7)) * np.exp(1j * np.radians(40))
    assert "not positive real" in failure(capsys, "--file",
                                          write(tmp_path / "l.dat", freq, loop))


def test_no_unity_crossing_fails(capsys, tmp_path):
    freq = np.logspace(0, 2, 21)
    loop = poles_loop(freq, 1000, (1e3,))
    assert "never crosses 1" in failure(capsys, "--file",
                                        write(tmp_path / "l.dat", freq, loop))


def test_missing_file_fails(capsys, tmp_path):
    assert "no such file" in failure(capsys, "--file", tmp_path / "absent.dat")


def test_garbled_file_fails(capsys, tmp_path):
    path = tmp_path / "g.dat"
    path.write_text("frequency loop loop\n1 1000 0\n10 1000,0 -1\n")
    assert "not numeric" in failure(capsys, "--file", path)


def test_real_vector_fails(capsys):
    assert "columns" in failure(capsys, "--file", CASES / "measure_tran_step.dat")
