# ----------------------------------------------------------------------
# test_measure_poles.py  Tests of the Rc zero, pole fit and input node
# ----------------------------------------------------------------------
import math
import pathlib
import shlex
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import data, poles  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "circuits" / "pga_ota.spice"
EXTRACTED = CASES / "poles_extracted.spice"
TWO_PI = 2 * math.pi
AT = 700e-9

# closed loop with a slow real pole next to its zero
SLOW = -TWO_PI * 1.6e6
SLOW_ZERO = -TWO_PI * 1.45e6
PAIR = TWO_PI * 7e6 * (-0.7 + 1j * math.sqrt(1 - 0.7 ** 2))
FAST = -TWO_PI * 40e6
RIGHT_ZERO = TWO_PI * 400e6

# device values of the end-to-end runs: Rc 10 + 2.5 kohm, 1/gm2 6.25 kohm
PROBE_VALUES = {"gds": 1e-4, "gm": 1.6e-4, "r_dc": 2.5e3, "capacitance": 16e-12}
RC_ZERO_HZ = 1 / (TWO_PI * 16e-12 * 6.25e3)


def response(freq, gain, poles_list, zeros):
    s = TWO_PI * 1j * np.asarray(freq)
    result = gain * np.ones(len(s), complex)
    for zero in zeros:
        result *= 1 - s / zero
    for pole in poles_list:
        result /= 1 - s / pole
    return result


def step_term(gain, poles_list, zeros, pole, at):
    """Step term of one pole of gain prod(1 - s/z) / prod(1 - s/p)."""
    term = -gain * np.prod([1 - pole / zero for zero in zeros])
    term /= np.prod([1 - pole / other for other in poles_list if other != pole])
    return term * np.exp(pole * at)


def closed_loop(freq):
    return response(freq, 1.0, [SLOW, PAIR, PAIR.conjugate(), FAST],
                    [SLOW_ZERO, RIGHT_ZERO])


