# ----------------------------------------------------------------------
# poles.py  Rc zero, slow closed-loop pole and OTA input node
# ----------------------------------------------------------------------
import argparse
import math
import os
import pathlib
import re
import shlex
import string
import sys
from dataclasses import dataclass

import numpy as np

from measure import data

ROOT = pathlib.Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "poles.sp"
WIRING = ROOT / "benches" / "common" / "core_open.spice"
CIRCUITS = ROOT / "circuits"
STDCELLS = ("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
            "sg13g2_stdcell.spice")

OUTPUTS = ("op.txt", "closed.dat", "ota.dat", "ladder.dat")

# kit devices and the element that each wraps
MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p",
       "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
RESISTORS = {"rppd", "rhigh", "rsil"}
CAPACITORS = {"cap_cmim": "c1", "cap_rfcmim": "cmim"}

# fit
FIT_ORDERS = range(2, 21, 2)
FIT_ITERATIONS = 20
NESTING_LIMIT = 32
PATH_LIMIT = 64

# ngspice lines that void a run even when it exits 0
FATAL = re.compile(r"^\s*error|simulation\(s\) aborted|simulation interrupted|"
                   r"doanalyses|timestep too small|singular matrix",
                   re.IGNORECASE)
# A singular matrix on the first Newton try of an operating point, which
# gmin or source stepping then solves, is not a failed run. Without a global
# shunt it is met on the middle nodes of long extracted rhigh chains.
RECOVERED = re.compile(r"^\s*warning: singular matrix", re.IGNORECASE)
STEPPED = re.compile(r"stepping completed", re.IGNORECASE)


def log_failure(text):
    """First line of an ngspice log that shows a failed run, or None."""
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        if not FATAL.search(line):
            continue
        if RECOVERED.search(line):
            following = [later for later in lines[number:] if later.strip()][:3]
            if any(STEPPED.search(later) for later in following):
                continue
        return number, line.strip()
    return None


# ----------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"
                   r"(meg|mil|[tgkmunpfa])?[a-z]*$")


def value(text):
    """A SPICE number with an optional scale and unit (2.5f, 1e15, 10meg)."""
    match = VALUE.match(text)
    if not match:
        return None
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def statements(text, source):
    """Lower-case statements as (line number, tokens), continuations joined."""
    result = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$", raw)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not result:
                raise data.MeasureError(f"{source}: line {number} continues "
                                        "no statement")
            result[-1][1].append(line[1:])
            continue
        result.append((number, [line]))

    tokens = []
    for number, parts in result:
        line = re.sub(r"\s*=\s*", "=", " ".join(parts))
        line = re.sub(r"\{[^}]*\}|'[^']*'",
                      lambda match: re.sub(r"\s+", "", match.group(0)), line)
        tokens.append((number, line.split()))
    return tokens


@dataclass
class Subcircuit:
    name: str
    ports: list
    body: list


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple
    value: float = None


def subcircuits(text, source):
    cells = {}
    current = None
    for number, tokens in statements(text, source):
        key = tokens[0]
        if key == ".subckt":
            if current is not None:
                raise data.MeasureError(f"{source}: line {number} opens a "
                                        f".subckt inside {current.name}")
            if len(tokens) < 2:
                raise data.MeasureError(f"{source}: line {number} names no "
                                        "subcircuit")
            ports = []
            for token in tokens[2:]:
                if token == "params:" or "=" in token:
                    break
                ports.append(token)
            current = Subcircuit(tokens[1], ports, [])
        elif key == ".ends":
            if current is None:
                raise data.MeasureError(f"{source}: line {number} closes no "
                                        ".subckt")
            if current.name in cells:
                raise data.MeasureError(f"{source}: subcircuit {current.name} "
                                        "is defined twice")
            cells[current.name] = current
            current = None
        elif current is not None:
            current.body.append((number, tokens))
    if current is not None:
        raise data.MeasureError(f"{source}: .subckt {current.name} has no .ends")
    return cells


def instances(text, source):
    """Top-level X statements as (instance, subcircuit) pairs."""
    result = []
    depth = 0
    for _, tokens in statements(text, source):
        if tokens[0] == ".subckt":
            depth += 1
        elif tokens[0] == ".ends":
            depth -= 1
        elif depth == 0 and tokens[0].startswith("x"):
            words = [token for token in tokens if "=" not in token]
            result.append((words[0], words[-1]))
    return result


