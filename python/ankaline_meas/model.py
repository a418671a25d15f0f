# ============================================================================
# model.py
# Block runs, model parameters and the model's calibration
# ============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .calibrate import notch_position
from .wrdata import MeasurementError, read_wrdata

ROOT       = Path(__file__).resolve().parents[2]
F0         = 400e6
PERIOD     = 1 / F0
PATHS      = 4
HARMONICS  = 6
PILOT_DBM  = -15.0
SOURCE     = 50.0
GRID       = 2.5e-12
MERGE      = 0.03
CODES      = 32
NGSPICE_S  = 1200

# Clock duty of the filter deck, and the range its --duty accepts
DUTY_LINE    = ".param duty = 0.5"
DUTY_MIN_PCT = 40.0
DUTY_MAX_PCT = 60.0

# Open-circuit peak of the pilot available from the 50 ohm source
PILOT_V = 2 * math.sqrt(2 * SOURCE * 10 ** ((PILOT_DBM - 30) / 10))

ADMITTANCES = ("coil", "shunt_off", "shunt_on", "twoport_a_off", "twoport_b_off",
               "twoport_on", "preamp_calibration", "preamp_run")


# ---------------------------------------------------------------- block runs
def deck_text(template, header, cells):
    """A block deck with the corner's header and cells in place."""
    text = Path(template).read_text()
    for key, value in (("{header}", header), ("{cells}", cells), ("{root}", str(ROOT))):
        text = text.replace(key, str(value))
    return text


def run_deck(name, folder, header, cells, replace=None, template=None):
    """Write benches/model/NAME.sp, or template, into folder and run it; raise on any failure."""
    template = template or ROOT / "benches" / "model" / f"{name}.sp"
    text = deck_text(template, header, cells)
    for old, new in (replace or {}).items():
        if old not in text:
            raise MeasurementError(f"{name}.sp has no {old!r} to replace")
        text = text.replace(old, new)
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, timeout=NGSPICE_S)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line]
    if result.returncode != 0 or errors:
        raise MeasurementError(f"block run {name} failed (exit {result.returncode}): "
                               + "; ".join(errors[:3]))
    return log


