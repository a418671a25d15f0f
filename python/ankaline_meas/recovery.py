# ============================================================================
# recovery.py
# Climb and filter figures of the recovery bench
# ============================================================================

import re
import sys
from pathlib import Path

import numpy as np

from .command import run
from .filter import COLUMNS as FILTER_COLUMNS
from .filter import (DRIFTS, EARLY_START_S, LATE_START_S, WINDOW_S, edges, image_figures,
                     window_figures)
from .wrdata import MeasurementError, read_wrdata

# ---------------------------------------------------------------- bench plan
SUPPLY_V    = 1.8
SETTLED_S   = 5e-9
SAME_EDGE_S = 1e-9
BIT_COLUMNS = tuple(f"v(code{bit})" for bit in range(5))
COLUMNS     = FILTER_COLUMNS + ("v(run)", "v(done)") + BIT_COLUMNS
DATA_FILE   = "recovery.txt"
LOG_FILE    = "recovery.log"


# ---------------------------------------------------------------- logic lines
def crossings(time, values, rising):
    """Times where values cross half the supply, interpolated between samples."""
    rises, falls = edges(time, values, 0.5 * SUPPLY_V)
    return rises if rising else falls


def code_at(data, moment):
    levels = [np.interp(moment, data["time"], data[name]) for name in BIT_COLUMNS]
    return sum(int(level > 0.5 * SUPPLY_V) << bit for bit, level in enumerate(levels))


def climb(data):
    """Start code, end code and the time run rose at the end of the one climb.

    run is high out of reset, falls when the climb starts and must rise
    exactly once after that, on the same edge as done. The code must stay
    at full logic levels from then to the end of the run.
    """
    time = data["time"]
    falls = crossings(time, data["v(run)"], False)
    if not falls.size:
        raise MeasurementError("run never falls, so no climb started")
    rises = crossings(time, data["v(run)"], True)
    rises = rises[rises > falls[0]]
    if rises.size != 1 or falls.size != 1:
        raise MeasurementError(f"run falls {falls.size} times and rises {rises.size} times "
                               "after the climb starts, not once each")
    rise = float(rises[0])

    done = crossings(time, data["v(done)"], True)
    if done.size != 1 or abs(done[0] - rise) > SAME_EDGE_S:
        raise MeasurementError(f"done rises {done.size} times, not once at {rise * 1e9:.2f} ns with run")

    after = time >= rise + SETTLED_S
    if np.count_nonzero(after) < 2:
        raise MeasurementError("the run ends as run rises")
    for name in BIT_COLUMNS:
        bit = data[name][after]
        if not (np.all(bit > 0.8 * SUPPLY_V) or np.all(bit < 0.2 * SUPPLY_V)):
            raise MeasurementError(f"{name} moves or sits between levels after run rises")

    return code_at(data, falls[0] + SETTLED_S), code_at(data, rise + SETTLED_S), rise


# ---------------------------------------------------------------- log
def time_points(path):
    """Time-point count from the ngspice log, after a check for errors."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines()
              if re.match(r"\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line]
    if errors:
        raise MeasurementError(f"{path}: " + "; ".join(errors[:3]))
    points = re.findall(r"^time_points = (\d+)\s*$", text, flags=re.M)
    if len(points) != 1:
        raise MeasurementError(f"{path} does not give the time-point count once")
    return int(points[0])


# ---------------------------------------------------------------- figures
def figures(folder):
    folder = Path(folder)
    points = time_points(folder / LOG_FILE)
    data = read_wrdata(folder / DATA_FILE, COLUMNS)
    start_code, code, rise = climb(data)

    # both windows are timed from run rising, as the filter bench's are from 0
    measured, images = window_figures(data, rise + LATE_START_S)
    early, _ = window_figures(data, rise + EARLY_START_S)

    values = {"start_code": start_code, "code": code, "run_rise_us": rise * 1e6}
    values.update(measured)
    values["image_dbc"] = image_figures(images)["image_dbc"]
    for name in DRIFTS:
        stem, unit = name.rsplit("_", 1)
        values[f"{stem}_drift_{unit}"] = measured[name] - early[name]
    values["window_end_us"] = (rise + LATE_START_S + WINDOW_S) * 1e6
    values["time_points"] = points
    return values


def main(argv=None):
    return run("recovery", argv, ".", figures)


if __name__ == "__main__":
    sys.exit(main())