def devices(cells, name, source):
    """Every leaf element of a subcircuit, with nested subcircuits flattened.

    Nets inside a nested instance are named instance_net, as an extractor
    names a flattened net.
    """
    found = []

    def walk(cell, path, mapping, depth):
        def local(net):
            if net in mapping or net == "0" or not path:
                return mapping.get(net, net)
            return "_".join(path + (net,))

        for number, tokens in cell.body:
            letter = tokens[0][0]
            words = [token for token in tokens if "=" not in token]
            where = f"{source}: line {number}"
            if letter == "x":
                if len(words) < 3:
                    raise data.MeasureError(f"{where}: instance {words[0]} "
                                            "has no nets")
                model, nets = words[-1], tuple(local(net) for net in words[1:-1])
                if model in cells:
                    inner = cells[model]
                    if depth >= NESTING_LIMIT:
                        raise data.MeasureError(f"{where}: nesting deeper than "
                                                f"{NESTING_LIMIT}")
                    if len(nets) != len(inner.ports):
                        raise data.MeasureError(
                            f"{where}: {words[0]} gives {len(nets)} nets to "
                            f"{model}, which has {len(inner.ports)} ports")
                    walk(inner, path + (words[0],), dict(zip(inner.ports, nets)),
                         depth + 1)
                    continue
                if model in MOS and len(nets) != 4:
                    raise data.MeasureError(f"{where}: {model} {words[0]} "
                                            "needs four nets")
                if model in RESISTORS | set(CAPACITORS) and len(nets) < 2:
                    raise data.MeasureError(f"{where}: {model} {words[0]} "
                                            "needs two nets")
                found.append(Device(".".join(path + (words[0],)), model, nets))
            elif letter in "rc":
                if len(words) < 3:
                    raise data.MeasureError(f"{where}: {words[0]} has no nets")
                amount = value(words[3]) if len(words) > 3 else None
                for token in tokens[3:]:
                    if amount is None and token.startswith((f"{letter}=", "value=")):
                        amount = value(token.split("=", 1)[1])
                found.append(Device(".".join(path + (words[0],)), letter,
                                    (local(words[1]), local(words[2])), amount))

    cell = cells.get(name)
    if cell is None:
        raise data.MeasureError(f"{source}: no .subckt {name}")
    walk(cell, (), {port: port for port in cell.ports}, 0)
    return found


def find_net(nets, name):
    """A net by name, also when an extractor put a prefix before it."""
    if name in nets:
        return name
    matches = sorted(net for net in nets
                     if re.search(r"[_/.:]" + re.escape(name) + "$", net))
    if len(matches) != 1:
        raise data.MeasureError(f"net {name}: {len(matches)} matches "
                                f"({', '.join(matches) or 'none'})")
    return matches[0]


# ----------------------------------------------------------------------
# Compensation devices by their connections
# ----------------------------------------------------------------------

@dataclass
class Half:
    node1: str
    node2: str
    triodes: list
    stage2: list
    resistors: list
    capacitors: list


def _other(device, net):
    first, second = device.nets[:2] if device.model not in MOS else (
        device.nets[0], device.nets[2])
    return second if first == net else first


def _stage2(devices, net, vdd):
    return [device for device in devices
            if MOS.get(device.model) == "p" and device.nets[1] == net
            and vdd in (device.nets[0], device.nets[2])
            and device.nets[0] != device.nets[2]]


def _resistor_path(devices, start, node2):
    resistors = [device for device in devices if device.model in RESISTORS]
    capacitors = [device for device in devices if device.model in CAPACITORS]
    path, visited, net = [], {start}, start
    for _ in range(PATH_LIMIT):
        if any({*device.nets[:2]} == {net, node2} for device in capacitors):
            if not path:
                raise data.MeasureError(f"no resistor between {start} and "
                                        f"the capacitor to {node2}")
            return path, net
        onward = [device for device in resistors if net in device.nets[:2]
                  and _other(device, net) not in visited]
        ends = {_other(device, net) for device in onward}
        if len(ends) != 1:
            raise data.MeasureError(
                f"Rc path from {start}: {len(ends)} resistor branches at {net} "
                "and no kit capacitor to node 2")
        net = ends.pop()
        path.append(onward)
        visited.add(net)
    raise data.MeasureError(f"Rc path from {start} is longer than "
                            f"{PATH_LIMIT} resistors")


