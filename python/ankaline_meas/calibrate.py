# ============================================================================
# calibrate.py
# Sweep and climb figures of the calibrate bench
# ============================================================================

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .command import run
from .wrdata import MeasurementError, finite_number, read_wrdata

# ---------------------------------------------------------------- bench plan
CODES       = 32
SWEEP_NS    = 220.0
STEP_NS     = 20.0
WINDOW_NS   = 10.0
START_STEP  = 3
FIRST_SEEN  = 3
SETTLED_NS  = 1.0
IDLE_US     = 1.0
BIT_COLUMNS = tuple(f"v(code{bit})" for bit in range(5))
COLUMNS     = ("time", "v(xdut.det_a)", "v(xdut.det_b)", *BIT_COLUMNS, "v(det_enable)",
               "v(sample_a)", "v(sample_b)", "v(cmp_clk)", "v(busy)")


@dataclass
class Decision:
    current: int
    neighbour: int
    margin_mv: float


@dataclass
class Climb:
    start: int
    final: int
    decisions: list
    idle_s: float = 0.0

    @property
    def stop(self):
        """Code that the climb stops on, before the logic adds trim_offset."""
        return self.decisions[-1].current if self.decisions else self.start


# ---------------------------------------------------------------- sweep
def sweep_levels(data, pilot_hz):
    """Amplitude at rf_in for each code, in mV.

    Each code is read over the last WINDOW_NS of its step by a least-squares
    fit of the pilot, an offset and nothing else, so the samples need not be
    evenly spaced. pilot_hz is the source's own frequency, which the deck
    sets below 400 MHz to undo the integration's frequency warp.
    """
    time, signal = data["time"], data["v(rf_in)"]
    levels = np.empty(CODES)
    for code in range(CODES):
        first = (SWEEP_NS + STEP_NS * code) * 1e-9
        inside = (time >= first) & (time <= first + WINDOW_NS * 1e-9)
        if np.count_nonzero(inside) < 20:
            raise MeasurementError(f"code {code}: {np.count_nonzero(inside)} samples in its window")
        phase = 2 * np.pi * pilot_hz * time[inside]
        basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
        (cosine, sine, _), *_ = np.linalg.lstsq(basis, signal[inside], rcond=None)
        levels[code] = 1e3 * np.hypot(cosine, sine)
    return levels


def notch_position(levels):
    """Code of the notch, between codes.

    The parabola goes through the squared amplitudes of the three smallest
    codes, since the squared magnitude of a resistance in series with a
    reactance that is linear in the code is itself a parabola.
    """
    chosen = np.sort(np.argsort(levels)[:3])
    power = levels[chosen] ** 2
    curve = np.polyfit(chosen.astype(float), power, 2)
    if curve[0] <= 0:
        raise MeasurementError(f"the three smallest amplitudes at codes {chosen.tolist()} open downwards")
    return float(-curve[1] / (2 * curve[0]))


# ---------------------------------------------------------------- climbs
def edges(signal, threshold, rising):
    high = signal > threshold
    if rising:
        return np.flatnonzero(~high[:-1] & high[1:]) + 1
    return np.flatnonzero(high[:-1] & ~high[1:]) + 1


def value_before(time, signal, index, before_s):
    """Value of a signal a little before the sample at index."""
    return float(np.interp(time[index] - before_s, time, signal))


def read_climbs(data):
    """Split the run into climbs (busy high) and their decisions."""
    time = data["time"]
    threshold = 0.5 * float(np.max(data["v(busy)"]))
    if threshold < 0.3:
        raise MeasurementError("busy never rises")
    before = SETTLED_NS * 1e-9

    def code_at(moment):
        levels = [np.interp(moment, time, data[name]) for name in BIT_COLUMNS]
        return sum(int(level > threshold) << number for number, level in enumerate(levels))

    starts = edges(data["v(busy)"], threshold, True)
    stops = edges(data["v(busy)"], threshold, False)
    enabled = np.flatnonzero(data["v(det_enable)"] > threshold)
    climbs = []
    for first in starts:
        later = stops[stops > first]
        if not later.size:
            raise MeasurementError(f"the climb that starts at {time[first] * 1e9:.1f} ns never ends")
        last = later[0]

        def inside(found):
            return found[(found > first) & (found <= last)]

        holds_a = inside(edges(data["v(sample_a)"], threshold, False))
        holds_b = inside(edges(data["v(sample_b)"], threshold, False))
        fires = inside(edges(data["v(cmp_clk)"], threshold, True))
        if not (holds_a.size == holds_b.size and fires.size == 2 * holds_a.size):
            raise MeasurementError(
                f"the climb at {time[first] * 1e9:.1f} ns holds {holds_a.size} and {holds_b.size} "
                f"times and fires {fires.size} times")

        decisions = []
        for hold_a, hold_b, fire in zip(holds_a, holds_b, fires[::2]):
            level_a = value_before(time, data["v(xdut.det_a)"], fire, before)
            level_b = value_before(time, data["v(xdut.det_b)"], fire, before)
            decisions.append(Decision(code_at(time[hold_a] - before), code_at(time[hold_b] - before),
                                      abs(level_a - level_b) * 1e3))
        final = code_at(min(time[last] + 5e-9, time[-1]))
        start = decisions[0].current if decisions else final

        # det_enable rises on the edge that raises busy
        earlier = enabled[time[enabled] < time[first] - before]
        idle = time[first] - (time[earlier[-1]] if earlier.size else time[0])
        climbs.append(Climb(start, final, decisions, idle))
    return climbs