# ---------------------------------------------------------------- readers
def read_table(path, columns):
    """Rows of numbers under a header line, each with the given column count."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasurementError(f"{path.name} line {number}: {len(fields)} fields, not {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path.name} line {number}: not a number") from None
    if not rows:
        raise MeasurementError(f"{path.name} holds no rows")
    return np.array(rows)


def read_admittances(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} is missing")
    values = {}
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        if len(fields) != 3:
            raise MeasurementError(f"{path.name}: garbled line {line!r}")
        try:
            values[fields[0]] = complex(float(fields[1]), float(fields[2]))
        except ValueError:
            raise MeasurementError(f"{path.name}: garbled line {line!r}") from None
    missing = [name for name in ADMITTANCES if name not in values]
    if missing:
        raise MeasurementError(f"{path.name} lacks {', '.join(missing)}")
    return values


def series_rc(admittance):
    """Series resistance and capacitance of an admittance at f0."""
    impedance = 1 / admittance
    if impedance.imag >= 0:
        raise MeasurementError(f"admittance {admittance:.4g} is not capacitive")
    return impedance.real, -1 / (2 * math.pi * F0 * impedance.imag)


def shunt_gc(admittance):
    return admittance.real, admittance.imag / (2 * math.pi * F0)


# ---------------------------------------------------------------- switch waveforms
def gate_curve(path, probe, share=1.0):
    """Switch conductance against gate voltage from a slow gate ramp at probe volts."""
    curve = read_table(path, 3)
    if np.any(np.diff(curve[:, 1]) <= 0):
        raise MeasurementError(f"{Path(path).name}: the gate voltage does not rise")
    return curve[:, 1], np.clip(-curve[:, 2] / probe / share, 0, None)


def conductance(time, gate, volts, siemens):
    """One switch's conductance over the last period of its gate waveform.

    The gate voltage from the transient is mapped through the DC curve, so
    the gate-edge currents that a transient probe would see never enter.
    """
    if time[-1] - time[0] < PERIOD:
        raise MeasurementError("the switching run is shorter than one period")
    if gate.max() > volts[-1] + 0.05 or gate.min() < volts[0] - 0.05:
        raise MeasurementError(f"the gate swings {gate.min():.3f} to {gate.max():.3f} V, "
                               f"outside the curve's {volts[0]:.3f} to {volts[-1]:.3f} V")
    grid = time[-1] - PERIOD + np.arange(0, PERIOD, GRID)
    return np.interp(np.interp(grid, time, gate), volts, siemens)


def segments(values):
    """Piecewise-constant segments (start, length, conductance) over a period.

    Samples below a ten-thousandth of the peak are open. Neighbouring closed
    samples merge while they stay within MERGE of the peak of each other.
    """
    values = np.asarray(values, float)
    peak = values.max()
    if not peak > 0:
        raise MeasurementError("the switch never conducts")
    closed = values > 1e-4 * peak
    result = []
    index = 0
    while index < len(values):
        stop = index + 1
        if closed[index]:
            while (stop < len(values) and closed[stop]
                   and abs(values[stop] - values[index]) < MERGE * peak):
                stop += 1
            value = float(values[index:stop].mean())
        else:
            while stop < len(values) and not closed[stop]:
                stop += 1
            value = 0.0
        result.append((index * GRID, (stop - index) * GRID, value))
        index = stop
    return result


# ---------------------------------------------------------------- parameter file
def parameters(folder, detector=None, offset_v=None, wake=None):
    """The model's parameter file text from the block runs in folder."""
    folder = Path(folder)
    bank = read_table(folder / "bank.txt", 7)
    if len(bank) != CODES or list(bank[:, 0]) != list(range(CODES)):
        raise MeasurementError("bank.txt does not hold codes 0 to 31 in turn")
    admittance = read_admittances(folder / "admittances.txt")
    gates = read_wrdata(folder / "switching.txt",
                        ["time", "v(xshunt_in.gate0)", "v(xtwoport.gate0)"])
    probe_text = (folder / "gate_probe.txt").read_text().split() \
        if (folder / "gate_probe.txt").is_file() else []
    if len(probe_text) != 2 or probe_text[0] != "probe_v":
        raise MeasurementError("gate_probe.txt is missing or garbled")
    probe = float(probe_text[1])
    shunt_iv = read_table(folder / "shunt_iv.txt", 2)
    twoport_iv = read_table(folder / "twoport_iv.txt", 2)

    # both switches of a two-port path carry the current from its capacitor
    shunt = conductance(gates["time"], gates["v(xshunt_in.gate0)"],
                        *gate_curve(folder / "shunt_gate.txt", probe))
    twoport = conductance(gates["time"], gates["v(xtwoport.gate0)"],
                          *gate_curve(folder / "twoport_gate.txt", probe, share=2.0))

    _, c1 = series_rc(admittance["shunt_on"] - admittance["shunt_off"])
    _, c2 = series_rc(admittance["twoport_on"] - admittance["twoport_a_off"] - admittance["twoport_b_off"])
    coil = 1 / admittance["coil"]

    lines = [
        "# Ankaline model parameters, written by python/ankaline_meas/model.py",
        "# from the block runs of benches/model at one corner",
        f"paths {PATHS}",
        f"harmonics {HARMONICS}",
        f"f0_hz {F0:.6e}",
        f"source_ohms {SOURCE:.6e}",
        f"coil {coil.real:.6e} {coil.imag / (2 * math.pi * F0):.6e}",
        "node 0 {:.6e} {:.6e}".format(*shunt_gc(admittance["shunt_off"])),
        "node 2 {:.6e} {:.6e}".format(*shunt_gc(admittance["twoport_a_off"])),
        "node 3 {:.6e} {:.6e}".format(*shunt_gc(admittance["twoport_b_off"])),
        "node 5 {:.6e} {:.6e}".format(*shunt_gc(admittance["shunt_off"])),
        "preamp_calibration {:.6e} {:.6e}".format(*shunt_gc(admittance["preamp_calibration"])),
        "preamp_run {:.6e} {:.6e}".format(*shunt_gc(admittance["preamp_run"])),
        f"path_shunt {c1:.6e}",
        f"path_twoport {c2:.6e}",
        f"pilot_v {PILOT_V:.6e}",
    ]
    for code, y11r, y11i, y12r, y12i, y22r, y22i in bank:
        y11, y12, y22 = complex(y11r, y11i), complex(y12r, y12i), complex(y22r, y22i)
        rs, cs = series_rc(-y12)
        lines.append("bank {} {:.6e} {:.6e} {:.6e} {:.6e} {:.6e} {:.6e}".format(
            int(code), rs, cs, *shunt_gc(y11 + y12), *shunt_gc(y22 + y12)))
    for name, values in (("switch_shunt", shunt), ("switch_twoport", twoport)):
        pieces = segments(values)
        lines.append(f"{name} {len(pieces)}")
        lines += [f"{start:.6e} {length:.6e} {value:.6e}" for start, length, value in pieces]
    for name, curve in (("iv_shunt", shunt_iv), ("iv_twoport", twoport_iv)):
        lines.append(f"{name} {len(curve)}")
        lines += [f"{volts:.6e} {amps:.6e}" for volts, amps in curve]
    if detector is not None:
        lines.append(f"detector {len(detector)}")
        lines += [f"{volts:.6e} {level:.6e}" for volts, level in sorted(detector)]
    if offset_v is not None:
        lines.append(f"comparator_offset_v {offset_v:.6e}")
    if wake is not None:
        lines.append(f"wake {len(wake)}")
        lines += [f"{since:.6e} {error:.6e}" for since, error in wake]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- front end run