def compensation(devices):
    """Both halves' Rc, stage-2 PMOS and Cc2, found by their connections.

    The triode Rc device has its gate on vrc. Its end on node 1 is the one
    that drives the gate of a PMOS with a diffusion on vdd (stage 2), whose
    other diffusion is node 2. Kit resistors lead from the triode's other end
    to the net where a kit capacitor reaches node 2, and Cc2 is every
    capacitor between those two nets.
    """
    nets = {net for device in devices for net in device.nets}
    vdd = find_net(nets, "vdd")
    vrc = find_net(nets, "vrc")

    groups = {}
    for device in devices:
        if (MOS.get(device.model) == "n" and device.nets[1] == vrc
                and device.nets[0] != device.nets[2]):
            ends = frozenset((device.nets[0], device.nets[2]))
            groups.setdefault(ends, []).append(device)
    if len(groups) != 2:
        raise data.MeasureError(f"expected the triode Rc devices (NMOS, gate "
                                f"on {vrc}) of two halves, found {len(groups)} "
                                "net pairs")

    halves = []
    for ends, triodes in groups.items():
        nodes = sorted(net for net in ends if _stage2(devices, net, vdd))
        if len(nodes) != 1:
            raise data.MeasureError(
                f"triode Rc between {' and '.join(sorted(ends))}: no single "
                "end drives a stage-2 PMOS (gate on it, diffusion on vdd)")
        node1 = nodes[0]
        stage2 = _stage2(devices, node1, vdd)
        drains = {_other(device, vdd) for device in stage2}
        if len(drains) != 1:
            raise data.MeasureError(f"stage-2 PMOS on {node1} drive "
                                    f"{len(drains)} nets")
        node2 = drains.pop()
        start = next(iter(ends - {node1}))
        resistors, plate = _resistor_path(devices, start, node2)
        capacitors = [device for device in devices
                      if (device.model in CAPACITORS or device.model == "c")
                      and {*device.nets[:2]} == {plate, node2}]
        halves.append(Half(node1, node2, triodes, stage2, resistors, capacitors))
    return sorted(halves, key=lambda half: half.node1)


# ----------------------------------------------------------------------
# Operating-point probes
# ----------------------------------------------------------------------

def probe(device, instance, quantity):
    """The ngspice expression for one quantity of a kit device."""
    path = f"{instance}.{device.name}"
    if device.model in MOS:
        return f"@n.{path}.n{device.model}[{quantity}]"
    if device.model in RESISTORS:
        return f"@n.{path}.nr1[{quantity}]"
    if device.model in CAPACITORS:
        return f"@c.{path}.{CAPACITORS[device.model]}[{quantity}]"
    raise data.MeasureError(f"{device.name}: {device.model} has no "
                            f"{quantity} probe")


def probes(halves, instance):
    result = []
    for half in halves:
        result += [probe(device, instance, "gds") for device in half.triodes]
        result += [probe(device, instance, "gm") for device in half.stage2]
        result += [probe(device, instance, "r_dc")
                   for group in half.resistors for device in group]
        result += [probe(device, instance, "capacitance")
                   for device in half.capacitors if device.model != "c"]
    return result


def read_probes(path):
    text = data.read_text(path)
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.match(r"^\s*(\S+)\s+=\s+(\S+)\s*$", line)
        amount = value(match.group(2).lower()) if match else None
        if amount is None or not math.isfinite(amount):
            raise data.MeasureError(f"{path}: line {number} is not "
                                    "'name = number'")
        values[match.group(1).lower()] = amount
    return values


def rc_parts(half, instance, values):
    """Triode and rppd parts of Rc, 1/gm2 and Cc2 of one half."""
    def get(device, quantity):
        key = probe(device, instance, quantity)
        if key not in values:
            raise data.MeasureError(f"the simulator gave no {quantity} for "
                                    f"{device.name} ({key})")
        return values[key]

    def positive(name, amount):
        if not amount > 0:
            raise data.MeasureError(f"{name} of half {half.node1} is "
                                    f"{amount:g}, not positive")
        return amount

    gds = positive("triode gds", sum(get(device, "gds") for device in half.triodes))
    gm2 = positive("stage-2 gm", sum(get(device, "gm") for device in half.stage2))
    rppd = 0.0
    for group in half.resistors:
        conductance = sum(1 / positive("resistance", get(device, "r_dc"))
                          for device in group)
        rppd += 1 / conductance
    cc2 = 0.0
    for device in half.capacitors:
        if device.model == "c":
            if device.value is None:
                raise data.MeasureError(f"capacitor {device.name} has no value")
            cc2 += device.value
        else:
            cc2 += get(device, "capacitance")
    return 1 / gds, rppd, 1 / gm2, positive("Cc2", cc2)


