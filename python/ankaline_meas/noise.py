# ============================================================================
# noise.py
# Noise figure estimate from the model's linear equivalent
# ============================================================================

import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .model import ROOT, calibrate, environment, run_deck, show
from .npath import QUADRATURE, REFERENCE_KELVIN, Network, available_gain, fold_ratio, noise_factor
from .wrdata import MeasurementError, finite_number

AGREEMENT   = 0.02
FIT_DB      = 1e-4
CONVERGENCE = 0.01
OFFSET_HZ   = 1e3
CODES       = 32
CELSIUS     = 273.15

NOTE = ("noise: nf_db is an estimate at 400 MHz, .noise of the filter's linear equivalent "
        "at the calibrated code, whose harmonic-loss shunts are set so that it loses what the "
        "model loses there, plus the four-path folding excess of a periodic analysis with "
        "ideal switches, since ngspice has no periodic noise analysis; it leaves out the "
        "switches' channel noise while they turn on and off, clock and driver jitter, noise "
        "coupled through the switch gates, any noise of the bank switches and the "
        "preamplifier input beyond their thermal share, and the model's own loss error "
        "against the transistors")


# ---------------------------------------------------------------- parameter file
@dataclass
class Parameters:
    paths: int
    f0: float
    source_ohms: float
    coil_ohms: float
    coil_henries: float
    nodes: dict            # node number: (siemens, farads)
    preamp: tuple          # running input (siemens, farads)
    path_shunt: float
    path_twoport: float
    bank: dict             # code: (rs, cs, outer_g, outer_c, mid_g, mid_c)
    switch_shunt: list     # (start, length, siemens) over one period
    switch_twoport: list


# key: number of values on its line, and of fields on each line of its block
LINES  = {"paths": 1, "harmonics": 1, "f0_hz": 1, "source_ohms": 1, "coil": 2, "node": 3,
          "preamp_calibration": 2, "preamp_run": 2, "path_shunt": 1, "path_twoport": 1,
          "pilot_v": 1, "bank": 7, "comparator_offset_v": 1}
BLOCKS = {"switch_shunt": 3, "switch_twoport": 3, "iv_shunt": 2, "iv_twoport": 2, "detector": 2,
          "wake": 2}
NEEDED = ("paths", "f0_hz", "source_ohms", "coil", "preamp_run", "path_shunt", "path_twoport",
          "switch_shunt", "switch_twoport")