CYCLE        = 40e-9
SETTLE       = 2 * CYCLE
EDGE         = 50e-12
ENABLE       = 10e-9
WAKE_WINDOW  = 1.6e-6
WAKE_STEP    = 10e-9
WAKE_NEAR_V  = 0.1e-3
SETTLED_SPAN = 400e-9
SETTLED_V    = 0.5e-3
RIPPLE_READS = 25


def pwl(name, node, points):
    """A PWL source through (time, value) corners, with EDGE-long steps."""
    corners = []
    for time, value in points:
        if corners and time <= corners[-1][0]:
            raise MeasurementError(f"{name}: time {time} does not follow {corners[-1][0]}")
        if corners and value != corners[-1][1]:
            corners.append((time, corners[-1][1]))
            corners.append((time + EDGE, value))
        elif not corners:
            corners.append((time, value))
    text = " ".join(f"{time:.6e} {value:.6e}" for time, value in corners)
    return f"{name} {node} 0 pwl({text})"


def front_end_plan(amplitudes, pair, supply):
    """Stimulus lines, read times and the run's stop time.

    The run starts from power-up, with det_enable low, and the detector
    tracks the smallest code amplitude from det_enable's rise. It is read
    every WAKE_STEP until the end of WAKE_WINDOW, which gives its wake curve
    at the instants where the logic holds det_a and det_b after its wake.
    Then it sees the other code amplitudes in rising order, one every two
    cycles as in a climb. Then each order of the pair is held on det_a and
    det_b and fired direct and swapped, as the logic does.
    """
    order = sorted(range(len(amplitudes)), key=lambda code: amplitudes[code])
    envelope = [(0.0, amplitudes[order[0]])]
    enable = [(0.0, 0.0), (ENABLE, supply)]
    sample_a = [(0.0, 0.0), (ENABLE, supply)]
    sample_b = [(0.0, 0.0), (ENABLE, supply)]
    clock = [(0.0, 0.0)]
    swap = [(0.0, 0.0)]
    steps = int(round(WAKE_WINDOW / WAKE_STEP))
    wake = [ENABLE + step * WAKE_STEP for step in range(1, steps)]
    reads = []
    time = ENABLE + WAKE_WINDOW - SETTLE
    for code in order:
        envelope.append((time, amplitudes[code]))
        time += SETTLE
        reads.append((code, time - 1e-9))

    # Each order starts from the first code's level held three settling
    # times longer, as in a climb, where the detector comes from a
    # neighbouring code; falling levels settle slowest.
    decisions = []
    for first, second in (pair, pair[::-1]):
        envelope.append((time, amplitudes[first]))
        sample_a.append((time, supply))
        sample_b.append((time, supply))
        time += 4 * SETTLE
        envelope.append((time, amplitudes[second]))
        sample_a.append((time, 0.0))
        time += SETTLE
        sample_b.append((time, 0.0))
        time += CYCLE
        clock.append((time, supply))
        time += CYCLE
        direct = time - 1e-9
        clock.append((time, 0.0))
        swap.append((time, supply))
        time += CYCLE
        clock.append((time, supply))
        time += CYCLE
        swapped = time - 1e-9
        clock.append((time, 0.0))
        swap.append((time, 0.0))
        decisions.append((first, second, direct, swapped))
    stop = time + CYCLE

    lines = [
        pwl("venvelope", "envelope", envelope),
        pwl("vdet_enable", "det_enable", enable),
        pwl("vsample_a", "sample_a", sample_a),
        pwl("vsample_b", "sample_b", sample_b),
        pwl("vcmp_clk", "cmp_clk", clock),
        pwl("vswap", "swap", swap),
        f".csparam stop_time = {stop:.6e}",
    ]
    return "\n".join(lines), reads, wake, decisions, stop


