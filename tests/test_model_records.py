# ----------------------------------------------------------------------
# test_model_records.py  Tests of the model record analysis
# ----------------------------------------------------------------------
import importlib.util
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("analyse", ROOT / "model" / "records" / "analyse.py")
analyse = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(analyse)

LSB = 1 / 1024
FREQ = 10e3
PERIODS = 32
SAMPLES = 200


def figures(capsys, *args):
    code = analyse.main([str(arg) for arg in args])
    output = capsys.readouterr()
    assert code == 0, output.err
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.out.splitlines())}


def failure(capsys, *args):
    code = analyse.main([str(arg) for arg in args])
    output = capsys.readouterr()
    assert code == 1
    assert output.out == ""
    return output.err


def write(path, header, rows):
    lines = [header] + [" ".join(f"{value:.15e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def total_db(*dbc):
    return 10 * math.log10(sum(10 ** (value / 10) for value in dbc))


# ----------------------------------------------------------------------
# Gain linearity
# ----------------------------------------------------------------------

def sweep(tmp_path, shapes):
    """Bench-like sweep, 10 mV output steps to 1.3 V, one shape per code."""
    targets = np.arange(-130, 131) * 0.01
    rows = []
    for code in range(5):
        gain = 10 ** (6 * code / 20)
        shape = {"error": 0.0, "bow": 0.0, "bumps": {}, "clip": (1.2, -1.2),
                 "drift": {}}
        shape.update(shapes.get(code, {}))
        for index, target in enumerate(targets):
            vin = target / gain
            vout = gain * (1 + shape["error"]) * vin + shape["bow"] * target ** 2
            vout += shape["bumps"].get(round(target, 2), 0.0)
            vout = min(max(vout, shape["clip"][1]), shape["clip"][0])
            rows.append((code, vin, vout, shape["drift"].get(round(target, 2), 0.0)))
    return write(tmp_path / "linearity.dat", "code vin vout drift", rows)


def test_gain_error_sign(capsys, tmp_path):
    path = sweep(tmp_path, {1: {"error": 0.02}, 3: {"error": -0.02}})
    result = figures(capsys, "linearity", path)
    assert result["code1_gain_error_db"] == pytest.approx(20 * math.log10(1.02), abs=1e-4)
    assert result["code3_gain_error_db"] == pytest.approx(20 * math.log10(0.98), abs=1e-4)
    assert result["code4_gain_db"] == pytest.approx(24, abs=1e-4)
    assert result["code0_gain_error_db"] == pytest.approx(0, abs=1e-6)


def test_bow_gives_known_inl(capsys, tmp_path):
    # a bow a*y^2 leaves 2/3 a Y^2 about the best line over -Y..Y
    bow = 0.006
    path = sweep(tmp_path, {2: {"bow": bow}, 3: {"bow": -bow}})
    result = figures(capsys, "linearity", path)
    for code in (2, 3):
        prefix = f"code{code}_"
        assert result[prefix + "inl_pct"] == pytest.approx(100 * bow * 0.25 * 2 / 3, rel=0.02)
        assert result[prefix + "inl_lsb"] == pytest.approx(bow * 0.25 * 2 / 3 / LSB, rel=0.02)
        assert result[prefix + "inl_1v_lsb"] == pytest.approx(bow * 2 / 3 / LSB, rel=0.02)
        assert result[prefix + "gain_error_db"] == pytest.approx(0, abs=1e-3)
    assert result["code1_inl_lsb"] < 1e-6


def test_worst_inl_in_both_orders(capsys, tmp_path):
    large, small = 3 * LSB, 2 * LSB
    path = sweep(tmp_path, {
        0: {"bumps": {-0.3: large, 0.3: -small}},
        1: {"bumps": {-0.3: -small, 0.3: large}},
        2: {"bumps": {-0.3: -large, 0.3: small}},
        3: {"bumps": {-0.3: small, 0.3: -large}},
    })
    result = figures(capsys, "linearity", path)
    for code in range(4):
        assert result[f"code{code}_inl_lsb"] == pytest.approx(3, rel=0.05)


def test_clip_levels_in_both_orders(capsys, tmp_path):
    path = sweep(tmp_path, {2: {"clip": (1.1, -1.15)}, 3: {"clip": (1.15, -1.1)}})
    result = figures(capsys, "linearity", path)
    assert result["code2_clip_high_v"] == pytest.approx(1.1)
    assert result["code2_clip_low_v"] == pytest.approx(-1.15)
    assert result["code3_clip_high_v"] == pytest.approx(1.15)
    assert result["code3_clip_low_v"] == pytest.approx(-1.1)


def test_settling_in_both_orders(capsys, tmp_path):
    first = sweep(tmp_path, {4: {"drift": {-0.5: -0.3 * LSB, 0.5: 0.2 * LSB}}})
    assert figures(capsys, "linearity", first)["linearity_settle_lsb"] == pytest.approx(0.3)
    second = sweep(tmp_path, {4: {"drift": {-0.5: 0.2 * LSB, 0.5: -0.3 * LSB}}})
    assert figures(capsys, "linearity", second)["linearity_settle_lsb"] == pytest.approx(0.3)


def test_sweep_short_of_clipping_fails(capsys, tmp_path):
    path = sweep(tmp_path, {3: {"clip": (1.5, -1.5)}})
    assert "does not reach clipping" in failure(capsys, "linearity", path)


def test_missing_code_fails(capsys, tmp_path):
    path = tmp_path / "short.dat"
    lines = sweep(tmp_path, {}).read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("4.")) + "\n")
    assert "no rows at code 4" in failure(capsys, "linearity", path)


