# ----------------------------------------------------------------------
# residue.py  Slow closed-loop pole, its step residue and zero
# ----------------------------------------------------------------------
import math
import re
import sys

from measure import data

ROOT = re.compile(r"^(pole|zero)\s*\(\s*\d+\s*\)\s*=\s*(\S+?)\s*,\s*(\S+)$")
REAL = 1e-6


def parser():
    result = data.parser("residue", "Slow pole's residue from ngspice "
                         "pole-zero output.")
    result.add_argument("--dc-gain", type=data.number, required=True,
                        help="DC gain K of the transfer function")
    result.add_argument("--at", type=data.number, default=700e-9,
                        help="time after the step (s)")
    return result


def read_roots(path):
    poles, zeros = [], []
    for number, line in enumerate(data.read_text(path).splitlines(), 1):
        text = line.strip().lower()
        if not text.startswith(("pole", "zero")):
            continue
        match = ROOT.match(text)
        try:
            root = complex(float(match.group(2)), float(match.group(3)))
        except (AttributeError, ValueError):
            raise data.MeasureError(f"{data.resolve(path)}: line {number} "
                                    f"is garbled: {line.strip()}") from None
        if not (math.isfinite(root.real) and math.isfinite(root.imag)):
            raise data.MeasureError(f"{data.resolve(path)}: line {number} "
                                    "holds NaN or infinity")
        (poles if match.group(1) == "pole" else zeros).append(root)
    if not poles:
        raise data.MeasureError(f"{data.resolve(path)}: no pole lines")
    return poles, zeros


def _is_real(root):
    return abs(root.imag) <= REAL * abs(root)


def measure(poles, zeros, dc_gain, at=700e-9):
    if dc_gain == 0:
        raise data.MeasureError("DC gain must not be zero")
    if any(zero == 0 for zero in zeros):
        raise data.MeasureError("a zero lies at the origin, so the DC gain is zero")
    if any(pole.real >= 0 for pole in poles):
        raise data.MeasureError("a pole lies on or right of the imaginary axis")

    real_poles = [pole for pole in poles if _is_real(pole)]
    if not real_poles:
        raise data.MeasureError("no real pole")
    slow = min(real_poles, key=abs)
    others = list(poles)
    others.remove(slow)
    if any(abs(pole - slow) <= REAL * abs(slow) for pole in others):
        raise data.MeasureError("the slow pole is repeated")

    # Step response term of the slow pole, the residue of H(s)/s at p:
    # -K prod(1 - p/z) / prod(1 - p/p_k), k over the other poles.
    term = -dc_gain
    for zero in zeros:
        term *= 1 - slow / zero
    for pole in others:
        term /= 1 - slow / pole
    residue = abs(term) * math.exp(slow.real * at) / abs(dc_gain)

    left_zeros = [zero for zero in zeros if zero.real < 0 and _is_real(zero)]
    if not left_zeros:
        raise data.MeasureError("no real zero in the left half-plane")
    zero = min(left_zeros, key=abs)

    return [("slow_pole_khz", abs(slow) / (2 * math.pi) / 1e3),
            ("residue_pct", 100 * residue),
            ("zero_mhz", abs(zero) / (2 * math.pi) / 1e6)]


def main(argv=None):
    args = parser().parse_args(argv)
    poles, zeros = read_roots(args.file)
    figures = measure(poles, zeros, args.dc_gain, args.at)
    data.report(figures, args.prefix)


if __name__ == "__main__":
    sys.exit(data.run(main))