def read_parameters(path):
    """The model's parameter file; every line is read and checked."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    seen, nodes, bank, blocks = {}, {}, {}, {}
    index = 0
    while index < len(lines):
        number, fields = index + 1, lines[index].split()
        index += 1
        if not fields or fields[0].startswith("#"):
            continue
        key, rest = fields[0], fields[1:]

        def numbers(texts, where=number):
            return [finite_number(text, f"{path.name}: line {where}, {key}") for text in texts]

        if key in BLOCKS:
            if len(rest) != 1 or not rest[0].isdigit():
                raise MeasurementError(f"{path.name}: line {number}: {key} needs a row count")
            rows = []
            for _ in range(int(rest[0])):
                if index >= len(lines) or len(lines[index].split()) != BLOCKS[key]:
                    raise MeasurementError(f"{path.name}: {key} is short of rows or fields "
                                           f"at line {index + 1}")
                rows.append(numbers(lines[index].split(), index + 1))
                index += 1
            blocks[key] = rows
        elif key in LINES:
            if len(rest) != LINES[key]:
                raise MeasurementError(f"{path.name}: line {number}: {key} needs "
                                       f"{LINES[key]} values, has {len(rest)}")
            values = numbers(rest)
            if key == "node":
                nodes[int(values[0])] = tuple(values[1:])
            elif key == "bank":
                code = int(values[0])
                if code in bank or not 0 <= code < CODES or code != values[0]:
                    raise MeasurementError(f"{path.name}: line {number}: bank code {rest[0]}")
                bank[code] = tuple(values[1:])
            else:
                if key in seen:
                    raise MeasurementError(f"{path.name}: {key} given twice")
                seen[key] = values
        else:
            raise MeasurementError(f"{path.name}: line {number}: unknown key {key}")

    seen.update(blocks)
    missing = [key for key in NEEDED if key not in seen]
    if missing:
        raise MeasurementError(f"{path.name} lacks {', '.join(missing)}")
    if sorted(bank) != list(range(CODES)):
        raise MeasurementError(f"{path.name} does not hold bank codes 0 to {CODES - 1}")
    parameters = Parameters(
        paths=int(seen["paths"][0]), f0=seen["f0_hz"][0], source_ohms=seen["source_ohms"][0],
        coil_ohms=seen["coil"][0], coil_henries=seen["coil"][1], nodes=nodes,
        preamp=tuple(seen["preamp_run"]), path_shunt=seen["path_shunt"][0],
        path_twoport=seen["path_twoport"][0], bank=bank,
        switch_shunt=[tuple(row) for row in seen["switch_shunt"]],
        switch_twoport=[tuple(row) for row in seen["switch_twoport"]])
    for name in ("paths", "f0", "source_ohms", "coil_henries", "path_shunt", "path_twoport"):
        if not getattr(parameters, name) > 0:
            raise MeasurementError(f"{path.name}: {name} must be positive")
    if not set(nodes) <= set(range(6)):
        raise MeasurementError(f"{path.name}: node numbers run from 0 to 5")
    return parameters


# ---------------------------------------------------------------- switches
@dataclass
class Switch:
    ohms: float     # at the peak of the conductance waveform
    start: float    # first rise through half the peak (s)
    width: float    # time above half the peak (s)


def switch_from(segments, period):
    """Ideal-switch equivalent of one conductance waveform (start, length, siemens)."""
    if not segments:
        raise MeasurementError("a switch waveform has no segments")
    starts, lengths, values = (np.array(column) for column in zip(*segments))
    if np.any(lengths <= 0) or np.any(values < 0):
        raise MeasurementError("a switch segment has no length or a negative conductance")
    if abs(starts[0]) > 1e-14 or np.any(np.abs(starts[1:] - starts[:-1] - lengths[:-1]) > 1e-14) \
            or abs(lengths.sum() - period) > 1e-3 * period:
        raise MeasurementError("the switch segments do not tile one period")
    peak = values.max()
    if not peak > 0:
        raise MeasurementError("a switch never conducts")
    above = values >= peak / 2
    if np.count_nonzero(np.diff(above.astype(int)) == 1) + (above[0] and not above[-1]) != 1:
        raise MeasurementError("a switch conducts in more than one window a period")
    first = int(np.argmax(above & ~np.roll(above, 1)))
    return Switch(ohms=1 / peak, start=float(starts[first]), width=float(lengths[above].sum()))


# ---------------------------------------------------------------- equivalent network
@dataclass
class Element:
    kind: str         # r, c or l
    name: str
    a: str
    b: str            # "0" for ground
    value: float
    kelvin: str       # "hot" at the corner, "reference" at 290 K, "silent"


def equivalent(parameters, code, scale, switched=False):
    """The filter at one bank code, its sections linear or switched.

    Returns the elements and, for the switched form, the paths as (name,
    ports, farads, switch, delay). Elements whose fitted real part came out
    negative are left out, so the equivalent stays passive.
    """
    if code not in parameters.bank:
        raise MeasurementError(f"no bank code {code}")
    omega = 2 * math.pi * parameters.f0
    rs, cs, outer_g, outer_c, mid_g, mid_c = parameters.bank[code]
    elements = [Element("r", "rsrc", "rf_in", "0", parameters.source_ohms, "reference"),
                Element("r", "rload", "rf_out", "0", parameters.source_ohms, "silent")]

    def shunt(name, node, siemens, farads):
        if siemens > 0:
            elements.append(Element("r", f"r{name}", node, "0", 1 / siemens, "hot"))
        if farads > 0:
            elements.append(Element("c", f"c{name}", node, "0", farads, "hot"))

    # loads
    names = {0: "rf_in", 1: "t1", 2: "a", 3: "b", 4: "t2", 5: "rf_out"}
    shunt("pre", "rf_in", *parameters.preamp)
    for number, (siemens, farads) in sorted(parameters.nodes.items()):
        shunt(f"node{number}", names[number], siemens, farads)

    # T-sections
    for side, outer, inner, mid in (("1", "rf_in", "a", "t1"), ("2", "rf_out", "b", "t2")):
        for end, node in (("o", outer), ("i", inner)):
            series = f"x{end}{side}"
            if rs > 0:
                elements.append(Element("r", f"rbank{end}{side}", node, series, rs, "hot"))
            else:
                series = node
            elements.append(Element("c", f"cbank{end}{side}", series, mid, cs, "hot"))
            shunt(f"outer{end}{side}", node, outer_g, outer_c)
        shunt(f"mid{side}", mid, 2 * mid_g, 2 * mid_c)
        coil = f"coil{side}"
        elements.append(Element("l", f"l{coil}", mid, coil, parameters.coil_henries, "hot"))
        elements.append(Element("r", f"r{coil}", coil, "0", parameters.coil_ohms, "hot"))

    # N-path sections
    period = 1 / parameters.f0
    oneport = switch_from(parameters.switch_shunt, period)
    twoport = switch_from(parameters.switch_twoport, period)
    z0 = omega * parameters.coil_henries
    ohms = parameters.source_ohms
    sections = (("in", ["rf_in"], parameters.path_shunt, oneport, ohms / 2),
                ("mid", ["a", "b"], parameters.path_twoport, twoport, z0 ** 2 / ohms),
                ("out", ["rf_out"], parameters.path_shunt, oneport, ohms / 2))
    paths = []
    for name, ports, farads, switch, termination in sections:
        if switched:
            paths.append((name, ports, farads, switch, switch.start - oneport.start))
            continue
        # Each port reaches a tank of N C / 2 through its switch. The shunt
        # stands for the power that the capacitor staircase sends to the
        # harmonics (kN +- 1) f0, 1/sinc^2(pi/N) - 1 of the loop's conductance
        # for resistive terminations; scale carries what that form misses.
        tank = f"{name}_tank"
        for port in ports:
            elements.append(Element("r", f"rsw_{name}_{port}", port, tank, switch.ohms, "hot"))
        equivalent_c = parameters.paths * farads / 2
        elements.append(Element("c", f"c{name}", tank, "0", equivalent_c, "hot"))
        elements.append(Element("l", f"l{name}", tank, "0", 1 / (omega ** 2 * equivalent_c), "hot"))
        loop = (termination + switch.ohms) / len(ports)
        conductance = scale * fold_ratio(parameters.paths) / loop
        if conductance > 0:
            elements.append(Element("r", f"rharm_{name}", tank, "0", 1 / conductance, "hot"))
    return elements, paths


def network(parameters, elements, paths, kelvin):
    """npath network of the elements; solve drives rsrc as a Norton source."""
    net = Network(parameters.f0)
    temperature = {"hot": kelvin, "reference": REFERENCE_KELVIN, "silent": REFERENCE_KELVIN}
    ground = {"0": None}
    for element in elements:
        a, b = ground.get(element.a, element.a), ground.get(element.b, element.b)
        if element.kind == "r":
            net.resistor(element.name, a, b, element.value, temperature[element.kelvin])
        elif element.kind == "c":
            net.capacitor(element.name, a, b, element.value)
        else:
            net.inductor(element.name, a, b, element.value)
    step = 1 / (parameters.f0 * parameters.paths)
    for name, ports, farads, switch, delay in paths:
        for k in range(parameters.paths):
            net.switched_capacitor(f"{name}{k}", ports, farads, switch.ohms,
                                   k * step + delay, switch.width, kelvin)
    return net


@dataclass
class Response:
    loss_db: float            # insertion loss, -20 log |S21|
    available_loss_db: float
    s22_db: float
    nf_db: float


def response(parameters, elements, paths, kelvin, nodes=QUADRATURE):
    net = network(parameters, elements, paths, kelvin)
    ohms = parameters.source_ohms
    solution = net.solve("rf_in", ohms, "rf_out", OFFSET_HZ, nodes)
    s21 = 2 * solution.gain
    output = 1 / (1 / solution.output_impedance - 1 / ohms)
    s22 = (output - ohms) / (output + ohms)
    return Response(loss_db=-20 * math.log10(abs(s21)),
                    available_loss_db=-10 * math.log10(available_gain(solution, ohms, ohms)),
                    s22_db=20 * math.log10(abs(s22)),
                    nf_db=10 * math.log10(noise_factor(solution, "rsrc", "rload")))


def fit_scale(loss_of, target_db, tolerance=FIT_DB):
    """The harmonic-loss scale at which loss_of(scale) meets target_db, by bisection."""
    low = loss_of(0.0)
    if low > target_db + tolerance:
        raise MeasurementError(f"the equivalent loses {low:.3f} dB without harmonic loss, "
                               f"more than the {target_db:.3f} dB it must carry")
    high = 1.0
    while loss_of(high) < target_db:
        high *= 2
        if high > 1e4:
            raise MeasurementError(f"no harmonic loss brings the equivalent to {target_db:.3f} dB")
    low = 0.0
    for _ in range(200):
        middle = (low + high) / 2
        if loss_of(middle) < target_db:
            low = middle
        else:
            high = middle
        if high - low < 1e-9 * high:
            break
    scale = (low + high) / 2
    if abs(loss_of(scale) - target_db) > tolerance:
        raise MeasurementError(f"the harmonic-loss fit missed {target_db:.3f} dB")
    return scale


def fitted(parameters, code, target_db, kelvin):
    """Scale, elements and response of the linear equivalent that loses target_db."""
    def loss_of(scale):
        return response(parameters, *equivalent(parameters, code, scale), kelvin).loss_db
    scale = fit_scale(loss_of, target_db)
    elements, paths = equivalent(parameters, code, scale)
    return scale, elements, response(parameters, elements, paths, kelvin)


def folding_excess(parameters, code, kelvin, nodes=QUADRATURE):
    """Periodic over linear noise figure of the ideal-switch filter at equal loss.

    The linear form is fitted to the switched form's insertion loss, so the
    loss itself cancels. At 290 K a passive network's noise factor is its
    available loss, so what remains is the switched form's poorer output
    match, which lowers its available loss, and the share of the harmonics'
    power that is spent in the 290 K ends rather than in the switches at the
    corner's temperature.
    """
    switched = equivalent(parameters, code, 0.0, switched=True)
    coarse = response(parameters, *switched, kelvin, nodes)
    fine = response(parameters, *switched, kelvin, 2 * nodes)
    if abs(fine.nf_db - coarse.nf_db) > CONVERGENCE:
        raise MeasurementError(
            f"the periodic noise integral has not converged ({abs(fine.nf_db - coarse.nf_db):.3f} "
            f"dB between {nodes} and {2 * nodes} points an interval)")
    _, _, linear = fitted(parameters, code, fine.loss_db, kelvin)
    return fine.nf_db - linear.nf_db, fine


# ---------------------------------------------------------------- deck
def spice_lines(elements, kelvin):
    """Netlist lines of the equivalent with the source and its drive."""
    lines = ["vsig src 0 dc 0 ac 1"]
    for element in elements:
        a, b = ("src", element.a) if element.name == "rsrc" else (element.a, element.b)
        line = f"{element.name} {a} {b} {element.value:.9e}"
        if element.kelvin == "reference":
            line += f" dtemp={REFERENCE_KELVIN - kelvin:.4f}"
        elif element.kelvin == "silent":
            line += " noisy=0"
        lines.append(line)
    return "\n".join(lines)


def header_kelvin(header):
    """The corner's temperature from the .temp line of the header."""
    path = Path(header)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    found = re.findall(r"^\s*\.temp\s+([-+0-9.eE]+)\s*$", path.read_text(), flags=re.M | re.I)
    if len(found) != 1:
        raise MeasurementError(f"{path.name} does not give .temp once")
    return finite_number(found[0], f"{path.name}: .temp") + CELSIUS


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


