# ----------------------------------------------------------------------
# model.py  Model parameters from blocks, model against transistors
# ----------------------------------------------------------------------
import argparse
import math
import os
import pathlib
import shlex
import string
import sys

import numpy as np

from measure import data, poles, settle

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "benches" / "model.sp"
STEP = ROOT / "benches" / "model_step.sp"
WIRING = ROOT / "benches" / "common" / "core_open.spice"
TOP = ROOT / "circuits" / "pga.spice"
MODEL = ROOT / "model" / "pga_model.sv"
STEP_BENCH = ROOT / "model" / "step_tb.sv"

# ADC sampling capacitor per side in benches/common/loads.spice, the load
# of the first loop-gain sweep; the keeper's own capacitor adds to it in the
# second
C_ADC = 2e-12

# steps at 1.5 us: code, each input's half step for a 1 V differential
# output step, record length and the prefix of the printed figures; 0 dB is
# the settle bench's step
T_STEP = 1.5e-6
STEPS = ((0, 0.25, 4e-6, ""),
         (4, 0.25 / 10 ** (24 / 20), 6e-6, "code4_"))

# fit
FIT_MAX_FREQ = 50e6
FIT_RMS_LIMIT = 0.25
FIT_ROUNDS = 6
# weight of a higher pole or the second zero below half the crossover
BELOW_CROSSOVER = 10.0
# a zero within this log ratio of a pole counts as half of a doublet
DOUBLET = math.log(1.25)
SIMPLEX_ITERATIONS = 3000
SIMPLEX_TOL = 1e-7
# The second zero or fourth pole can run off to infinity where the loop has
# no use for it. Above this frequency either one moves the fitted loop by
# under 1 mrad in the fit's band, so it is written as 0, which the model
# reads as a factor left out.
SPARE_LIMIT = 1e3 * FIT_MAX_FREQ
# tap node: its capacitance is fitted on the 24 dB sweep up to this many
# times that sweep's crossover, within these bounds
TAP_FIT_SPAN = 5.0
C_IN_RANGE = (1e-16, 1e-11)

# every figure that the block runs print into op.txt
BLOCK_FIGURES = ("vout_diff", "vout_cm", "tap0", "tap1", "tap2", "tap3",
                 "tap4", "r_ladder", "r_force", "r_sense", "r_pad",
                 "r_keep", "c_keep", "keep_delay")

# parameter order of pga_model
PARAMETERS = ("TAP_0", "TAP_1", "TAP_2", "TAP_3", "TAP_4", "R_LADDER",
              "A0", "F_P1", "F_Z", "F_Z2", "F_P3", "F_P4", "R_OUT", "C_OUT",
              "C_IN", "GM1", "I_TAIL",
              "V_OS", "V_CM_ERR", "C_KEEP", "R_KEEP", "T_KEEP",
              "R_FORCE", "R_SENSE", "R_PAD")


# ----------------------------------------------------------------------
# Loop gain fit
# ----------------------------------------------------------------------
# T(s) = T0 (1 + s/wz) (1 + s/wz2) / ((1 + s/wp1) (1 + s/wo) (1 + s/wp3)
# (1 + s/wp4)), with the output pole wo = 1/(R_out (C_out + C_load)) set by
# the load. The first fit leaves out wz2 and wp4, and starts the second.

BASE_NAMES = ("T0", "F_P1", "F_Z", "F_P3", "R_OUT", "C_OUT")
FIT_NAMES = BASE_NAMES + ("F_Z2", "F_P4")


def loop_gain(freq, fit, c_load):
    s = 1j * np.asarray(freq)
    f_out = 1 / (2 * math.pi * fit["R_OUT"] * (fit["C_OUT"] + c_load))
    result = (fit["T0"] * (1 + s / fit["F_Z"])
              / ((1 + s / fit["F_P1"]) * (1 + s / f_out) * (1 + s / fit["F_P3"])))
    if "F_Z2" in fit:
        result = result * (1 + s / fit["F_Z2"]) / (1 + s / fit["F_P4"])
    return result