def front_end_figures(path, reads, wake, decisions, supply):
    """Detector table, wake curve, decision checks and margins from front_end.txt.

    The wake curve is det_a at each wake instant less det_a at the last,
    against the time since det_enable rose. Both are averaged over one
    pilot period centred on the instant, which removes the detector ripple.
    The last must have settled: det_a may move by at most SETTLED_V over
    the SETTLED_SPAN before it.
    """
    data = read_wrdata(path, ["time", "v(det_a)", "v(det_b)", "v(cmp_out)"])
    time = data["time"]

    def at(name, instant):
        if not time[0] <= instant <= time[-1]:
            raise MeasurementError(f"front_end.txt does not reach {instant:.4g} s")
        return float(np.interp(instant, time, data[name]))

    def averaged(instant):
        points = instant + PERIOD * ((np.arange(RIPPLE_READS) + 0.5) / RIPPLE_READS - 0.5)
        return float(np.mean([at("v(det_a)", point) for point in points]))

    table = [(code, at("v(det_a)", instant)) for code, instant in reads]
    if not wake or max(wake) >= reads[0][1] - PERIOD / 2:
        raise MeasurementError("the wake instants do not all precede the first level")
    settled = averaged(wake[-1])
    drift = settled - averaged(wake[-1] - SETTLED_SPAN)
    if abs(drift) > SETTLED_V:
        raise MeasurementError(f"det_a still moved {1e3 * drift:.3f} mV in the "
                               f"{1e9 * SETTLED_SPAN:.0f} ns before the end of its wake")
    curve = [(instant - ENABLE, averaged(instant) - settled) for instant in wake]

    results = []
    for first, second, direct, swapped in decisions:
        held = (at("v(det_a)", direct), at("v(det_b)", direct))
        fired = []
        for instant in (direct, swapped):
            level = at("v(cmp_out)", instant)
            if 0.2 * supply < level < 0.8 * supply:
                fired.append(None)
            else:
                fired.append(level > 0.5 * supply)
        results.append((first, second, held, fired))
    return table, curve, results


def wake_settled(curve, within=WAKE_NEAR_V):
    """Time since det_enable rose from which the wake curve stays within the given error."""
    since = np.array([point[0] for point in curve])
    error = np.abs([point[1] for point in curve])
    outside = np.flatnonzero(error > within)
    if not outside.size:
        return float(since[0])
    if outside[-1] == len(since) - 1:
        raise MeasurementError("the wake curve ends outside its tolerance")
    return float(since[outside[-1] + 1])


def settled_wake(curve, within=WAKE_NEAR_V):
    """The wake curve up to the instant it settles, where it ends at zero.

    Below that error the curve is ripple and the simulator's residue, and
    the model must hold the settled level, so that two equal levels still tie.
    """
    settled = wake_settled(curve, within)
    return [point for point in curve if point[0] < settled] + [(settled, 0.0)]