def rc_zero_hz(triode, rppd, inverse_gm2, cc2):
    """f_z = 1/(2 pi Cc2 (Rc - 1/gm2)); negative for a right-half-plane zero."""
    difference = triode + rppd - inverse_gm2
    if difference == 0:
        raise data.MeasureError("Rc equals 1/gm2, so the zero is at infinity")
    return 1 / (2 * math.pi * cc2 * difference)


# ----------------------------------------------------------------------
# Rational fit (vector fitting)
# ----------------------------------------------------------------------

def _sort_poles(poles):
    """Real poles, then complex pairs with the positive imaginary part first."""
    result = []
    for pole in poles:
        if abs(pole.imag) <= 1e-9 * abs(pole):
            result.append(complex(pole.real, 0))
        elif pole.imag > 0:
            result += [pole, pole.conjugate()]
    return np.array(result)


def _basis(s, poles):
    columns, k = [], 0
    while k < len(poles):
        pole = poles[k]
        if pole.imag == 0:
            columns.append(1 / (s - pole))
            k += 1
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
            k += 2
    return np.array(columns).T


def _least_squares(columns, target):
    matrix = np.vstack([columns.real, columns.imag])
    right = np.concatenate([target.real, target.imag])
    scale = np.linalg.norm(matrix, axis=0)
    scale[scale == 0] = 1
    return np.linalg.lstsq(matrix / scale, right, rcond=None)[0] / scale