def simplex(cost, start, iterations=SIMPLEX_ITERATIONS):
    """Nelder-Mead minimum of cost from start, with 20% first steps."""
    points = [np.array(start, float)]
    for k in range(len(start)):
        point = np.array(start, float)
        point[k] += 0.2 if point[k] == 0 else 0.2 * abs(point[k])
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[k] for k in order]
        values = [values[k] for k in order]
        if values[-1] - values[0] <= SIMPLEX_TOL * abs(values[0]) + 1e-14 and (
                np.max(np.abs(np.array(points) - points[0])) <= SIMPLEX_TOL):
            break
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            grown = cost(expanded)
            points[-1], values[-1] = ((expanded, grown) if grown < value
                                      else (reflected, value))
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            inner = centre + 0.5 * (points[-1] - centre)
            shrunk = cost(inner)
            if shrunk < values[-1]:
                points[-1], values[-1] = inner, shrunk
            else:
                points = [points[0] + 0.5 * (point - points[0])
                          for point in points]
                values = [cost(point) for point in points]
    best = int(np.argmin(values))
    return points[best], values[best]


def check_sweep(freq, response):
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise data.MeasureError("frequencies must be positive and increasing")
    if np.any(response == 0) or not np.all(np.isfinite(response)):
        raise data.MeasureError("the loop gain is zero or not finite")


def log_error(model, response):
    """Mean square of log(model/response), the phase wrapped into +-pi."""
    with np.errstate(all="ignore"):
        error = np.log(model / response)
    error = error.real + 1j * np.angle(np.exp(1j * error.imag))
    return np.mean(np.abs(error) ** 2)


def fit_loop(sweeps):
    """Joint fit of loop-gain sweeps [(freq, response, c_load), ...].

    Returns the fitted quantities and the rms error of log(T), which holds
    the gain in nepers and the phase in radians.
    """
    usable = []
    for freq, response, c_load in sweeps:
        check_sweep(freq, response)
        keep = freq <= FIT_MAX_FREQ
        if np.count_nonzero(keep) < 2 * len(FIT_NAMES):
            raise data.MeasureError("too few points below "
                                    f"{FIT_MAX_FREQ:g} Hz to fit")
        usable.append((freq[keep], response[keep], c_load))

    freq, response, c_load = usable[0]
    t0 = abs(response[0])
    below = np.nonzero(np.abs(response) < t0 / math.sqrt(2))[0]
    if len(below) == 0 or t0 <= 1:
        raise data.MeasureError("the loop gain has no dominant pole in the "
                                "sweep")
    f_p1 = freq[below[0]]
    crossing = np.nonzero(np.abs(response) < 1)[0]
    if len(crossing) == 0:
        raise data.MeasureError("the loop gain does not cross unity")
    f_c = freq[crossing[0]]
    floor = f_c / 2

    def fitter(names):
        def unpack(vector):
            return dict(zip(names, np.exp(vector)))

        def cost(vector):
            fit = unpack(vector)
            # the higher poles and the second zero belong above crossover;
            # below it a nearly cancelling pair fits small wiggles of the
            # sweep and leaves a slow tail in the model's step
            total = sum(math.log(floor / fit[name]) ** 2 * BELOW_CROSSOVER
                        for name in ("F_P3", "F_Z2", "F_P4")
                        if name in fit and fit[name] < floor)
            for freq, response, c_load in usable:
                total += log_error(loop_gain(freq, fit, c_load), response)
            return total / len(usable) if math.isfinite(total) else math.inf

        def run(starts):
            best = None
            for start in starts:
                vector, value = np.log(start), None
                for _ in range(FIT_ROUNDS):
                    vector, value = simplex(cost, vector)
                if best is None or value < best[1]:
                    best = (vector, value)
            return unpack(best[0]), math.sqrt(best[1])
        return run

    # start from crossover: the output pole near f_c/6 with the whole load
    base, _ = fitter(BASE_NAMES)(
        [[t0, f_p1, zero, high, 6 / (2 * math.pi * f_c * c_load), 0.1 * c_load]
         for zero in (f_c / 4, f_c / 2, f_c) for high in (2 * f_c, 5 * f_c)])
    fit, rms = fitter(FIT_NAMES)(
        [[base[name] for name in BASE_NAMES] + [base["F_Z"] * zero,
                                                base["F_Z"] * zero * pole]
         for zero in (0.3, 1, 3) for pole in (0.5, 2)])
    if rms > FIT_RMS_LIMIT:
        raise data.MeasureError(f"loop-gain fit error {rms:.3g} rms in "
                                f"log(T), over the limit {FIT_RMS_LIMIT}")

    return name_zeros(fit), rms