def judge_decisions(results, amplitudes):
    """Correct firings of the pair in both orders, and the smallest held difference.

    The code of smaller amplitude must win both the direct and the swapped
    firing. A firing that did not resolve counts as wrong.
    """
    correct = 0
    margin = math.inf
    for first, second, (level_a, level_b), (direct, swapped) in results:
        first_larger = amplitudes[first] > amplitudes[second]
        correct += direct is not None and direct == first_larger
        correct += swapped is not None and swapped == (not first_larger)
        margin = min(margin, abs(level_a - level_b))
    return correct, margin


def offset_figure(path, supply, period=40e-9, first_edge=10e-9):
    """Comparator offset from the ramp: the mean of its two trip points."""
    data = read_wrdata(path, ["time", "v(out)", "v(diff)"])
    time = data["time"]
    half = (time[-1] - time[0]) / 2
    edges = np.arange(first_edge, time[-1] - period / 2, period)
    decided = np.interp(edges + period / 2 - 2e-9, time, data["v(out)"]) > 0.5 * supply
    difference = np.interp(edges, time, data["v(diff)"])
    rising = edges < half
    up = np.nonzero(rising & decided)[0]
    down = np.nonzero(~rising & ~decided)[0]
    if not len(up) or not len(down) or decided[0]:
        raise MeasurementError("the ramp comparator did not flip once each way")
    trip_up = difference[up[0]]
    trip_down = difference[down[0]]
    return (trip_up + trip_down) / 2, trip_up - trip_down


# ---------------------------------------------------------------- code table
TABLE_COLUMNS = ("code", "loss_db", "rejection_350_db", "rejection_450_db", "s11_db",
                 "bandwidth_mhz", "centre_mhz", "notch_mv", "level_v", "climb_end")
REJECTION_DB  = 30.0
MATCH_DB      = -7.0
BANDWIDTH_MHZ = (8.0, 18.0)
CENTRE_MHZ    = (396.0, 404.0)
TRIM_LOSS_DB  = 0.5