def sweep(start=1e3, stop=100e6, per_decade=40):
    count = round(per_decade * math.log10(stop / start)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def write_sweep(path, freq, values, name="h"):
    lines = [f"frequency {name} {name}"] + [
        f"{f:.12e} {value.real:.12e} {value.imag:.12e}"
        for f, value in zip(freq, values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def read_cell(path, cell="pga_ota"):
    text = pathlib.Path(path).read_text()
    return poles.devices(poles.subcircuits(text, str(path)), cell, str(path))


def names(devices):
    return sorted(device.name for device in devices)


# ----------------------------------------------------------------------
# Rc zero
# ----------------------------------------------------------------------

def test_rc_zero_formula():
    assert poles.rc_zero_hz(10e3, 2.5e3, 6.25e3, 16e-12) == pytest.approx(
        RC_ZERO_HZ, rel=1e-12)
    assert RC_ZERO_HZ == pytest.approx(1.5915e6, rel=1e-4)


def test_rc_zero_right_half_plane_is_negative():
    assert poles.rc_zero_hz(4e3, 1e3, 6.25e3, 16e-12) == pytest.approx(
        -1 / (TWO_PI * 16e-12 * 1.25e3))


def test_rc_zero_at_infinity_fails():
    with pytest.raises(data.MeasureError, match="infinity"):
        poles.rc_zero_hz(5e3, 1.25e3, 6.25e3, 16e-12)


# ----------------------------------------------------------------------
# Finder
# ----------------------------------------------------------------------

def test_finder_schematic():
    halves = poles.compensation(read_cell(SCHEMATIC))
    found = [(half.node1, half.node2, names(half.triodes), names(half.stage2),
              [names(group) for group in half.resistors], names(half.capacitors))
             for half in halves]
    assert found == [
        ("n1a", "n2a", ["xmza"], ["xm5a"], [["xrza"]], ["xcc2a"]),
        ("n1b", "n2b", ["xmzb"], ["xm5b"], [["xrzb"]], ["xcc2b"])]
    assert poles.probes(halves, "xota")[:4] == [
        "@n.xota.xmza.nsg13_lv_nmos[gds]", "@n.xota.xm5a.nsg13_lv_pmos[gm]",
        "@n.xota.xrza.nr1[r_dc]", "@c.xota.xcc2a.c1[capacitance]"]


def test_finder_extracted():
    halves = poles.compensation(read_cell(EXTRACTED))
    a, b = halves
    assert (a.node1, a.node2) == ("xcore_n1a", "xcore_n2a")
    assert names(a.triodes) == ["x5"]
    assert names(a.stage2) == ["x3", "x9"]
    assert [names(group) for group in a.resistors] == [["x6"], ["x7"]]
    assert names(a.capacitors) == ["cw0", "x10", "x8"]
    assert (b.node1, b.node2) == ("xcore_n1b", "xcore_n2b")
    assert names(b.stage2) == ["x14"]
    assert [names(group) for group in b.resistors] == [["x17"]]
    assert names(b.capacitors) == ["x18"]


def test_parts_sum_fingers_segments_and_plates():
    halves = poles.compensation(read_cell(EXTRACTED))
    values = {}
    for half in halves:
        for device in half.triodes:
            values[poles.probe(device, "xota", "gds")] = 1e-4
        for device in half.stage2:
            values[poles.probe(device, "xota", "gm")] = 8e-5
        for group in half.resistors:
            for device in group:
                values[poles.probe(device, "xota", "r_dc")] = 1.25e3
        for device in half.capacitors:
            if device.model != "c":
                values[poles.probe(device, "xota", "capacitance")] = 8e-12
    triode, rppd, inverse_gm2, cc2 = poles.rc_parts(halves[0], "xota", values)
    assert triode == pytest.approx(10e3)
    assert rppd == pytest.approx(2.5e3)
    assert inverse_gm2 == pytest.approx(6.25e3)
    assert cc2 == pytest.approx(16e-12 + 16.8e-15)

    # half b has one finger, one segment and one plate
    triode, rppd, inverse_gm2, cc2 = poles.rc_parts(halves[1], "xota", values)
    assert (triode, rppd, inverse_gm2, cc2) == pytest.approx(
        (10e3, 1.25e3, 12.5e3, 8e-12))


def test_finder_nested_subcircuits():
    text = """
.subckt half n1 n2 vrc vdd vss
xmz n1 vrc z1 vss sg13_lv_nmos w=5u l=1u
xr z1 z2 vss rppd w=1u l=10u b=0
xc z2 n2 cap_cmim w=105u l=105u
cw z2 n2 c=3f
xm5 n2 n1 vdd vdd sg13_lv_pmos w=16u l=1u ng=2
.ends half
.subckt pga_ota vip vin outp outn vcmfb vbn vbnc1 vbnc vrc vdd vss
xhalfa n1a n2a vrc vdd vss half
xhalfb n1b n2b vrc vdd vss half
.ends pga_ota
"""
    cells = poles.subcircuits(text, "nested")
    halves = poles.compensation(poles.devices(cells, "pga_ota", "nested"))
    assert [(half.node1, half.node2) for half in halves] == [
        ("n1a", "n2a"), ("n1b", "n2b")]
    assert poles.probe(halves[0].resistors[0][0], "xota", "r_dc") == \
        "@n.xota.xhalfa.xr.nr1[r_dc]"
    plates = sorted(halves[1].capacitors, key=lambda device: device.name)
    assert [(device.name, device.value) for device in plates] == [
        ("xhalfb.cw", pytest.approx(3e-15)), ("xhalfb.xc", None)]
    assert poles.probe(plates[1], "xota", "capacitance") == \
        "@c.xota.xhalfb.xc.c1[capacitance]"


def test_find_net_prefix():
    assert poles.find_net({"xota_vrc", "vdd"}, "vrc") == "xota_vrc"
    assert poles.find_net({"vrc", "xota_vrc"}, "vrc") == "vrc"
    with pytest.raises(data.MeasureError, match="2 matches"):
        poles.find_net({"a_vrc", "b_vrc"}, "vrc")
    with pytest.raises(data.MeasureError, match="0 matches"):
        poles.find_net({"vdd"}, "vrc")


def remove_lines(text, *starts):
    return "\n".join(line for line in text.splitlines()
                     if not line.startswith(starts)) + "\n"


@pytest.mark.parametrize("starts, message", [
    (("XMza",), "two halves"),
    (("XM5a",), "no single end"),
    (("XCc2a",), "resistor branches"),
    (("XRza",), "resistor branches"),
])
def test_finder_missing_device_fails(starts, message):
    text = remove_lines(SCHEMATIC.read_text(), *starts)
    with pytest.raises(data.MeasureError, match=message):
        poles.compensation(poles.devices(
            poles.subcircuits(text, "cut"), "pga_ota", "cut"))


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt pga_ota"),
    ("+ w=1u\n", "continues no statement"),
    (".subckt pga_ota a b\nx1 a b c sg13_lv_nmos\n", "has no .ends"),
    (".subckt pga_ota a b\n.subckt inner a\n", "inside pga_ota"),
    (".ends\n", "closes no"),
    (".subckt pga_ota a\n.ends\n.subckt pga_ota a\n.ends\n", "defined twice"),
    (".subckt pga_ota a b c\nx1 a b c sg13_lv_nmos\n.ends\n", "four nets"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(data.MeasureError, match=message):
        poles.devices(poles.subcircuits(text, "bad"), "pga_ota", "bad")


# ----------------------------------------------------------------------
# Rational fit
# ----------------------------------------------------------------------

def test_fit_recovers_slow_pole_and_share():
    freq = sweep()
    fitted = poles.fit(freq, closed_loop(freq), 1e-5)
    decay, ringing, share = poles.slow_pole(*fitted[:3], AT)
    expected = abs(step_term(1.0, [SLOW, PAIR, PAIR.conjugate(), FAST],
                             [SLOW_ZERO, RIGHT_ZERO], SLOW, AT)) * 100
    assert decay == pytest.approx(-SLOW / TWO_PI, rel=1e-3)
    assert ringing == 0
    assert share == pytest.approx(expected, rel=1e-2)
    assert 1e-4 < share < 1e-1
    assert fitted[3] <= 1e-5


def test_fit_reports_a_slow_complex_pair():
    # 2 MHz with 0.4 damping: the pair is the slow term, at its envelope
    pair = TWO_PI * 2e6 * (-0.4 + 1j * math.sqrt(1 - 0.4 ** 2))
    all_poles = [pair, pair.conjugate(), FAST]
    freq = sweep()
    fitted = poles.fit(freq, response(freq, 1.0, all_poles, [RIGHT_ZERO]), 1e-5)
    decay, ringing, share = poles.slow_pole(*fitted[:3], AT)
    expected = 2 * abs(step_term(1.0, all_poles, [RIGHT_ZERO], pair, AT)) * 100
    assert decay == pytest.approx(-pair.real / TWO_PI, rel=1e-3)
    assert ringing == pytest.approx(pair.imag / TWO_PI, rel=1e-3)
    assert share == pytest.approx(expected, rel=1e-2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slow_pole_picks_the_largest_term(order):
    # the 3 MHz pole's larger residue outweighs its faster decay at 700 ns
    pole = np.array([-TWO_PI * 1e6, -TWO_PI * 3e6], complex)
    residue = pole * np.array([-1e-3, -10.0])
    decay, _, share = poles.slow_pole(pole[list(order)], residue[list(order)],
                                      1 - 1e-3 - 10, AT)
    assert decay == pytest.approx(3e6)
    assert share == pytest.approx(10 * math.exp(-TWO_PI * 3e6 * AT) * 100)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slow_pole_picks_the_slower_of_equal_residues(order):
    pole = np.array([-TWO_PI * 1e6, -TWO_PI * 3e6], complex)
    residue = -pole * 0.5
    decay, _, _ = poles.slow_pole(pole[list(order)], residue[list(order)], 0.0, AT)
    assert decay == pytest.approx(1e6)


def test_fit_needs_the_tolerance():
    freq = sweep()
    with pytest.raises(data.MeasureError, match="no rational fit within"):
        poles.fit(freq, closed_loop(freq) * (1 + 1e-3 * np.cos(freq / 1e4)), 1e-5)


def test_fit_resolves_a_narrow_doublet():
    # 200 kHz doublet 2e-6 apart, the only slow term at 700 ns
    doublet = -TWO_PI * 200e3
    all_poles = [doublet, PAIR, PAIR.conjugate(), FAST]
    zeros = [doublet * (1 + 2e-6)]
    freq = sweep()
    fitted = poles.fit(freq, response(freq, 1.0, all_poles, zeros), 1e-5)
    decay, _, share = poles.slow_pole(*fitted[:3], AT)
    expected = abs(step_term(1.0, all_poles, zeros, doublet, AT)) * 100
    assert decay == pytest.approx(200e3, rel=1e-3)
    assert share == pytest.approx(expected, rel=1e-2)


@pytest.mark.xfail(strict=True, reason="a doublet that moves the response by "
                   "less than the fit tolerance is left out when a lower order "
                   "meets it; its step term is then below that tolerance too")
def test_fit_resolves_a_doublet_below_the_tolerance():
    doublet = -TWO_PI * 200e3
    freq = sweep()
    fitted = poles.fit(freq, response(freq, 1.0, [doublet, SLOW, FAST],
                                      [doublet * (1 + 5e-6), SLOW_ZERO]), 1e-5)
    assert np.min(np.abs(fitted[0] - doublet)) < 1e-2 * abs(doublet)


# ----------------------------------------------------------------------
# Input node
# ----------------------------------------------------------------------

def node_sweeps(c_ota=150e-15, c_ladder=135e-15, r_tap=30e3):
    freq = sweep(100e3, 10e6, 10)
    omega = TWO_PI * freq
    return ((freq, 1e-10 + 1j * omega * c_ota),
            (freq, 1 / r_tap + 1j * omega * c_ladder))


def test_input_node_known_answer():
    c_ota, c_ladder, r_tap, pole = poles.input_node(*node_sweeps(), 1e6)
    assert c_ota == pytest.approx(150e-15)
    assert c_ladder == pytest.approx(135e-15)
    assert r_tap == pytest.approx(30e3)
    assert pole == pytest.approx(1 / (TWO_PI * 30e3 * 285e-15))


def test_input_node_sign_fails():
    ota, ladder = node_sweeps()
    with pytest.raises(data.MeasureError, match="OTA input capacitance"):
        poles.input_node((ota[0], -ota[1]), ladder, 1e6)
    with pytest.raises(data.MeasureError, match="ladder conductance"):
        poles.input_node(ota, (ladder[0], -ladder[1].conjugate()), 1e6)


def test_input_node_outside_sweep_fails():
    with pytest.raises(data.MeasureError, match="outside the sweep"):
        poles.input_node(*node_sweeps(), 20e6)


# ----------------------------------------------------------------------
# Command, with a stand-in simulator
# ----------------------------------------------------------------------

FAKE_SIMULATOR = """import pathlib, shutil, sys
source = pathlib.Path(sys.argv[1])
for path in source.iterdir():
    if path.name != "log.txt":
        shutil.copy(path, ".")
log = source / "log.txt"
if log.exists():
    print(log.read_text(), end="")
sys.exit(int(sys.argv[2]))
"""


def simulator(tmp_path, status=0, **files):
    """A command that copies files into the run folder, as ngspice would."""
    source = tmp_path / "source"
    source.mkdir()
    for name, text in files.items():
        (source / name.replace("_", ".")).write_text(text)
    script = tmp_path / "fake_simulator.py"
    script.write_text(FAKE_SIMULATOR)
    return " ".join(shlex.quote(str(part)) for part in
                    (sys.executable, script, source, status))


def good_files(tmp_path):
    halves = poles.compensation(read_cell(SCHEMATIC))
    lines = [f"{expression} = {PROBE_VALUES[expression[expression.index('[') + 1:-1]]:.12e}"
             for expression in poles.probes(halves, "xota")]
    freq = sweep()
    ota, ladder = node_sweeps()
    return {"op_txt": "\n".join(lines) + "\n",
            "closed_dat": write_sweep(tmp_path / "c", freq, closed_loop(freq)).read_text(),
            "ota_dat": write_sweep(tmp_path / "o", *ota, "y").read_text(),
            "ladder_dat": write_sweep(tmp_path / "l", *ladder, "y").read_text()}


def command(tmp_path, simulator_command, netlist=SCHEMATIC):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return ["--netlist", str(netlist), "--header", str(header), "--dir",
            str(folder), "--simulator", simulator_command]


def figures(capsys, args):
    code = data.run(poles.main, args)
    output = capsys.readouterr()
    assert code == 0, output.err
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.out.splitlines())}


def failure(capsys, args):
    code = data.run(poles.main, args)
    output = capsys.readouterr()
    assert code != 0
    assert output.out == ""
    return output.err


def test_command_known_answer(capsys, tmp_path):
    fake = simulator(tmp_path, **good_files(tmp_path))
    result = figures(capsys, command(tmp_path, fake))
    assert result["rc_triode_kohm"] == pytest.approx(10)
    assert result["rc_rppd_kohm"] == pytest.approx(2.5)
    assert result["inv_gm2_kohm"] == pytest.approx(6.25)
    assert result["cc2_pf"] == pytest.approx(16)
    assert result["rc_zero_mhz"] == pytest.approx(RC_ZERO_HZ / 1e6, rel=1e-6)
    assert result["slow_pole_mhz"] == pytest.approx(1.6, rel=1e-3)
    assert result["slow_pole_imag_mhz"] == 0
    assert result["fit_err_pct"] <= 1e-3
    assert result["input_node_ff"] == pytest.approx(285, rel=1e-6)
    assert result["tap_kohm"] == pytest.approx(30, rel=1e-6)
    assert result["tap_pole_mhz"] == pytest.approx(
        1 / (TWO_PI * 30e3 * 285e-15) / 1e6, rel=1e-6)

    deck = (tmp_path / "run" / "poles.sp").read_text()
    assert f".include {SCHEMATIC}" in deck
    assert "print @n.xota.xmza.nsg13_lv_nmos[gds] > op.txt" in deck
    assert "${" not in deck


def test_command_prefix(capsys, tmp_path):
    fake = simulator(tmp_path, **good_files(tmp_path))
    result = figures(capsys, command(tmp_path, fake) + ["--prefix", "p_"])
    assert set(result) >= {"p_rc_zero_mhz", "p_slow_residue_pct", "p_tap_pole_mhz"}


def test_command_simulator_fails(capsys, tmp_path):
    fake = simulator(tmp_path, status=1, **good_files(tmp_path))
    assert "exited with status 1" in failure(capsys, command(tmp_path, fake))


def test_command_error_in_log_fails(capsys, tmp_path):
    fake = simulator(tmp_path, log_txt="Error: no such vector x\n",
                     **good_files(tmp_path))
    assert "no such vector" in failure(capsys, command(tmp_path, fake))


def test_command_aborted_run_fails(capsys, tmp_path):
    fake = simulator(tmp_path, log_txt="doAnalyses: iteration limit reached\n"
                     "run simulation(s) aborted\n", **good_files(tmp_path))
    assert "iteration limit" in failure(capsys, command(tmp_path, fake))


def test_command_no_output_fails(capsys, tmp_path):
    fake = simulator(tmp_path)
    assert "op.txt: no such file" in failure(capsys, command(tmp_path, fake))


def test_command_stale_output_is_removed(capsys, tmp_path):
    files = good_files(tmp_path)
    del files["closed_dat"]
    args = command(tmp_path, simulator(tmp_path, **files))
    (tmp_path / "run" / "closed.dat").write_text(good_files(tmp_path)["closed_dat"])
    assert "closed.dat: no such file" in failure(capsys, args)


def test_command_missing_probe_fails(capsys, tmp_path):
    files = good_files(tmp_path)
    files["op_txt"] = "\n".join(line for line in files["op_txt"].splitlines()
                                if "xrzb" not in line) + "\n"
    assert "no r_dc for xrzb" in failure(
        capsys, command(tmp_path, simulator(tmp_path, **files)))


def test_command_garbled_probe_fails(capsys, tmp_path):
    files = good_files(tmp_path)
    files["op_txt"] = files["op_txt"].replace("= 1.6", "= nan", 1)
    assert "not 'name = number'" in failure(
        capsys, command(tmp_path, simulator(tmp_path, **files)))


def test_command_garbled_sweep_fails(capsys, tmp_path):
    files = good_files(tmp_path)
    files["closed_dat"] = files["closed_dat"].replace("e+03 ", "e+03 x", 1)
    assert "not numeric" in failure(
        capsys, command(tmp_path, simulator(tmp_path, **files)))


def test_command_missing_netlist_fails(capsys, tmp_path):
    args = command(tmp_path, simulator(tmp_path, **good_files(tmp_path)),
                   netlist=tmp_path / "none.spice")
    assert "no such file" in failure(capsys, args)


def test_command_needs_netlist(capsys, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    args = command(tmp_path, "ngspice")[2:]
    assert "$SIGNOFF_NETLIST" in failure(capsys, args)


def test_command_device_not_found_fails(capsys, tmp_path):
    netlist = tmp_path / "cut.spice"
    netlist.write_text(remove_lines(SCHEMATIC.read_text(), "XCc2b"))
    args = command(tmp_path, simulator(tmp_path, **good_files(tmp_path)),
                   netlist=netlist)
    assert "resistor branches" in failure(capsys, args)
    assert not (tmp_path / "run" / "poles.sp").exists()


def test_log_singular_matrix_solved_by_stepping_passes():
    text = ("Note: Starting dynamic gmin stepping\n"
            "Warning: singular matrix:  check node xota.net_1\n\n"
            "Note: Starting dynamic gmin stepping\n"
            "Note: Dynamic gmin stepping completed\n")
    assert poles.log_failure(text) is None


def test_log_singular_matrix_left_unsolved_fails():
    text = ("Warning: singular matrix:  check node xota.net_1\n\n"
            "Note: Starting dynamic gmin stepping\n"
            "Warning: Dynamic gmin stepping failed\n"
            "Note: Starting source stepping\n")
    assert poles.log_failure(text) == (1, "Warning: singular matrix:  check node xota.net_1")
    assert poles.log_failure("Warning: singular matrix:  check node x\n") == (
        1, "Warning: singular matrix:  check node x")


def test_log_errors_fail_whatever_follows():
    text = ("Note: Dynamic gmin stepping completed\n"
            "Error: singular matrix at node x\n"
            "Note: Dynamic gmin stepping completed\n")
    assert poles.log_failure(text)[0] == 2
    assert poles.log_failure("op simulation(s) aborted\n")[0] == 1
