# ============================================================================
# noise.py
# Four-path folding excess and noise figure estimate
# ============================================================================

import math
import sys
from pathlib import Path

from .npath import Ladder, ladder_noise
from .command import run
from .wrdata import MeasurementError

HARMONICS   = (25, 50, 100)
AGREEMENT   = 0.05
CONVERGENCE = 0.1
KEYS = {
    "ron_oneport_ohm": "ron_oneport", "ron_twoport_ohm": "ron_twoport",
    "kelvin": "kelvin", "r0": "r0", "z0": "z0", "paths": "paths", "f0": "f0",
    "c1": "c1", "c2": "c2", "ct": "ct", "lt": "lt", "rcoil": "rcoil", "rbias": "rbias",
}
NOTE = ("noise: nf_db is an estimate at 400 MHz, .noise of the linear section equivalents "
        "plus the four-path folding excess from a harmonic-transfer analysis with ideal "
        "switches, since ngspice has no periodic noise analysis")


# ---------------------------------------------------------------- input
def read_values(path):
    """name = number lines, each name once."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or not name:
            raise MeasurementError(f"{path}: line {number} is not 'name = number': {line.strip()[:80]}")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}: line {number} has no number for {name}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {name} is {value}")
        if name in values:
            raise MeasurementError(f"{path}: {name} given twice")
        values[name] = value
    return values


def ladder_from(values):
    missing = [key for key in list(KEYS) + ["nf_lti_db"] if key not in values]
    if missing:
        raise MeasurementError(f"missing {', '.join(missing)}")
    fields = {field: values[key] for key, field in KEYS.items()}
    fields["paths"] = int(round(fields["paths"]))
    for field, value in fields.items():
        if value <= 0:
            raise MeasurementError(f"{field} must be positive, got {value}")
    return Ladder(**fields)


# ---------------------------------------------------------------- estimate
def extrapolated(ladder, harmonics):
    """Noise factor and S21 power gain, Richardson-extrapolated in 1/H.

    Ideal switch edges make the truncated harmonic series converge as 1/H,
    so two doublings give two estimates whose difference bounds the error.
    """
    factors, gains = [], []
    for count in harmonics:
        factor, s21 = ladder_noise(ladder, count)
        factors.append(factor)
        gains.append(abs(s21) ** 2)
    coarse = 2 * factors[1] - factors[0]
    fine = 2 * factors[2] - factors[1]
    gain = 2 * gains[2] - gains[1]
    if min(coarse, fine) <= 1 or gain <= 0:
        raise MeasurementError("harmonic-transfer estimate is not physical")
    spread = abs(10 * math.log10(fine / coarse))
    if spread > CONVERGENCE:
        raise MeasurementError(
            f"harmonic-transfer estimate has not converged ({spread:.3f} dB between "
            f"{harmonics[0]}-{harmonics[1]} and {harmonics[1]}-{harmonics[2]} harmonics)")
    return fine, gain


def estimate(values, harmonics=HARMONICS):
    ladder = ladder_from(values)

    factor, _ = ladder_noise(ladder)
    linear_db = 10 * math.log10(factor)
    if abs(linear_db - values["nf_lti_db"]) > AGREEMENT:
        raise MeasurementError(
            f"the deck's linear equivalent gives {values['nf_lti_db']:.3f} dB and this "
            f"model {linear_db:.3f} dB; they must describe the same network")

    switched, gain = extrapolated(ladder, harmonics)
    excess = 10 * math.log10(switched) - linear_db
    return {
        "fold_excess_db": excess,
        "lptv_loss_db":   -10 * math.log10(gain),
        "nf_db":          values["nf_lti_db"] + excess,
    }


# ---------------------------------------------------------------- command
def main(argv=None):
    return run("noise", argv, "noise_inputs.txt", lambda path: estimate(read_values(path)), NOTE)


if __name__ == "__main__":
    sys.exit(main())