def read_code_table(path):
    """The model's figures at every code, columns by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} is missing")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != TABLE_COLUMNS:
        raise MeasurementError(f"{path.name} does not start with the header {' '.join(TABLE_COLUMNS)}")
    rows = read_table(path, len(TABLE_COLUMNS))
    if len(rows) != CODES or list(rows[:, 0]) != list(range(CODES)):
        raise MeasurementError(f"{path.name} does not hold codes 0 to {CODES - 1} in turn")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path.name} holds a value that is not finite")
    ends = rows[:, -1]
    if np.any(ends != np.round(ends)) or np.any((ends < 0) | (ends >= CODES)):
        raise MeasurementError(f"{path.name}: a climb ends outside codes 0 to {CODES - 1}")
    return {name: rows[:, index] for index, name in enumerate(TABLE_COLUMNS)}


def row_margins(table):
    """Each code's smallest margin to the filter rows, in dB and in MHz.

    Rejection on both sides and S11 give the margin in dB, bandwidth and
    centre the one in MHz. A code holds every row when neither is negative.
    """
    decibels = np.minimum.reduce([table["rejection_350_db"] - REJECTION_DB,
                                  table["rejection_450_db"] - REJECTION_DB,
                                  MATCH_DB - table["s11_db"]])
    megahertz = np.minimum.reduce([table["bandwidth_mhz"] - BANDWIDTH_MHZ[0],
                                   BANDWIDTH_MHZ[1] - table["bandwidth_mhz"],
                                   table["centre_mhz"] - CENTRE_MHZ[0],
                                   CENTRE_MHZ[1] - table["centre_mhz"]])
    return decibels, megahertz


def holding_codes(table):
    """True at each code where the model holds every filter row."""
    decibels, megahertz = row_margins(table)
    return (decibels >= 0) & (megahertz >= 0)


def best_code(table):
    """Lowest-loss code at which the model holds every filter row."""
    holding = np.nonzero(holding_codes(table))[0]
    if not len(holding):
        raise MeasurementError("no code holds every filter row on the model")
    return int(holding[np.argmin(table["loss_db"][holding])])


def trim_figures(table, trimmed, notch, trim_offset):
    """Trim gap, climb error, the window about the calibrated code and the notch position.

    The gap is the worst over the climbs from every start code, never below
    zero. The window is the calibrated code and both its neighbours: each
    must hold every row within TRIM_LOSS_DB of the best code, and a
    neighbour beyond the code range counts as a miss.
    """
    loss = table["loss_db"]
    best = best_code(table)
    ends = table["climb_end"].astype(int)
    target = min(max(notch + trim_offset, 0), CODES - 1)
    decibels, megahertz = row_margins(table)
    holding = holding_codes(table)
    window = [code for code in (trimmed - 1, trimmed, trimmed + 1) if 0 <= code < CODES]
    failures = 3 - len(window) + sum(
        1 for code in window if not holding[code] or loss[code] - loss[best] > TRIM_LOSS_DB)
    position = notch_position(table["notch_mv"])
    return {
        "best_code": best,
        "best_loss_db": float(loss[best]),
        "trim_loss_gap_db": max(0.0, float(np.max(loss[ends] - loss[best]))),
        "climb_code_error": int(np.max(np.abs(ends - target))),
        "window_failures": failures,
        "window_margin_db": float(np.min(decibels[window])),
        "window_margin_mhz": float(np.min(megahertz[window])),
        "window_gap_db": float(np.max(loss[window]) - loss[best]),
        "notch_position_codes": position,
        "notch_offset_codes": abs(position - round(position)),
    }


# ---------------------------------------------------------------- pipeline
def icarus(folder, arguments, log_name):
    """Compile the model, the logic and model_climb.sv, run them, return stdout."""
    folder = Path(folder)
    binary = folder / "model_climb.vvp"
    sources = [ROOT / "model" / "ankaline_model.sv", ROOT / "rtl" / "ankaline_cal.sv",
               ROOT / "benches" / "model_loop.sv", ROOT / "benches" / "model_climb.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasurementError("iverilog failed: " + compiled.stderr.strip()[-500:])
    result = subprocess.run(["vvp", "-n", binary.name] + arguments, cwd=folder,
                            capture_output=True, text=True, timeout=NGSPICE_S)
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasurementError(f"the model run failed, see {log_name}: "
                               + (result.stdout + result.stderr).strip()[-400:])
    return result.stdout


def printed_figures(text):
    """name = number lines of a run's output."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"([a-z_0-9]+) = ([-+0-9.eE]+|nan|inf|-inf)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def calibrate(folder, header, cells, supply, climb_only=False):
    """Block runs, then the model and the logic; returns the figures."""
    folder = Path(folder)
    run_deck("ac", folder, header, cells)
    run_deck("switch_dc", folder, header, cells)
    run_deck("switching", folder, header, cells)
    (folder / "model_sweep.params").write_text(parameters(folder))
    icarus(folder, ["+model=model_sweep.params", "+amplitudes=amplitudes.txt"], "model_sweep.log")
    sweep = read_table(folder / "amplitudes.txt", 3)
    amplitudes = list(sweep[:, 1])
    notch = int(np.argmin(amplitudes))
    neighbours = [code for code in (notch - 1, notch + 1) if 0 <= code < CODES]
    partner = min(neighbours, key=lambda code: abs(amplitudes[code] - amplitudes[notch]))

    stimulus, reads, wake, decisions, _ = front_end_plan(amplitudes, (notch, partner), supply)
    run_deck("front_end", folder, header, cells, {"* {stimulus}": stimulus})
    table, curve, results = front_end_figures(folder / "front_end.txt", reads, wake, decisions,
                                              supply)
    correct, margin = judge_decisions(results, amplitudes)
    detector = [(amplitudes[code], level) for code, level in table]
    notch_level = dict(table)[notch]

    run_deck("offset", folder, header, cells, {"{common}": f"{notch_level:.6f}"})
    offset, hysteresis = offset_figure(folder / "offset.txt", supply)

    wake_curve = settled_wake(curve)
    (folder / "model.params").write_text(parameters(folder, detector, offset, wake_curve))
    arguments = ["+model=model.params"] + (["+climb_only"] if climb_only else [])
    table = folder / "code_table.txt"
    table.unlink(missing_ok=True)
    figures = printed_figures(icarus(folder, arguments, "model_climb.log"))
    expected = ["notch_code", "trimmed_code", "trimmed_loss_db", "wake_error_mv"]
    if not climb_only:
        expected += ["trim_offset", "oob_iip3_50_dbm", "oob_iip3_100_dbm"]
    missing = [name for name in expected if name not in figures]
    if missing:
        raise MeasurementError(f"the model printed no {', '.join(missing)}; see model_climb.log")
    if not 0 <= figures["trimmed_code"] < CODES:
        raise MeasurementError(f"the model's calibration ended on code {figures['trimmed_code']}")
    if not climb_only:
        figures.update(trim_figures(read_code_table(table), int(figures["trimmed_code"]),
                                    int(figures["notch_code"]), int(figures["trim_offset"])))
    figures.update({
        "front_end_decisions": correct,
        "front_end_margin_mv": 1e3 * margin,
        "comparator_offset_mv": 1e3 * offset,
        "comparator_hysteresis_mv": 1e3 * hysteresis,
        "notch_level_v": notch_level,
        "wake_settled_ns": 1e9 * wake_curve[-1][0],
    })
    return figures, len(decisions) * 2