# ---------------------------------------------------------------- estimate
def estimate(parameters, code, model_loss_db, kelvin, deck_values, nodes=QUADRATURE):
    """Figures of the estimate from the parameters and the deck's .noise results.

    deck_values(elements) runs the deck on the fitted equivalent and returns
    its nf_lti_db and ladder_loss_db. The model gives insertion loss only, so
    the equivalent is fitted to that, and the folding excess carries the
    difference in output match between the linear and switched forms.
    """
    scale, elements, linear = fitted(parameters, code, model_loss_db, kelvin)
    values = deck_values(elements)
    missing = [name for name in ("nf_lti_db", "ladder_loss_db") if name not in values]
    if missing:
        raise MeasurementError(f"the noise deck gave no {', '.join(missing)}")
    for name, own in (("nf_lti_db", linear.nf_db), ("ladder_loss_db", linear.loss_db)):
        if abs(values[name] - own) > AGREEMENT:
            raise MeasurementError(f"the deck's {name} is {values[name]:.3f} dB and this "
                                   f"model's {own:.3f} dB; they must describe the same network")

    excess, switched = folding_excess(parameters, code, kelvin, nodes)
    nf_db = values["nf_lti_db"] + excess

    # A passive network whose lossy elements are all at T or warmer has a
    # noise factor of at least 1 + (L - 1) T / 290 K, L its available loss.
    coldest = min(kelvin, REFERENCE_KELVIN)
    available = 10 ** (linear.available_loss_db / 10)
    bound_db = 10 * math.log10(1 + (available - 1) * coldest / REFERENCE_KELVIN)
    if nf_db < bound_db - AGREEMENT:
        raise MeasurementError(
            f"noise figure {nf_db:.3f} dB is below the {bound_db:.3f} dB that a passive network "
            f"of {linear.available_loss_db:.3f} dB available loss makes at {kelvin:.1f} K")
    oneport = switch_from(parameters.switch_shunt, 1 / parameters.f0)
    twoport = switch_from(parameters.switch_twoport, 1 / parameters.f0)
    return {
        "code":                code,
        "model_loss_db":       model_loss_db,
        "ladder_loss_db":      values["ladder_loss_db"],
        "available_loss_db":   linear.available_loss_db,
        "ladder_s22_db":       linear.s22_db,
        "harmonic_scale":      scale,
        "ron_oneport_ohm":     float(oneport.ohms),
        "ron_twoport_ohm":     float(twoport.ohms),
        "switched_loss_db":    switched.loss_db,
        "nf_lti_db":           values["nf_lti_db"],
        "fold_excess_db":      excess,
        "nf_db":               nf_db,
    }


# ---------------------------------------------------------------- bench
def noise_bench():
    folder, header, cells, supply = environment()
    kelvin = header_kelvin(header)
    figures, _ = calibrate(folder, header, cells, supply, climb_only=True)
    code = int(figures["trimmed_code"])
    parameters = read_parameters(folder / "model.params")

    def deck_values(elements):
        result = folder / "noise_equivalent.txt"
        result.unlink(missing_ok=True)
        resistors = " ".join(element.name for element in elements
                             if element.kind == "r" and element.kelvin != "silent")
        run_deck("noise", folder, header, cells,
                 {"* {equivalent}": spice_lines(elements, kelvin),
                  "{resistors}": resistors, "{f0}": f"{parameters.f0:.6e}"},
                 template=ROOT / "benches" / "noise.sp")
        return read_values(result)

    result = estimate(parameters, code, figures["trimmed_loss_db"], kelvin, deck_values)
    print(NOTE)
    show(result)
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m ankaline_meas.noise", file=sys.stderr)
        return 2
    try:
        return noise_bench()
    except (MeasurementError, subprocess.TimeoutExpired, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