def vector_fit(freq, response, order, iterations=FIT_ITERATIONS):
    """Poles, residues (rad/s) and constant of a fit with `order` poles.

    The fit minimises the relative error. Poles that land in the right half
    plane are reflected while they relocate, so an unstable response shows
    as a bad fit and not as a right-half-plane pole.
    """
    scale = 2 * math.pi * math.sqrt(freq[0] * freq[-1])
    s = 2j * math.pi * freq / scale
    weight = 1 / np.abs(response)
    band = np.logspace(math.log10(s[0].imag), math.log10(s[-1].imag), order // 2)
    poles = _sort_poles(np.concatenate([-band / 100 + 1j * band,
                                        [-s[-1].imag] * (order % 2)]))

    for _ in range(iterations):
        basis = _basis(s, poles)
        count = basis.shape[1]
        columns = np.hstack([basis, np.ones((len(s), 1)),
                             -response[:, None] * basis]) * weight[:, None]
        solution = _least_squares(columns, response * weight)
        sigma = solution[count + 1:]

        state = np.zeros((count, count))
        feed = np.zeros(count)
        k = 0
        while k < count:
            pole = poles[k]
            if pole.imag == 0:
                state[k, k], feed[k] = pole.real, 1
                k += 1
            else:
                state[k:k + 2, k:k + 2] = [[pole.real, pole.imag],
                                           [-pole.imag, pole.real]]
                feed[k] = 2
                k += 2
        moved = np.linalg.eigvals(state - np.outer(feed, sigma))
        poles = _sort_poles(np.where(moved.real > 0, -moved.conjugate(), moved))

    basis = _basis(s, poles)
    count = basis.shape[1]
    solution = _least_squares(
        np.hstack([basis, np.ones((len(s), 1))]) * weight[:, None],
        response * weight)
    residues, k = [], 0
    while k < count:
        if poles[k].imag == 0:
            residues.append(complex(solution[k]))
            k += 1
        else:
            residue = complex(solution[k], solution[k + 1])
            residues += [residue, residue.conjugate()]
            k += 2
    return poles * scale, np.array(residues) * scale, solution[count]


def model(freq, poles, residues, constant):
    s = 2j * math.pi * np.asarray(freq)
    return (residues / (s[:, None] - poles)).sum(axis=1) + constant


def fit(freq, response, tolerance):
    """The lowest-order fit whose worst relative error is within tolerance."""
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise data.MeasureError("frequencies must be positive and increasing")
    if np.any(response == 0):
        raise data.MeasureError("the response is zero at some frequency")

    best = None
    for order in FIT_ORDERS:
        if 2 * len(freq) < 2 * order + 1:
            break
        with np.errstate(all="ignore"):
            try:
                poles, residues, constant = vector_fit(freq, response, order)
            except np.linalg.LinAlgError:
                continue
            error = np.max(np.abs(model(freq, poles, residues, constant) - response)
                           / np.abs(response))
        if not math.isfinite(error):
            continue
        if best is None or error < best[0]:
            best = (error, order)
        if error <= tolerance:
            return poles, residues, constant, error, order
    if best is None:
        raise data.MeasureError("no rational fit could be made")
    raise data.MeasureError(f"no rational fit within {tolerance * 100:g}%; the "
                            f"best is {best[0] * 100:.3g}% at order {best[1]}")


def slow_pole(poles, residues, constant, at):
    """The pole, or conjugate pair, whose step term is largest at time `at`.

    Returns its decay rate -Re(p)/2 pi and |Im(p)|/2 pi in Hz, and the term
    as a share of the final value in percent. A pair's term is taken at its
    envelope, 2 |r/p| exp(Re(p) t).
    """
    final = constant - np.sum(residues / poles)
    if abs(final) == 0 or abs(final.imag) > 1e-6 * abs(final):
        raise data.MeasureError("the fitted response has no real DC gain")
    count = np.where(poles.imag > 0, 2, 1)
    terms = count * np.abs(residues / poles) * np.exp(poles.real * at)
    terms[poles.imag < 0] = -1
    k = int(np.argmax(terms))
    return (-poles[k].real / (2 * math.pi), abs(poles[k].imag) / (2 * math.pi),
            terms[k] / abs(final.real) * 100)


# ----------------------------------------------------------------------
# Input node
# ----------------------------------------------------------------------

def admittance(freq, response, at):
    """Conductance and capacitance of an admittance sweep at one frequency."""
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise data.MeasureError("frequencies must be positive and increasing")
    if not freq[0] <= at <= freq[-1]:
        raise data.MeasureError(f"{at:g} Hz lies outside the sweep "
                                f"({freq[0]:g} to {freq[-1]:g} Hz)")
    log_freq = np.log10(freq)
    conductance = np.interp(math.log10(at), log_freq, response.real)
    capacitance = np.interp(math.log10(at), log_freq,
                            response.imag / (2 * math.pi * freq))
    return conductance, capacitance


def input_node(ota, ladder, at):
    """OTA and ladder capacitance at vip, tap resistance and tap pole."""
    _, c_ota = admittance(*ota, at)
    g_ladder, c_ladder = admittance(*ladder, at)
    for name, amount in (("OTA input capacitance", c_ota),
                         ("ladder capacitance", c_ladder),
                         ("ladder conductance", g_ladder)):
        if not amount > 0:
            raise data.MeasureError(f"{name} is {amount:g}, not positive")
    total = c_ota + c_ladder
    return c_ota, c_ladder, 1 / g_ladder, 1 / (2 * math.pi * total / g_ladder)


def read_sweep(path):
    table = data.read_table(path, 3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


# ----------------------------------------------------------------------
# Deck and simulation
# ----------------------------------------------------------------------

def cell_includes(netlist, defined, wiring_cells):
    """Include lines for the netlist and for every cell it does not hold.

    A cell missing from the netlist comes from circuits/, or a kit standard
    cell from the kit's library, so that the bench runs whatever cells its
    configuration lists.
    """
    lines = [f".include {netlist}"]
    for cell in wiring_cells:
        if cell in defined:
            continue
        path = CIRCUITS / f"{cell}.spice"
        if path.is_file():
            more = set(subcircuits(data.read_text(str(path)), str(path)))
            if cell not in more:
                raise data.MeasureError(f"{path} does not define {cell}")
        elif cell.startswith("sg13g2_"):
            path = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), *STDCELLS)
            if not path.is_file():
                raise data.MeasureError(f"{cell}: no kit library at {path}")
            more = {cell}
        else:
            raise data.MeasureError(f"cell {cell} is neither in the netlist "
                                    f"nor in {CIRCUITS}")
        if more & defined:
            raise data.MeasureError(f"{path} defines "
                                    f"{', '.join(sorted(more & defined))} again")
        defined |= more
        lines.append(f".include {path}")
    return "\n".join(dict.fromkeys(lines))


def deck(header, includes, probe_list):
    prints = [f"print {expression} {'>' if k == 0 else '>>'} op.txt"
              for k, expression in enumerate(probe_list)]
    template = string.Template(data.read_text(str(TEMPLATE)))
    try:
        return template.substitute(header=header, cells=includes,
                                   probes="\n".join(prints), root=ROOT)
    except (KeyError, ValueError) as error:
        raise data.MeasureError(f"{TEMPLATE}: bad field ({error})") from None