# ---------------------------------------------------------------- benches
def environment():
    """Run folder, header, cell netlist and supply from signoff's variables."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set: run through signoff")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


def model_bench():
    folder, header, cells, supply = environment()
    figures, decisions = calibrate(folder, header, cells, supply)
    show(figures)
    if figures["front_end_decisions"] != decisions:
        print(f"model: {decisions - figures['front_end_decisions']} of {decisions} front-end "
              "firings wrong or unresolved", file=sys.stderr)
        return 1
    return 0


def duty_line(percent):
    """The filter deck's duty parameter for a clock duty in percent at half swing."""
    try:
        duty = float(percent)
    except (TypeError, ValueError):
        raise MeasurementError(f"clock duty {percent!r} is not a number") from None
    if not DUTY_MIN_PCT <= duty <= DUTY_MAX_PCT:
        raise MeasurementError(f"clock duty {duty}% lies outside {DUTY_MIN_PCT} to {DUTY_MAX_PCT}%")
    return f".param duty = {duty / 100:.6g}"


def filter_bench(duty_percent=50):
    from .filter import measure
    duty = duty_line(duty_percent)
    folder, header, cells, supply = environment()
    figures, _ = calibrate(folder, header, cells, supply, climb_only=True)
    code = int(figures["trimmed_code"])
    log = run_deck("filter", folder, header, cells, {"{code}": str(code), DUTY_LINE: duty},
                   template=ROOT / "benches" / "filter.sp")
    points = re.findall(r"^time_points = (\d+)", log.read_text(), flags=re.M)
    if len(points) != 1:
        raise MeasurementError("filter.log does not give the time-point count once")
    measured = measure(folder / "filter.txt")
    measured["model_loss_error_db"] = abs(figures["trimmed_loss_db"] - measured["insertion_loss_db"])
    measured["model_loss_db"] = figures["trimmed_loss_db"]
    measured["code"] = code
    measured["notch_code"] = int(figures["notch_code"])
    measured["time_points"] = int(points[0])
    show(measured)
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"model": model_bench, "filter": filter_bench}
    options = {}
    if len(argv) == 3 and argv[0] == "filter" and argv[1] == "--duty":
        options["duty_percent"] = argv[2]
    elif len(argv) != 1 or argv[0] not in benches:
        print("usage: python3 -m ankaline_meas.model model | filter [--duty PERCENT]", file=sys.stderr)
        return 2
    try:
        return benches[argv[0]](**options)
    except (MeasurementError, subprocess.TimeoutExpired, OSError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