def name_zeros(fit):
    """The Rc zero as F_Z, and the higher poles in order.

    The two zeros and the two higher poles are interchangeable in T(s). The
    Rc zero is the lower zero, unless that one nearly cancels a higher pole:
    the fit may spend its spare pair on a doublet, which then says nothing of
    the compensation.
    """
    result = dict(fit)
    zeros = sorted((fit["F_Z"], fit["F_Z2"]))
    poles = sorted((fit["F_P3"], fit["F_P4"]))

    def doublet(zero):
        return min(abs(math.log(zero / pole)) for pole in poles) < DOUBLET

    if doublet(zeros[0]) and not doublet(zeros[1]):
        zeros.reverse()
    result["F_Z"], result["F_Z2"] = zeros
    result["F_P3"], result["F_P4"] = poles
    return result


# ----------------------------------------------------------------------
# Tap node
# ----------------------------------------------------------------------
# The 0 dB fit holds the pole of the tap node at code 0, R0 C_in with the
# tap's Thevenin resistance R = tap (1 - tap) R_ladder. At another code the
# loop is scaled by the tap ratio and that pole moves to Rk C_in, so the
# model puts (1 + s R0 C_in) / (1 + s Rk C_in) in front of the OTA.

def tap_resistance(tap, r_ladder):
    return tap * (1 - tap) * r_ladder


def tap_loop(freq, fit, c_load, c_in, taps, code, r_ladder):
    """Loop gain at a code from the 0 dB fit and the tap node."""
    s = 2j * math.pi * np.asarray(freq)
    r_zero = tap_resistance(taps[0], r_ladder)
    r_code = tap_resistance(taps[code], r_ladder)
    return (loop_gain(freq, fit, c_load) * taps[code] / taps[0]
            * (1 + s * r_zero * c_in) / (1 + s * r_code * c_in))


