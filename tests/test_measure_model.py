# ----------------------------------------------------------------------
# test_measure_model.py  Tests of the model parameters and comparison
# ----------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import data, model, poles  # noqa: E402

CASES = ROOT / "tests" / "cases"
EXTRACTED = CASES / "poles_extracted.spice"
C_KEEP = 2e-12

# loop gain of the typical corner, in round numbers
TRUE = {"T0": 1.8e4, "F_P1": 650.0, "F_Z": 1.7e6, "F_P3": 14e6,
        "R_OUT": 100e3, "C_OUT": 0.25e-12, "F_Z2": 60e6, "F_P4": 200e6,
        "C_IN": 0.2e-12}
TAPS = (0.5, 0.334, 0.2008, 0.1118, 0.0593)
R_LADDER = 120e3


def sweep(start=1.0, stop=200e6, per_decade=20):
    count = round(per_decade * math.log10(stop / start)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def loads(fit=TRUE):
    freq = sweep()
    return [(freq, model.loop_gain(freq, fit, model.C_ADC), model.C_ADC),
            (freq, model.loop_gain(freq, fit, model.C_ADC + C_KEEP),
             model.C_ADC + C_KEEP)]


def exponential_step(path, tau, t_step=model.T_STEP, end=4e-6, size=1.0):
    time = np.arange(1.4e-6, end, 0.5e-9)
    v = np.where(time < t_step, -size / 2,
                 size / 2 - size * np.exp(-(time - t_step) / tau))
    lines = ["time v"] + [f"{t:.6e} {x:.9e}" for t, x in zip(time, v)]
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
# Loop gain fit
# ----------------------------------------------------------------------

def test_fit_recovers_the_loop():
    fit, rms = model.fit_loop(loads())
    assert rms < 0.01
    for name in ("T0", "F_P1", "F_Z", "F_P3", "R_OUT"):
        assert fit[name] == pytest.approx(TRUE[name], rel=0.03), name
    assert fit["C_OUT"] == pytest.approx(TRUE["C_OUT"], abs=0.03e-12)


def test_fit_tells_the_output_pole_from_the_load():
    # half the output resistance moves the output pole by 2 at both loads
    fit, _ = model.fit_loop(loads(dict(TRUE, R_OUT=50e3, T0=9e3)))
    assert fit["R_OUT"] == pytest.approx(50e3, rel=0.05)
    assert fit["T0"] == pytest.approx(9e3, rel=0.02)


def test_fit_orders_the_zeros():
    fit, _ = model.fit_loop(loads())
    assert fit["F_Z"] < fit["F_Z2"]
    assert fit["F_P3"] < fit["F_P4"]


def test_fit_refuses_a_garbled_sweep():
    freq, response, c_load = loads()[0]
    with pytest.raises(data.MeasureError):
        model.fit_loop([(freq[::-1], response, c_load)])
    with pytest.raises(data.MeasureError):
        model.fit_loop([(freq, np.where(freq > 1e6, 0, response), c_load)])
    with pytest.raises(data.MeasureError):
        model.fit_loop([(freq, np.full(len(freq), 0.5 + 0j), c_load)])


def test_fit_refuses_a_loop_it_cannot_follow():
    freq, response, c_load = loads()[0]
    # a resonance of Q = 10 at 3 MHz, which real poles cannot follow
    s = 1j * freq / 3e6
    ringing = response / (1 + s / 10 + s ** 2)
    with pytest.raises(data.MeasureError, match="fit error"):
        model.fit_loop([(freq, ringing, c_load)])


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

def values(**changes):
    result = {"vout_diff": 1e-3, "vout_cm": 2e-3, "tap0": 0.5, "tap1": 0.334,
              "tap2": 0.2008, "tap3": 0.1118, "tap4": 0.0593,
              "r_ladder": 120e3, "r_force": 600.0, "r_sense": 32e3,
              "r_pad": 32e3, "r_keep": 520.0, "c_keep": C_KEEP,
              "keep_delay": 3.4e-9}
    result.update(changes)
    return result


def pair():
    cells = poles.subcircuits(poles.data.read_text(str(EXTRACTED)), str(EXTRACTED))
    return model.input_pair(poles.devices(cells, "pga_ota", str(EXTRACTED)))


def pair_values(sides, gm_p=2.4e-4, gm_n=2.4e-4, current=2.5e-6):
    result = {}
    for side, gm in zip(sides, (gm_p, gm_n)):
        for device in side:
            result[poles.probe(device, "xota", "gm")] = gm / len(side)
            result[poles.probe(device, "xota", "ids")] = -current
    return result


def test_input_pair_found_by_gate():
    sides = pair()
    assert len(sides) == 2
    assert all(len(side) >= 1 for side in sides)
    assert not {device.name for device in sides[0]} & {device.name for device in sides[1]}


def test_parameters_known_answer():
    sides = pair()
    given = dict(values(), **pair_values(sides, 2.0e-4, 3.0e-4))
    fit = dict(TRUE)
    params = model.parameters(given, sides, "xota", fit)
    count = sum(len(side) for side in sides)
    assert params["A0"] == pytest.approx(TRUE["T0"] / 0.5)
    assert params["GM1"] == pytest.approx(2.5e-4)
    assert params["I_TAIL"] == pytest.approx(count * 2.5e-6)
    # 1 mV at the outputs over a loop gain of 9000 at code 0
    assert params["V_OS"] == pytest.approx(1e-3 * (1 + 0.5 * 3.6e4) / 3.6e4)
    assert params["V_CM_ERR"] == pytest.approx(2e-3)
    assert params["TAP_4"] == pytest.approx(0.0593)


def test_parameters_refuse_taps_out_of_order():
    sides = pair()
    given = dict(values(tap2=0.1, tap3=0.2), **pair_values(sides))
    with pytest.raises(data.MeasureError, match="taps"):
        model.parameters(given, sides, "xota", dict(TRUE))
    given = dict(values(tap0=1.2), **pair_values(sides))
    with pytest.raises(data.MeasureError):
        model.parameters(given, sides, "xota", dict(TRUE))


def test_parameters_refuse_a_missing_figure():
    sides = pair()
    given = dict(values(), **pair_values(sides))
    del given["r_keep"]
    with pytest.raises(data.MeasureError, match="r_keep"):
        model.parameters(given, sides, "xota", dict(TRUE))
    given = dict(values(r_pad=-5.0), **pair_values(sides))
    with pytest.raises(data.MeasureError):
        model.parameters(given, sides, "xota", dict(TRUE))


def test_spare_zero_at_infinity_is_left_out():
    # the fit's second zero may run off to infinity; it is written as 0
    sides = pair()
    given = dict(values(), **pair_values(sides))
    for far in (math.inf, 2 * model.SPARE_LIMIT):
        params = model.parameters(given, sides, "xota", dict(TRUE, F_Z2=far))
        assert params["F_Z2"] == 0.0
        assert params["F_P4"] == pytest.approx(TRUE["F_P4"])
        text = model.params_text(params, 1.32, "a test")
        assert ".F_Z2    (0.000000000e+00)" in text
        assert "inf" not in text.lower() and "nan" not in text.lower()
    params = model.parameters(given, sides, "xota", dict(TRUE, F_P4=math.inf))
    assert (params["F_Z2"], params["F_P4"]) == (pytest.approx(60e6), 0.0)
    params = model.parameters(given, sides, "xota", dict(TRUE))
    assert (params["F_Z2"], params["F_P4"]) == (pytest.approx(60e6),
                                                pytest.approx(200e6))


def test_fit_without_a_second_zero_writes_finite_parameters():
    # a loop with no second zero; whatever the fit does with its spare zero,
    # the parameter file holds numbers only
    truth = dict(TRUE, F_Z2=math.inf)
    fit, rms = model.fit_loop(loads(truth))
    assert rms < 0.01
    assert fit["F_Z"] == pytest.approx(TRUE["F_Z"], rel=0.05)
    fit["C_IN"] = TRUE["C_IN"]
    sides = pair()
    given = dict(values(), **pair_values(sides))
    text = model.params_text(model.parameters(given, sides, "xota", fit),
                             1.32, "a test")
    for line in text.splitlines()[3:]:
        assert math.isfinite(float(line.split("(")[1].split(")")[0])), line


def test_broken_fit_fails_loudly():
    sides = pair()
    given = dict(values(), **pair_values(sides))
    broken = ({"F_Z2": math.nan}, {"F_P4": math.nan}, {"F_Z": math.inf},
              {"F_Z": math.nan}, {"F_P3": math.inf}, {"F_P1": math.nan},
              {"T0": math.inf}, {"R_OUT": math.nan}, {"C_OUT": math.inf},
              {"C_OUT": -1e-15}, {"F_Z2": -1e6})
    for change in broken:
        with pytest.raises(data.MeasureError):
            model.parameters(given, sides, "xota", dict(TRUE, **change))
    params = {name: 1.0 + k for k, name in enumerate(model.PARAMETERS)}
    for bad in (math.inf, -math.inf, math.nan):
        with pytest.raises(data.MeasureError, match="F_P3"):
            model.params_text(dict(params, F_P3=bad), 1.2, "a test")


def test_params_text_lists_every_parameter():
    params = {name: 1.0 + k for k, name in enumerate(model.PARAMETERS)}
    text = model.params_text(params, 1.08, "a test")
    assert "`define PGA_MODEL_VDD 1.08" in text
    for name in model.PARAMETERS:
        assert f".{name}" in text
    assert text.count("\\\n") == len(model.PARAMETERS)
    del params["F_Z2"]
    with pytest.raises(data.MeasureError, match="F_Z2"):
        model.params_text(params, 1.2, "a test")


# ----------------------------------------------------------------------
# Settling comparison
# ----------------------------------------------------------------------

def test_settling_of_an_exponential(tmp_path):
    path = tmp_path / "step.dat"
    exponential_step(path, 60e-9)
    settle_ns, _ = model.settling_ns(str(path))
    assert settle_ns == pytest.approx(60 * math.log(1000), rel=0.01)


def test_settling_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(data.MeasureError):
        model.settling_ns(str(tmp_path / "none.dat"))
    path = tmp_path / "bad.dat"
    path.write_text("time v\n1e-6 x\n")
    with pytest.raises(data.MeasureError):
        model.settling_ns(str(path))


def test_error_in_both_orders():
    assert model.error_pct(600.0, 500.0) == pytest.approx(20.0)
    assert model.error_pct(500.0, 600.0) == pytest.approx(100 / 6)
    with pytest.raises(data.MeasureError):
        model.error_pct(500.0, 0.0)
    with pytest.raises(data.MeasureError):
        model.error_pct(-1.0, 500.0)


def code4_sweep(c_in=TRUE["C_IN"]):
    freq = sweep()
    return (freq, model.tap_loop(freq, TRUE, model.C_ADC, c_in, TAPS, 4,
                                 R_LADDER), model.C_ADC)


def test_tap_loop_at_code_0_is_the_fitted_loop():
    freq = sweep()
    assert np.allclose(model.tap_loop(freq, TRUE, model.C_ADC, 1e-12, TAPS, 0,
                                      R_LADDER),
                       model.loop_gain(freq, TRUE, model.C_ADC))


def test_tap_node_known_answer():
    # R0 = 30 kohm and R4 = 6.7 kohm with 200 fF: the pole moves from
    # 26.5 MHz to 119 MHz, which adds phase margin at 24 dB
    assert model.tap_resistance(0.5, R_LADDER) == pytest.approx(30e3)
    for c_in in (0.1e-12, 0.2e-12, 0.4e-12):
        found, rms = model.fit_tap_node(TRUE, code4_sweep(c_in), TAPS, 4,
                                        R_LADDER)
        assert found == pytest.approx(c_in, rel=0.02)
        assert rms < 1e-3
    freq = sweep()
    plain = model.loop_gain(freq, TRUE, model.C_ADC) * TAPS[4] / TAPS[0]
    moved = code4_sweep()[1]
    k = np.argmin(np.abs(freq - 3e6))
    assert np.angle(moved[k]) > np.angle(plain[k])


def test_tap_node_refuses_a_garbled_sweep():
    freq, response, c_load = code4_sweep()
    with pytest.raises(data.MeasureError):
        model.fit_tap_node(TRUE, (freq[::-1], response, c_load), TAPS, 4,
                           R_LADDER)
    with pytest.raises(data.MeasureError):
        model.fit_tap_node(TRUE, (freq, np.where(freq > 1e5, np.nan, response),
                                  c_load), TAPS, 4, R_LADDER)
    with pytest.raises(data.MeasureError, match="unity"):
        model.fit_tap_node(TRUE, (freq, np.full(len(freq), 2 + 0j), c_load),
                           TAPS, 4, R_LADDER)
    # a loop that the tap node cannot explain
    with pytest.raises(data.MeasureError, match="fit error"):
        model.fit_tap_node(TRUE, (freq, response * np.exp(1j * freq / 2e6),
                                  c_load), TAPS, 4, R_LADDER)


def test_crossover_of_an_integrator():
    # one pole far below crossover: T = T0 f_p1 / (j f), so f_c = T0 f_p1
    fit = {"T0": 1e4, "F_P1": 500.0, "F_Z": 1e12, "F_P3": 1e12,
           "R_OUT": 1e3, "C_OUT": 0.0, "F_Z2": 1e12, "F_P4": 1e12}
    f_c, margin = model.crossover(fit, 1e-15)
    assert f_c == pytest.approx(5e6, rel=0.01)
    assert margin == pytest.approx(90, abs=0.5)


def test_crossover_margin_falls_with_a_pole_at_crossover():
    fit = {"T0": 1e4, "F_P1": 500.0, "F_Z": 1e12, "F_P3": 5e6,
           "R_OUT": 1e3, "C_OUT": 0.0, "F_Z2": 1e12, "F_P4": 1e12}
    f_c, margin = model.crossover(fit, 1e-15)
    # |T| = 1 where (f/5e6) sqrt(1 + (f/5e6)^2) = 1
    assert f_c == pytest.approx(5e6 * math.sqrt((math.sqrt(5) - 1) / 2), rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.786)), abs=0.5)


