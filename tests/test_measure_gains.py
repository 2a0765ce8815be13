# ----------------------------------------------------------------------
# test_measure_gains.py  Tests of the test-mode gains and offset
# ----------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import data, gains  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
HOLD = 1e-6
NOMINAL_DB = (0, 6, 12, 18, 24)
ERRORS_DB = (0.05, -0.10, 0.02, -0.03, -0.20)


def levels(errors_db=ERRORS_DB, offset=3e-3, sense_offset=0.2e-3):
    gain = [10 ** ((nominal + error) / 20)
            for nominal, error in zip(NOMINAL_DB, errors_db)]
    result = [gain[4] * (sense_offset + offset), sense_offset]
    for code in range(5):
        p_sense, n_sense = 0.050 + 0.001 * code, -0.048
        output_offset = gain[code] * offset
        result += [p_sense, gain[code] * p_sense + output_offset,
                   n_sense, gain[code] * n_sense + output_offset]
    return result


def waveform(values, ramp=0.02, step=None):
    # Each state holds for 1 us and strobes from 850 to 950 ns. The level
    # ramps through the strobe so that only its centre gives the value. A step
    # (state, amplitude, tau) adds a decay from the start of that state.
    time = np.arange(0, (len(values) + 1) * HOLD, 2e-9)
    v = np.zeros_like(time)
    strobe = np.zeros_like(time)
    for k, value in enumerate(values):
        start = (k + 0.5) * HOLD
        state = (time >= start) & (time < start + HOLD)
        centre = start + 0.9 * HOLD
        v[state] = value + ramp * (time[state] - centre) / 50e-9
        if step and k == step[0]:
            v[state] += step[1] * np.exp(-(time[state] - start) / step[2])
        strobe += np.interp(time, centre + np.array([-52, -48, 48, 52]) * 1e-9,
                            [0, VDD, VDD, 0], left=0, right=0)
    return time, v, strobe


def write(path, time, v, strobe):
    lines = ["time v(tp_p)-v(tp_n) v(strobe)"] + [
        f"{a:.12e} {b:.12e} {c:.12e}" for a, b, c in zip(time, v, strobe)]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def figures(capsys, *args):
    code = data.run(gains.main, [str(arg) for arg in args])
    output = capsys.readouterr()
    assert code == 0, output.err
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.out.splitlines())}


def failure(capsys, *args):
    code = data.run(gains.main, [str(arg) for arg in args])
    output = capsys.readouterr()
    assert code != 0
    assert output.out == ""
    return output.err


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_gain_errors_and_offset(capsys, tmp_path):
    path = write(tmp_path / "t.dat", *waveform(levels()))
    result = figures(capsys, "--file", path, "--vdd", VDD)
    assert list(result) == ["gain0_err_db", "gain6_err_db", "gain12_err_db",
                            "gain18_err_db", "gain24_err_db", "offset_mv"]
    for nominal, error in zip(NOMINAL_DB, ERRORS_DB):
        assert result[f"gain{nominal}_err_db"] == pytest.approx(error, abs=1e-5)
    assert result["offset_mv"] == pytest.approx(3.0, abs=1e-4)


def test_negative_offset(capsys, tmp_path):
    path = write(tmp_path / "t.dat", *waveform(levels(offset=-1.5e-3)))
    result = figures(capsys, "--file", path, "--vdd", VDD)
    assert result["offset_mv"] == pytest.approx(-1.5, abs=1e-4)


def test_top_gain_is_not_sixteen(capsys, tmp_path):
    errors = list(ERRORS_DB)
    errors[4] = 20 * math.log10(16) - 24
    path = write(tmp_path / "t.dat", *waveform(levels(errors)))
    result = figures(capsys, "--file", path, "--vdd", VDD)
    assert result["gain24_err_db"] == pytest.approx(
        20 * math.log10(16 / 15.8489), abs=1e-4)


def test_prefix(capsys, tmp_path):
    path = write(tmp_path / "t.dat", *waveform(levels()))
    result = figures(capsys, "--file", path, "--vdd", VDD, "--prefix", "pad_")
    assert "pad_offset_mv" in result and "pad_gain0_err_db" in result


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