# ----------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------

def sine(tmp_path, components, periods=PERIODS, samples=SAMPLES):
    """0.5 V sine with extra components given as {frequency: dBc}."""
    time = np.arange(periods * samples) / (samples * FREQ) + 1e-4
    v = 0.01 + 0.5 * np.sin(2 * np.pi * FREQ * time)
    for frequency, dbc in components.items():
        v += 0.5 * 10 ** (dbc / 20) * np.cos(2 * np.pi * frequency * time + 1.0)
    return write(tmp_path / "spectrum.dat", "time v", zip(time, v))


def test_third_harmonic_gives_thd(capsys, tmp_path):
    result = figures(capsys, "spectrum", sine(tmp_path, {3 * FREQ: -60}), "--freq", FREQ)
    assert result["spectrum_thd_db"] == pytest.approx(-60, abs=0.01)
    assert result["spectrum_sfdr_db"] == pytest.approx(60, abs=0.01)
    assert result["spectrum_fundamental_v"] == pytest.approx(0.5, rel=1e-6)


def test_thd_counts_second_to_sixth(capsys, tmp_path):
    path = sine(tmp_path, {2 * FREQ: -70, 6 * FREQ: -66, 7 * FREQ: -50})
    result = figures(capsys, "spectrum", path, "--freq", FREQ)
    assert result["spectrum_thd_db"] == pytest.approx(total_db(-70, -66), abs=0.01)
    assert result["spectrum_sfdr_db"] == pytest.approx(50, abs=0.01)
    assert result["spectrum_spur_hz"] == pytest.approx(7 * FREQ)


@pytest.mark.parametrize("third, fifth, spur", [(-60, -70, 3 * FREQ), (-70, -60, 5 * FREQ)])
def test_sfdr_in_both_orders(capsys, tmp_path, third, fifth, spur):
    path = sine(tmp_path, {3 * FREQ: third, 5 * FREQ: fifth})
    result = figures(capsys, "spectrum", path, "--freq", FREQ)
    assert result["spectrum_sfdr_db"] == pytest.approx(60, abs=0.01)
    assert result["spectrum_spur_hz"] == pytest.approx(spur)
    assert result["spectrum_thd_db"] == pytest.approx(total_db(-60, -70), abs=0.01)


def test_spur_between_harmonics(capsys, tmp_path):
    between = 75 * FREQ / PERIODS
    path = sine(tmp_path, {3 * FREQ: -60, between: -55})
    result = figures(capsys, "spectrum", path, "--freq", FREQ)
    assert result["spectrum_thd_db"] == pytest.approx(-60, abs=0.01)
    assert result["spectrum_sfdr_db"] == pytest.approx(55, abs=0.01)
    assert result["spectrum_spur_hz"] == pytest.approx(between)


