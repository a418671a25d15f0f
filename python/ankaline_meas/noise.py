# ============================================================================
# noise.py
# Four-path folding excess and noise figure estimate
# ============================================================================

import math
import sys
from pathlib import Path

from .npath import QUADRATURE, REFERENCE_KELVIN, Ladder, ladder_noise
from .command import run
from .wrdata import MeasurementError, finite_number

AGREEMENT   = 0.05
CONVERGENCE = 0.01
KEYS = {
    "ron_oneport_ohm": "ron_oneport", "ron_twoport_ohm": "ron_twoport",
    "kelvin": "kelvin", "r0": "r0", "z0": "z0", "paths": "paths", "f0": "f0",
    "c1": "c1", "c2": "c2", "ct": "ct", "lt": "lt", "rcoil": "rcoil", "rbias": "rbias",
    "width": "width", "delay": "delay",
}
NOTE = ("noise: nf_db is an estimate at 400 MHz, .noise of the linear section equivalents "
        "plus the four-path folding excess of a periodic time-domain analysis with ideal "
        "switches, since ngspice has no periodic noise analysis; it leaves out the "
        "switches' channel noise while they turn on and off, clock and driver jitter, "
        "noise coupled through the switch gates, and the capacitor banks' switches")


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
        value = finite_number(text, f"{path}: line {number}, {name}")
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
        if value < 0 or (value == 0 and field != "delay"):
            raise MeasurementError(f"{field} must be positive, got {value}")
    if fields["width"] > 1 / (fields["f0"] * fields["paths"]):
        raise MeasurementError(f"width {fields['width']} s overlaps the next phase")
    return Ladder(**fields)


# ---------------------------------------------------------------- estimate
def switched(ladder, nodes=QUADRATURE):
    """The switched ladder's result, with the quadrature checked by doubling it."""
    coarse = ladder_noise(ladder, nodes_per_interval=nodes)
    fine = ladder_noise(ladder, nodes_per_interval=2 * nodes)
    spread = abs(10 * math.log10(fine.factor / coarse.factor))
    if spread > CONVERGENCE:
        raise MeasurementError(
            f"the periodic noise integral has not converged ({spread:.3f} dB between "
            f"{nodes} and {2 * nodes} points an interval)")
    if fine.factor <= 1 or not 0 < fine.available_gain < 1:
        raise MeasurementError("the switched ladder's estimate is not physical")
    return fine


def estimate(values, nodes=QUADRATURE):
    ladder = ladder_from(values)

    linear_db = 10 * math.log10(ladder_noise(ladder, switched=False).factor)
    if abs(linear_db - values["nf_lti_db"]) > AGREEMENT:
        raise MeasurementError(
            f"the deck's linear equivalent gives {values['nf_lti_db']:.3f} dB and this "
            f"model {linear_db:.3f} dB; they must describe the same network")

    result = switched(ladder, nodes)
    excess = 10 * math.log10(result.factor) - linear_db
    nf_db = values["nf_lti_db"] + excess
    available_db = -10 * math.log10(result.available_gain)

    # A passive ladder whose lossy elements are all at T or warmer has a noise
    # factor of at least 1 + (L - 1) T / 290 K, L its available loss: L itself
    # from 290 K up, less at a cold corner. The load's folded noise is at 290 K.
    coldest = min(ladder.kelvin, REFERENCE_KELVIN)
    bound_db = 10 * math.log10(1 + (10 ** (available_db / 10) - 1) * coldest / REFERENCE_KELVIN)
    if nf_db < bound_db - AGREEMENT:
        raise MeasurementError(
            f"noise figure {nf_db:.3f} dB is below the {bound_db:.3f} dB that a passive "
            f"ladder of {available_db:.3f} dB available loss makes at {ladder.kelvin:.1f} K")
    return {
        "fold_excess_db":     excess,
        "ladder_loss_db":     -20 * math.log10(abs(result.s21)),
        "available_loss_db":  available_db,
        "nf_db":              nf_db,
    }


# ---------------------------------------------------------------- command
def main(argv=None):
    return run("noise", argv, "noise_inputs.txt", lambda path: estimate(read_values(path)), NOTE)


if __name__ == "__main__":
    sys.exit(main())