def simulate(folder, text, simulator):
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    deck_path = folder / "poles.sp"
    log_path = folder / "poles.log"
    deck_path.write_text(text, encoding="utf-8")

    data.run_logged(shlex.split(simulator) + ["-b", str(deck_path)], folder,
                    log_path)
    failure = log_failure(log_path.read_text(encoding="utf-8", errors="replace"))
    if failure:
        raise data.MeasureError(f"{log_path}: line {failure[0]}: {failure[1]}")


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def parser():
    result = argparse.ArgumentParser(
        prog="python3 -m measure.poles",
        description="Rc zero from the operating point, slow closed-loop pole "
        "from a rational fit, and the OTA input node, at 0 dB.")
    data.signoff_paths(result)
    result.add_argument("--cell", default="pga_ota", help="OTA subcircuit")
    result.add_argument("--at", type=data.number, default=700e-9,
                        help="time of the slow pole's share of a step")
    result.add_argument("--node-freq", type=data.number, default=1e6,
                        help="frequency of the input-node admittances")
    result.add_argument("--fit-tol", type=data.number, default=1e-5,
                        help="worst relative error of the rational fit")
    result.add_argument("--simulator", default="ngspice")
    result.add_argument("--prefix", default="",
                        help="text put before every printed name")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    for option in ("netlist", "header", "dir"):
        if not getattr(args, option):
            raise data.MeasureError(f"no --{option} and no $SIGNOFF_"
                                    f"{option.upper()}")
    folder = pathlib.Path(args.dir).resolve()
    if not folder.is_dir():
        raise data.MeasureError(f"{folder}: no such folder")
    netlist = str(pathlib.Path(args.netlist).resolve())
    header = str(pathlib.Path(args.header).resolve())
    if not pathlib.Path(header).is_file():
        raise data.MeasureError(f"{header}: no such file")

    # devices by connection
    cells = subcircuits(data.read_text(netlist), netlist)
    halves = compensation(devices(cells, args.cell, netlist))
    wiring = instances(data.read_text(str(WIRING)), str(WIRING))
    named = [instance for instance, cell in wiring if cell == args.cell]
    if len(named) != 1:
        raise data.MeasureError(f"{WIRING}: {len(named)} instances of "
                                f"{args.cell}")
    instance = named[0]

    # simulation
    includes = cell_includes(netlist, set(cells),
                             list(dict.fromkeys(cell for _, cell in wiring)))
    simulate(folder, deck(header, includes, probes(halves, instance)),
             args.simulator)

    # Rc zero, mean of the two halves
    values = read_probes(str(folder / "op.txt"))
    parts = np.array([rc_parts(half, instance, values) for half in halves])
    zero = np.mean([rc_zero_hz(*row) for row in parts])
    triode, rppd, inverse_gm2, cc2 = parts.mean(axis=0)

    # slow closed-loop pole
    freq, response = read_sweep(str(folder / "closed.dat"))
    poles, residues, constant, error, order = fit(freq, response, args.fit_tol)
    decay, ringing, share = slow_pole(poles, residues, constant, args.at)

    # input node
    c_ota, c_ladder, tap, tap_pole = input_node(
        read_sweep(str(folder / "ota.dat")),
        read_sweep(str(folder / "ladder.dat")), args.node_freq)

    data.report([("rc_triode_kohm", triode / 1e3),
                 ("rc_rppd_kohm", rppd / 1e3),
                 ("inv_gm2_kohm", inverse_gm2 / 1e3),
                 ("cc2_pf", cc2 * 1e12),
                 ("rc_zero_mhz", zero / 1e6),
                 ("slow_pole_mhz", decay / 1e6),
                 ("slow_pole_imag_mhz", ringing / 1e6),
                 ("slow_residue_pct", share),
                 ("fit_err_pct", error * 100),
                 ("fit_order", order),
                 ("input_ota_ff", c_ota * 1e15),
                 ("input_ladder_ff", c_ladder * 1e15),
                 ("input_node_ff", (c_ota + c_ladder) * 1e15),
                 ("tap_kohm", tap / 1e3),
                 ("tap_pole_mhz", tap_pole / 1e6)], args.prefix)


if __name__ == "__main__":
    sys.exit(data.run(main))