def test_plot_is_written(capsys, tmp_path):
    picture = tmp_path / "spectrum.png"
    figures(capsys, "spectrum", sine(tmp_path, {3 * FREQ: -60}), "--freq", FREQ,
            "--plot", picture)
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_without_matplotlib_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    picture = tmp_path / "spectrum.png"
    error = failure(capsys, "spectrum", sine(tmp_path, {3 * FREQ: -60}), "--freq", FREQ,
                    "--plot", picture)
    assert "matplotlib is not installed" in error
    assert not picture.exists()


def test_partial_period_fails(capsys, tmp_path):
    path = sine(tmp_path, {3 * FREQ: -60})
    assert "not a whole number" in failure(capsys, "spectrum", path, "--freq", 1.01 * FREQ)


def test_uneven_samples_fail(capsys, tmp_path):
    path = sine(tmp_path, {})
    lines = path.read_text().splitlines()
    lines.pop(100)
    path.write_text("\n".join(lines) + "\n")
    assert "uniformly" in failure(capsys, "spectrum", path, "--freq", FREQ)


# ----------------------------------------------------------------------
# Track and convert cycles
# ----------------------------------------------------------------------

def cycles(tmp_path, errors):
    """Rows whose output misses the gain by the given LSB, per (code, part)."""
    rows = []
    for code in range(5):
        gain = 10 ** (6 * code / 20)
        for part in (0, 1):
            for index, error in enumerate(errors.get((code, part), [0.0])):
                vin = (-1) ** index * 0.4 / gain
                kick = (100 + index) * LSB
                residue = error * LSB / 2
                rows.append((code, part, vin, gain * vin + error * LSB, kick, residue))
    return write(tmp_path / "conversion.dat", "code part vin vout kick residue", rows)


@pytest.mark.parametrize("errors, expected", [([3.0, -5.0], -5.0), ([-5.0, 3.0], -5.0),
                                              ([5.0, -3.0], 5.0), ([-3.0, 5.0], 5.0)])
def test_worst_sample_error_in_both_orders(capsys, tmp_path, errors, expected):
    result = figures(capsys, "conversion", cycles(tmp_path, {(4, 1): errors, (2, 0): [0.5]}))
    assert result["code4_step_error_lsb"] == pytest.approx(expected)
    assert result["code4_residue_lsb"] == pytest.approx(expected / 2)
    assert result["code4_sine_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["code2_sine_error_lsb"] == pytest.approx(0.5)
    assert result["conversion_error_lsb"] == pytest.approx(expected)


def test_kick_is_largest(capsys, tmp_path):
    result = figures(capsys, "conversion", cycles(tmp_path, {(1, 0): [0.0, 0.0, 0.0]}))
    assert result["code1_kick_lsb"] == pytest.approx(102)
    assert result["code0_kick_lsb"] == pytest.approx(100)


def test_missing_part_fails(capsys, tmp_path):
    path = cycles(tmp_path, {})
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines
                              if not line.startswith("3.000000000000000e+00 1.")) + "\n")
    assert "no step cycles at code 3" in failure(capsys, "conversion", path)


# ----------------------------------------------------------------------
# Missing and garbled files
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["linearity", "spectrum", "conversion"])
def test_missing_file_fails(capsys, tmp_path, kind):
    extra = ["--freq", FREQ] if kind == "spectrum" else []
    assert "no such file" in failure(capsys, kind, tmp_path / "absent.dat", *extra)


@pytest.mark.parametrize("text, message", [
    ("", "first line"),
    ("code vin vout\n0 0 0\n", "first line"),
    ("code vin vout drift\n", "no data"),
    ("code vin vout drift\n0 0.1 0.1 0\n0 0.2 0.2\n", "columns"),
    ("code vin vout drift\n0 0.1 0.1 0\n0 0.2 x 0\n", "not numeric"),
    ("code vin vout drift\n0 0.1 nan 0\n", "not finite"),
    ("code vin vout drift\n0.5 0.1 0.1 0\n", "integers"),
])
def test_garbled_linearity_fails(capsys, tmp_path, text, message):
    path = tmp_path / "garbled.dat"
    path.write_text(text)
    assert message in failure(capsys, "linearity", path)


def test_truncated_spectrum_fails(capsys, tmp_path):
    path = sine(tmp_path, {3 * FREQ: -60})
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    assert "error" in failure(capsys, "spectrum", path, "--freq", FREQ)