def fit_tap_node(fit, sweep, taps, code, r_ladder):
    """Input node capacitance from a loop-gain sweep at another code.

    Returns C_in and the rms error of log(T) over the fitted band.
    """
    freq, response, c_load = sweep
    check_sweep(freq, response)
    crossing = np.nonzero(np.abs(response) < 1)[0]
    if len(crossing) == 0 or crossing[0] == 0:
        raise data.MeasureError(f"the loop gain at code {code} does not "
                                "cross unity in the sweep")
    keep = freq <= TAP_FIT_SPAN * freq[crossing[0]]
    if np.count_nonzero(keep) < 20:
        raise data.MeasureError(f"too few points to fit the tap node at "
                                f"code {code}")
    freq, response = freq[keep], response[keep]

    def cost(log_c):
        value = float(log_error(tap_loop(freq, fit, c_load, math.exp(log_c),
                                         taps, code, r_ladder), response))
        return value if math.isfinite(value) else math.inf

    # coarse scan, then golden section about the best point
    grid = np.linspace(math.log(C_IN_RANGE[0]), math.log(C_IN_RANGE[1]), 121)
    values = [cost(point) for point in grid]
    best = int(np.argmin(values))
    if not math.isfinite(values[best]):
        raise data.MeasureError(f"the tap node fit at code {code} failed")
    low = grid[max(best - 1, 0)]
    high = grid[min(best + 1, len(grid) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if cost(left) < cost(right):
            high = right
        else:
            low = left
    c_in = math.exp((low + high) / 2)
    rms = math.sqrt(cost(math.log(c_in)))
    if rms > FIT_RMS_LIMIT:
        raise data.MeasureError(f"tap node fit error {rms:.3g} rms in log(T) "
                                f"at code {code}, over the limit "
                                f"{FIT_RMS_LIMIT}")
    return c_in, rms


def crossover(fit, c_load, start=1e3, stop=1e9):
    """Unity-gain frequency and phase margin of the fitted loop gain."""
    freq = np.logspace(math.log10(start), math.log10(stop), 4001)
    gain = loop_gain(freq, fit, c_load)
    below = np.nonzero(np.abs(gain) < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise data.MeasureError("the fitted loop gain does not cross unity "
                                f"between {start:g} and {stop:g} Hz")
    k = below[0]
    low, high = np.log(np.abs(gain[k - 1])), np.log(np.abs(gain[k]))
    share = low / (low - high)
    f_c = math.exp(math.log(freq[k - 1]) + share * math.log(freq[k] / freq[k - 1]))
    phase = np.unwrap(np.angle(gain))
    margin = 180 + math.degrees(phase[k - 1] + share * (phase[k] - phase[k - 1]))
    return f_c, margin


def read_loop(path):
    table = data.read_table(path, 3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

def input_pair(devices):
    """Input devices of the OTA, by gate: (on vip, on vin)."""
    nets = {net for device in devices for net in device.nets}
    sides = []
    for port in ("vip", "vin"):
        gate = poles.find_net(nets, port)
        found = [device for device in devices
                 if device.model in poles.MOS and device.nets[1] == gate
                 and device.nets[0] != device.nets[2]]
        if not found:
            raise data.MeasureError(f"no MOS has its gate on {gate}")
        sides.append(found)
    return sides


def pair_probes(sides, instance):
    return [poles.probe(device, instance, quantity)
            for side in sides for device in side for quantity in ("gm", "ids")]


def parameters(values, sides, instance, fit):
    """pga_model parameters from the block figures and the loop-gain fit."""
    def get(name):
        if name not in values:
            raise data.MeasureError(f"the block runs gave no {name}")
        return values[name]

    def positive(name, amount):
        if not amount > 0 or not math.isfinite(amount):
            raise data.MeasureError(f"{name} is {amount:g}, not positive")
        return amount

    def spare(name):
        amount = fit[name]
        if math.isnan(amount) or not amount > 0:
            raise data.MeasureError(f"the loop-gain fit gave {name} = "
                                    f"{amount:g}")
        return 0.0 if amount > SPARE_LIMIT else amount

    if not 0 <= fit["C_OUT"] < math.inf:
        raise data.MeasureError(f"the loop-gain fit gave C_OUT = "
                                f"{fit['C_OUT']:g}")

    gm = [sum(get(poles.probe(device, instance, "gm")) for device in side)
          for side in sides]
    tail = sum(abs(get(poles.probe(device, instance, "ids")))
               for side in sides for device in side)
    taps = [positive(f"tap{code}", get(f"tap{code}")) for code in range(5)]
    if not all(0 < tap < 1 for tap in taps):
        raise data.MeasureError("a tap lies outside the ladder")
    if not all(taps[k] > taps[k + 1] for k in range(4)):
        raise data.MeasureError("the taps do not move toward the input "
                                "end with the code")

    gain = fit["T0"] / taps[0]
    result = {f"TAP_{code}": tap for code, tap in enumerate(taps)}
    result.update({
        "R_LADDER": positive("ladder resistance", get("r_ladder")),
        "A0": positive("DC gain", gain),
        "F_P1": positive("F_P1", fit["F_P1"]),
        "F_Z": positive("F_Z", fit["F_Z"]),
        "F_P3": positive("F_P3", fit["F_P3"]),
        "F_Z2": spare("F_Z2"),
        "F_P4": spare("F_P4"),
        "R_OUT": positive("R_OUT", fit["R_OUT"]),
        "C_OUT": fit["C_OUT"],
        "C_IN": positive("C_IN", fit["C_IN"]),
        "GM1": positive("gm1", float(np.mean(gm))),
        "I_TAIL": positive("tail current", tail),
        "V_OS": get("vout_diff") * (1 + taps[0] * gain) / gain,
        "V_CM_ERR": get("vout_cm"),
        "C_KEEP": positive("keeper capacitance", get("c_keep")),
        "R_KEEP": positive("keeper resistance", get("r_keep")),
        "T_KEEP": positive("keeper delay", get("keep_delay")),
        "R_FORCE": positive("force path", get("r_force")),
        "R_SENSE": positive("sense path", get("r_sense")),
        "R_PAD": positive("pad path", get("r_pad")),
    })
    return result


def params_text(params, vdd, source):
    """The include file that step_tb.sv and the sequencer bench read."""
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise data.MeasureError(f"no value for {', '.join(missing)}")
    unusable = [name for name in PARAMETERS if not math.isfinite(params[name])]
    if unusable:
        raise data.MeasureError(f"{', '.join(unusable)} not a finite number")
    width = max(len(name) for name in PARAMETERS)
    lines = [f"// Generated by measure/model.py from {source}; do not edit.",
             f"`define PGA_MODEL_VDD {vdd:.6g}",
             "`define PGA_MODEL_PARAMS \\"]
    for k, name in enumerate(PARAMETERS):
        end = "" if k == len(PARAMETERS) - 1 else ", \\"
        lines.append(f"    .{name.ljust(width)}({params[name]:.9e}){end}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Settling comparison
# ----------------------------------------------------------------------

def settling_ns(path):
    table = data.read_table(path, 2)
    figures = dict(settle.measure(table[:, 0], table[:, 1], T_STEP))
    return figures["settle_ns"], figures["slew_ns"]


def error_pct(model_ns, transistor_ns):
    """Difference of the model's settling time from the transistors'."""
    if not transistor_ns > 0 or not model_ns > 0:
        raise data.MeasureError("settling times must be positive")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def run(command, folder, log_name):
    log_path = folder / log_name
    data.run_logged(command, folder, log_path)
    return log_path


def simulate(folder, name, text, simulator, outputs):
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text, encoding="utf-8")
    log_path = run(shlex.split(simulator) + ["-b", f"{name}.sp"], folder,
                   f"{name}.log")
    failure = poles.log_failure(log_path.read_text(encoding="utf-8",
                                                   errors="replace"))
    if failure:
        raise data.MeasureError(f"{log_path}: line {failure[0]}: {failure[1]}")
    for output in outputs:
        if not (folder / output).is_file():
            raise data.MeasureError(f"{name}.sp wrote no {output}; see "
                                    f"{log_path}")


def fill(template, **fields):
    try:
        return string.Template(data.read_text(str(template))).substitute(
            root=ROOT, **fields)
    except (KeyError, ValueError) as error:
        raise data.MeasureError(f"{template}: bad field ({error})") from None


def build_model(folder, params_file, iverilog):
    run([iverilog, "-g2012", "-Wall", "-I", str(params_file.parent), "-s",
         "step_tb", "-o", "model_step.vvp", str(MODEL), str(STEP_BENCH)],
        folder, "model_build.log")


def run_model(folder, vvp, code, swing, stop, output):
    (folder / output).unlink(missing_ok=True)
    run([vvp, "-n", "model_step.vvp", f"+out={output}", f"+code={code}",
         f"+swing={swing:.9g}", f"+end_ns={stop * 1e9:.9g}"], folder,
        f"{pathlib.Path(output).stem}.log")
    if not (folder / output).is_file():
        raise data.MeasureError(f"the model wrote no {output}; see "
                                f"{folder / pathlib.Path(output).stem}.log")


def step_fields(code, swing, stop, output):
    """Fields of the transistor step template for one code."""
    fields = {f"sel{k}": "hi_s" if k == code else "lo_s" for k in range(5)}
    fields.update(low=f"{0.6 - swing:.9g}", high=f"{0.6 + swing:.9g}",
                  stop=f"{stop:.9g}", out=output)
    return fields


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def parser():
    result = argparse.ArgumentParser(
        prog="python3 -m measure.model",
        description="Parameters of the real-number model from block "
        "simulations, and its 0 dB settling time against the transistors'.")
    data.signoff_paths(result)
    result.add_argument("--vdd", type=data.number,
                        default=os.environ.get("SIGNOFF_VDD"),
                        help="supply of the corner ($SIGNOFF_VDD)")
    result.add_argument("--cell", default="pga_ota", help="OTA subcircuit")
    result.add_argument("--params", help="also write the parameters here")
    result.add_argument("--simulator", default="ngspice")
    result.add_argument("--iverilog", default="iverilog")
    result.add_argument("--vvp", default="vvp")
    result.add_argument("--prefix", default="",
                        help="text put before every printed name")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    for option in ("netlist", "header", "dir", "vdd"):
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

    # input pair by connection
    cells = poles.subcircuits(data.read_text(netlist), netlist)
    sides = input_pair(poles.devices(cells, args.cell, netlist))
    wiring = poles.instances(data.read_text(str(WIRING)), str(WIRING))
    named = [instance for instance, cell in wiring if cell == args.cell]
    if len(named) != 1:
        raise data.MeasureError(f"{WIRING}: {len(named)} instances of "
                                f"{args.cell}")
    instance = named[0]
    includes = poles.cell_includes(netlist, set(cells),
                                   list(dict.fromkeys(cell for _, cell in wiring)))

    # block runs
    probes = [f"print {expression} {'>' if k == 0 else '>>'} op.txt"
              for k, expression in enumerate(pair_probes(sides, instance))]
    simulate(folder, "model_blocks",
             fill(BLOCKS, header=header, cells=includes, probes="\n".join(probes),
                  vdd=f"{args.vdd:.6g}"),
             args.simulator, ("op.txt", "loop_1", "loop_2", "loop_code4"))
    values = poles.read_probes(str(folder / "op.txt"))
    missing = [name for name in BLOCK_FIGURES if name not in values]
    if missing:
        raise data.MeasureError(f"op.txt holds no {', '.join(missing)}")

    # loop gain with the ADC alone and with the keeper added
    sweeps = [(*read_loop(str(folder / "loop_1")), C_ADC),
              (*read_loop(str(folder / "loop_2")), C_ADC + values["c_keep"])]
    fit, rms = fit_loop(sweeps)
    taps = [values[f"tap{code}"] for code in range(5)]
    fit["C_IN"], tap_rms = fit_tap_node(
        fit, (*read_loop(str(folder / "loop_code4")), C_ADC), taps, 4,
        values["r_ladder"])
    params = parameters(values, sides, instance, fit)
    params_file = folder / "pga_model_params.svh"
    corner = os.environ.get("SIGNOFF_CORNER", "a corner given by hand")
    text = params_text(params, args.vdd, f"the model bench at {corner}")
    params_file.write_text(text, encoding="utf-8")
    if args.params:
        pathlib.Path(args.params).write_text(text, encoding="utf-8")

    # transistors and model, same steps
    build_model(folder, params_file, args.iverilog)
    figures = []
    for code, swing, stop, prefix in STEPS:
        name = f"{prefix or 'code0_'}step"
        simulate(folder, name,
                 fill(STEP, header=header, cells=includes,
                      **step_fields(code, swing, stop, f"{name}.dat")),
                 args.simulator, (f"{name}.dat",))
        run_model(folder, args.vvp, code, swing, stop, f"model_{name}.dat")
        transistor_ns, transistor_slew = settling_ns(str(folder / f"{name}.dat"))
        model_ns, model_slew = settling_ns(str(folder / f"model_{name}.dat"))
        figures += [(f"{prefix}settle_err_pct", error_pct(model_ns, transistor_ns)),
                    (f"{prefix}model_settle_ns", model_ns),
                    (f"{prefix}transistor_settle_ns", transistor_ns),
                    (f"{prefix}model_slew_ns", model_slew),
                    (f"{prefix}transistor_slew_ns", transistor_slew)]

    f_c, margin = crossover(fit, C_ADC)
    data.report(figures +
                [("fc_zero_ratio", f_c / params["F_Z"]),
                 ("fc_mhz", f_c / 1e6),
                 ("pm_deg", margin),
                 ("fit_rms", rms),
                 ("tap_fit_rms", tap_rms),
                 ("c_in_ff", params["C_IN"] * 1e15),
                 ("a0_db", 20 * math.log10(params["A0"])),
                 ("p1_hz", params["F_P1"]),
                 ("zero_mhz", params["F_Z"] / 1e6),
                 ("zero2_mhz", params["F_Z2"] / 1e6),
                 ("p3_mhz", params["F_P3"] / 1e6),
                 ("p4_mhz", params["F_P4"] / 1e6),
                 ("r_out_kohm", params["R_OUT"] / 1e3),
                 ("c_out_ff", params["C_OUT"] * 1e15),
                 ("gm1_us", params["GM1"] * 1e6),
                 ("tail_ua", params["I_TAIL"] * 1e6),
                 ("r_ladder_kohm", params["R_LADDER"] / 1e3),
                 ("offset_mv", params["V_OS"] * 1e3),
                 ("cm_err_mv", params["V_CM_ERR"] * 1e3),
                 ("keep_delay_ns", params["T_KEEP"] * 1e9),
                 ("r_keep_kohm", params["R_KEEP"] / 1e3)], args.prefix)


if __name__ == "__main__":
    sys.exit(data.run(main))