def test_crossover_refuses_a_loop_that_never_crosses():
    fit = {"T0": 0.5, "F_P1": 500.0, "F_Z": 1e12, "F_P3": 1e12,
           "R_OUT": 1e3, "C_OUT": 0.0, "F_Z2": 1e12, "F_P4": 1e12}
    with pytest.raises(data.MeasureError):
        model.crossover(fit, 1e-15)


def test_step_fields_select_one_code():
    fields = model.step_fields(4, 0.015774, 6e-6, "code4_step.dat")
    assert [fields[f"sel{k}"] for k in range(5)] == ["lo_s"] * 4 + ["hi_s"]
    assert float(fields["low"]) == pytest.approx(0.584226)
    assert float(fields["high"]) == pytest.approx(0.615774)
    assert float(fields["stop"]) == pytest.approx(6e-6)
    assert fields["out"] == "code4_step.dat"


def test_steps_give_a_one_volt_output_step():
    # each input moves by twice its half step, both inputs together by four
    for code, swing, _, _ in model.STEPS:
        gain = 10 ** (6 * code / 20)
        assert 4 * swing * gain == pytest.approx(1.0)


def test_step_template_takes_every_field():
    text = model.fill(model.STEP, header="h.spice", cells="",
                      **model.step_fields(0, 0.25, 4e-6, "code0_step.dat"))
    assert "rs0   hi_s ctl_sel0" in text and "rs4   lo_s ctl_sel4" in text
    assert "pwl(0 0.35 1.5u 0.35 1.501u 0.85)" in text
    assert "wrdata code0_step.dat" in text
    with pytest.raises(data.MeasureError):
        model.fill(model.STEP, header="h.spice", cells="")