def judge(climb, best):
    """Correct decisions among the first FIRST_SEEN of a climb.

    A decision is correct when the climb moves closer to the best code, when
    it turns to look towards the best code, or when it stops at the best code.
    """
    correct = 0
    steps = climb.decisions[:FIRST_SEEN]
    for number, decision in enumerate(steps):
        here = decision.current
        if number + 1 < len(climb.decisions):
            following = climb.decisions[number + 1]
            if following.current != here:
                good = abs(following.current - best) < abs(here - best)
            else:
                toward = np.sign(following.neighbour - here)
                good = here == best or toward == np.sign(best - here)
        else:
            good = here == best and climb.final == best
        correct += bool(good)
    return correct


# ---------------------------------------------------------------- figures
def figures(folder):
    folder = Path(folder)
    pilot_hz = read_named(folder / "pilot.txt", "pilot_hz")
    levels = sweep_levels(read_wrdata(folder / "sweep.txt", ("time", "v(rf_in)")), pilot_hz)
    best = int(np.argmin(levels))
    climbs = read_climbs(read_wrdata(folder / "climbs.txt", COLUMNS))
    if len(climbs) != 2:
        raise MeasurementError(f"{len(climbs)} climbs instead of 2")

    up, down = climbs
    expected = (min(best + START_STEP, CODES - 1), max(best - START_STEP, 0))
    if (up.start, down.start) != expected:
        raise MeasurementError(
            f"the climbs start at {up.start} and {down.start}, the sweep's best code {best} "
            f"gives {expected[0]} and {expected[1]}")
    if not (up.decisions and down.decisions):
        raise MeasurementError("a climb made no decision")
    idle_us = 1e6 * min(climb.idle_s for climb in climbs)
    if idle_us < IDLE_US:
        raise MeasurementError(f"a climb starts after det_enable was low for {idle_us:.3f} us, "
                               f"not the {IDLE_US} us of a start from power-up")

    lowest = read_named(folder / "node_a.txt", "node_a_lowest_mv")
    points = read_named(folder / "points.txt", "Transient timepoints")
    if points != int(points) or points < 1:
        raise MeasurementError(f"{folder / 'points.txt'}: {points} is not a count of time points")
    values = {
        "best_code": best,
        "notch_position_codes": notch_position(levels),
        "best_amplitude_mv": float(levels[best]),
        "correct_decisions": min(judge(up, best), judge(down, best)),
        "min_margin_mv": min(decision.margin_mv for climb in climbs for decision in climb.decisions),
        "final_code_error": max(abs(climb.stop - best) for climb in climbs),
        "node_a_min_mv": lowest,
        "final_code_up": up.final,
        "final_code_down": down.final,
        "decisions_up": len(up.decisions),
        "decisions_down": len(down.decisions),
        "idle_before_us": idle_us,
    }
    for name, climb in (("up", up), ("down", down)):
        for number, decision in enumerate(climb.decisions, start=1):
            values[f"margin_{name}_{number}_mv"] = decision.margin_mv
    values["time_points"] = int(points)
    return values


def read_named(path, name):
    """Number on the one line of a file, written as 'NAME VALUE' or 'NAME = VALUE'."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 1 or not lines[0].startswith(name + " "):
        raise MeasurementError(f"{path}: expected one line '{name} VALUE'")
    return finite_number(lines[0][len(name):].strip().removeprefix("="), path)


def main(argv=None):
    return run("calibrate", argv, ".", figures)


if __name__ == "__main__":
    sys.exit(main())