@pytest.mark.parametrize("count", [0, 21, 23])
def test_wrong_strobe_count_fails(capsys, tmp_path, count):
    values = (levels() * 2)[:count]
    path = write(tmp_path / "t.dat", *waveform(values))
    assert f"found {count} strobes" in failure(capsys, "--file", path, "--vdd", VDD)


def test_strobe_high_at_start_fails(capsys, tmp_path):
    time, v, strobe = waveform(levels())
    strobe[:10] = VDD
    path = write(tmp_path / "t.dat", time, v, strobe)
    assert "strobe is high" in failure(capsys, "--file", path, "--vdd", VDD)


def test_swapped_output_polarity_fails(capsys, tmp_path):
    values = levels()
    values[2 + 4 * 2 + 1], values[2 + 4 * 2 + 3] = (values[2 + 4 * 2 + 3],
                                                    values[2 + 4 * 2 + 1])
    path = write(tmp_path / "t.dat", *waveform(values))
    assert "code 2" in failure(capsys, "--file", path, "--vdd", VDD)


def test_missing_file_fails(capsys, tmp_path):
    assert "no such file" in failure(capsys, "--file", tmp_path / "absent.dat",
                                     "--vdd", VDD)


def test_garbled_file_fails(capsys, tmp_path):
    path = tmp_path / "g.dat"
    path.write_text("time v strobe\n0 0 0\n1e-9 0 0\n2e-9 0 1..2\n")
    assert "not numeric" in failure(capsys, "--file", path, "--vdd", VDD)


def test_two_columns_fail(capsys):
    assert "columns" in failure(capsys, "--file", CASES / "measure_tran_step.dat",
                                "--vdd", VDD)


# ----------------------------------------------------------------------
# Deviation over the end of each OUT state
# ----------------------------------------------------------------------

def ringing(values, state, amplitude, tau=0.2e-6):
    """Flat levels with a decaying step into one state."""
    return waveform(values, ramp=0.0, step=(state, amplitude, tau))


@pytest.mark.parametrize("first, second", [(3, 5), (5, 3)])
def test_deviation_picks_the_worst_out_state(capsys, tmp_path, first, second):
    # p_out0 is state 3 and n_out0 state 5; the larger decay wins in either order
    time, v, strobe = ringing(levels(), first, 0.010)
    _, extra, _ = ringing([0.0] * 22, second, 0.002)
    path = write(tmp_path / "t.dat", time, v + extra, strobe)
    result = figures(capsys, "--file", path, "--vdd", VDD, "--window", 0.5e-6)
    name = {3: "dev_p_out0_mv", 5: "dev_n_out0_mv"}
    # 0.4 us to 0.9 us after the state starts: exp(-2) - exp(-4.5) of the step
    assert result[name[first]] == pytest.approx(10 * (math.exp(-2) - math.exp(-4.5)), rel=0.02)
    assert result[name[second]] == pytest.approx(2 * (math.exp(-2) - math.exp(-4.5)), rel=0.02)
    assert result["out_dev_mv"] == result[name[first]]
    assert result["dev_offset_out_mv"] == pytest.approx(0, abs=1e-9)
    assert "dev_p_sense0_mv" not in result


def test_deviation_window_stops_at_the_previous_strobe(capsys, tmp_path):
    # a 5 us window reaches back only to the previous strobe, 1 us earlier,
    # so the 0.5 V level two states before state 3 is never seen
    values = levels()
    values[1] = 0.5
    time, v, strobe = ringing(values, 3, 0.010)
    path = write(tmp_path / "t.dat", time, v, strobe)
    result = figures(capsys, "--file", path, "--vdd", VDD, "--window", 5e-6)
    strobed = values[3] + 0.010 * math.exp(-4.5)
    expected = max(abs(values[2] - strobed), abs(values[3] + 0.010 - strobed))
    assert result["dev_p_out0_mv"] == pytest.approx(1000 * expected, rel=0.01)
    assert result["dev_p_out0_mv"] < 20


def test_deviation_figures_only_with_a_window(capsys, tmp_path):
    path = write(tmp_path / "t.dat", *waveform(levels()))
    assert "out_dev_mv" not in figures(capsys, "--file", path, "--vdd", VDD)


def test_negative_window_fails(capsys, tmp_path):
    path = write(tmp_path / "t.dat", *waveform(levels()))
    assert "window" in failure(capsys, "--file", path, "--vdd", VDD,
                               "--window=-1e-6")