def test_rc_zero_is_not_half_of_a_doublet():
    # spare pair at 300 kHz, Rc zero at 1.9 MHz, in both orders
    fit = dict(TRUE, F_Z=0.315e6, F_P3=0.2995e6, F_Z2=1.93e6, F_P4=22e6)
    for named in (fit, dict(fit, F_Z=1.93e6, F_Z2=0.315e6)):
        result = model.name_zeros(named)
        assert result["F_Z"] == pytest.approx(1.93e6)
        assert result["F_Z2"] == pytest.approx(0.315e6)
        assert (result["F_P3"], result["F_P4"]) == (0.2995e6, 22e6)


def test_rc_zero_is_the_lower_zero_without_a_doublet():
    fit = dict(TRUE, F_Z=60e6, F_Z2=1.7e6, F_P3=200e6, F_P4=14e6)
    result = model.name_zeros(fit)
    assert (result["F_Z"], result["F_Z2"]) == (1.7e6, 60e6)
    assert (result["F_P3"], result["F_P4"]) == (14e6, 200e6)


def test_rc_zero_found_in_a_fit_with_a_low_doublet():
    # a nearly cancelling pair below crossover changes the loop gain by under
    # 2%, so the fit may place its spare pair there
    truth = dict(TRUE, F_Z2=0.315e6, F_P4=0.2995e6)
    fit, _ = model.fit_loop(loads(truth))
    assert fit["F_Z"] == pytest.approx(TRUE["F_Z"], rel=0.1)
