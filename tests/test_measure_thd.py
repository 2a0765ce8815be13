# ----------------------------------------------------------------------
# test_measure_thd.py  Tests of the harmonic distortion
# ----------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import data, thd  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQ = 10e3
PERIOD = 1 / FREQ


def waveform(harmonics_dbc, periods=12, step=PERIOD / 1000):
    # uneven time steps, as a transient writes them
    generator = np.random.default_rng(7)
    steps = step * (0.5 + generator.random(int(periods / FREQ / step * 1.1)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= periods * PERIOD]
    v = 0.6 + 0.5 * np.sin(2 * np.pi * FREQ * time)
    for order, dbc in harmonics_dbc.items():
        v += 0.5 * 10 ** (dbc / 20) * np.cos(2 * np.pi * order * FREQ * time + order)
    return time, v


def write(path, time, v):
    lines = ["time v(outp)-v(outn)"] + [f"{a:.12e} {b:.12e}" for a, b in zip(time, v)]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def figures(capsys, *args):
    code = data.run(thd.main, [str(arg) for arg in args])
    output = capsys.readouterr()
    assert code == 0, output.err
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.out.splitlines())}


def failure(capsys, *args):
    code = data.run(thd.main, [str(arg) for arg in args])
    output = capsys.readouterr()
    assert code != 0
    assert output.out == ""
    return output.err


def total_db(*dbc):
    return 10 * math.log10(sum(10 ** (value / 10) for value in dbc))


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_second_and_third_harmonics(capsys, tmp_path):
    path = write(tmp_path / "t.dat", *waveform({2: -50, 3: -56}))
    result = figures(capsys, "--file", path, "--freq", FREQ, "--periods", 10)
    assert result["thd_db"] == pytest.approx(total_db(-50, -56), abs=0.05)


def test_only_last_periods_count(capsys, tmp_path):
    time, v = waveform({3: -60})
    v = np.where(time < 2 * PERIOD, v + 0.2 * np.sin(4 * np.pi * FREQ * time), v)
    path = write(tmp_path / "t.dat", time, v)
    result = figures(capsys, "--file", path, "--freq", FREQ, "--periods", 10)
    assert result["thd_db"] == pytest.approx(-60, abs=0.05)


def test_harmonic_count_option(capsys, tmp_path):
    path = write(tmp_path / "t.dat", *waveform({2: -70, 10: -60}))
    default = figures(capsys, "--file", path, "--freq", FREQ, "--periods", 4)
    wider = figures(capsys, "--file", path, "--freq", FREQ, "--periods", 4,
                    "--harmonics", 10, "--prefix", "h10_")
    assert default["thd_db"] == pytest.approx(-70, abs=0.05)
    assert wider["h10_thd_db"] == pytest.approx(total_db(-70, -60), abs=0.05)


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def test_coarse_time_step_fails(capsys, tmp_path):
    path = write(tmp_path / "t.dat", *waveform({2: -50}, step=PERIOD / 100))
    assert "time step" in failure(capsys, "--file", path, "--freq", FREQ,
                                  "--periods", 4)


def test_short_record_fails(capsys, tmp_path):
    path = write(tmp_path / "t.dat", *waveform({2: -50}, periods=3))
    assert "shorter than 4 periods" in failure(capsys, "--file", path, "--freq", FREQ,
                                               "--periods", 4)


def test_pure_dc_fails(capsys, tmp_path):
    time = np.linspace(0, 5 * PERIOD, 6001)
    path = write(tmp_path / "t.dat", time, 0.6 + 0 * time)
    assert "no fundamental" in failure(capsys, "--file", path, "--freq", FREQ,
                                     "--periods", 4)


def test_missing_file_fails(capsys, tmp_path):
    assert "no such file" in failure(capsys, "--file", tmp_path / "absent.dat",
                                     "--freq", FREQ, "--periods", 4)


def test_garbled_file_fails(capsys, tmp_path):
    path = tmp_path / "g.dat"
    path.write_text("time v\n0 0.6\n1e-7 0.61\n2e-7 0.62 0.1\n")
    assert "columns" in failure(capsys, "--file", path, "--freq", FREQ,
                                "--periods", 4)
