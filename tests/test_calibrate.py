# ============================================================================
# test_calibrate.py
# Sweep and climb figures of the calibrate bench
# ============================================================================

import numpy as np
import pytest

from ankaline_meas import MeasurementError
from ankaline_meas import calibrate as meas
from ankaline_meas.calibrate import Climb, Decision, judge, notch_position, read_climbs, sweep_levels

HIGH     = 1.8
PILOT_HZ = 380e6


def notch_levels(centre, floor_ohm=2.0, step_ohm=4.0):
    codes = np.arange(32)
    series = np.abs(floor_ohm + 1j * step_ohm * (codes - centre))
    return 112.5 * series / np.abs(50 + series)


def test_notch_between_codes():
    assert notch_position(notch_levels(14.3)) == pytest.approx(14.3, abs=0.05)
    assert notch_position(notch_levels(9.75)) == pytest.approx(9.75, abs=0.05)


def sweep_wave(levels, pilot_hz=PILOT_HZ, count=40000):
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 900e-9, count))
    code = np.clip(np.floor((time * 1e9 - 210) / 20), 0, 31).astype(int)
    signal = 1e-3 * levels[code] * np.sin(2 * np.pi * pilot_hz * time + 0.3) + 0.002
    return {"time": time, "v(rf_in)": signal}


def test_sweep_fit():
    levels = notch_levels(20.0)
    data = sweep_wave(levels)
    assert sweep_levels(data, PILOT_HZ) == pytest.approx(levels, rel=1e-6)

    # a fit at 400 MHz of a 380 MHz pilot reads low
    assert not sweep_levels(data, 400e6) == pytest.approx(levels, rel=0.02)

    with pytest.raises(MeasurementError, match="samples in its window"):
        sweep_levels({"time": data["time"][:1000], "v(rf_in)": data["v(rf_in)"][:1000]}, PILOT_HZ)


def climb(path, final):
    decisions = [Decision(current, neighbour, 10.0) for current, neighbour in path]
    return Climb(path[0][0], final, decisions)


def test_judge():
    # from 18 down to the best code 15, then a look at 14 and a stop
    assert judge(climb([(18, 17), (17, 16), (16, 15), (15, 14)], 15), 15) == 3
    # a first look away from the best code, then a turn towards it
    assert judge(climb([(12, 11), (12, 13), (13, 14), (14, 15), (15, 16)], 15), 15) == 3
    # a climb that stops one short
    assert judge(climb([(18, 17), (17, 16), (16, 15)], 16), 15) == 2


def test_decisions_from_waveforms():
    step = 1e-9
    time = np.arange(0, 2000e-9, step)
    high = 1.8

    def pulses(*spans):
        wave = np.zeros_like(time)
        for first, last in spans:
            wave[(time >= first * 1e-9) & (time < last * 1e-9)] = high
        return wave

    codes = np.full(time.size, 18)
    codes[time >= 120e-9] = 17
    codes[(time >= 520e-9) & (time < 880e-9)] = 16
    codes[time >= 880e-9] = 17
    data = {
        "time": time,
        "v(xdut.det_a)": np.where(time < 400e-9, 0.40, 0.35),
        "v(xdut.det_b)": np.where(time < 400e-9, 0.35, 0.38),
        "v(sample_a)": pulses((10, 120), (400, 520)),
        "v(sample_b)": pulses((10, 280), (400, 680)),
        "v(cmp_clk)": pulses((320, 340), (360, 380), (720, 740), (760, 780)),
        "v(det_enable)": pulses((10, 880)),
        "v(busy)": pulses((10, 880)),
    }
    for bit in range(5):
        data[f"v(code{bit})"] = np.where((codes >> bit) & 1, high, 0.0)

    (found,) = read_climbs(data)
    assert [(step.current, step.neighbour) for step in found.decisions] == [(18, 17), (17, 16)]
    assert [step.margin_mv for step in found.decisions] == pytest.approx([50.0, 30.0])
    assert found.final == 17


# ---------------------------------------------------------------- whole bench folder
BEST      = 15
UP_START  = BEST + meas.START_STEP
LOW_START = BEST - meas.START_STEP

# Each climb path is (current, neighbour, margin in mV) for every decision,
# then the code that the climb stops on.
STEPS_OFF = ([(18, 17, 61.0), (17, 16, 72.0), (16, 15, 83.0), (15, 14, 94.0), (14, 13, 55.0)], 14)
WRONG_UP  = ([(18, 19, 66.0), (19, 18, 77.0), (18, 17, 88.0), (17, 16, 99.0), (16, 15, 44.0),
              (15, 14, 50.0)], 15)
STEPS_UP  = ([(12, 13, 62.0), (13, 14, 73.0), (14, 15, 84.0), (15, 16, 95.0), (16, 17, 56.0)], 16)
WRONG_LOW = ([(12, 11, 67.0), (11, 12, 78.0), (12, 13, 89.0), (13, 14, 98.0), (14, 15, 37.0),
              (15, 16, 51.0)], 15)
DECISION_NS = 320
SWEEP_NS    = 860.0
IDLE_NS     = 1040.0


def climb_waves(climbs, idle_ns=(IDLE_NS, IDLE_NS)):
    """Waveforms of climbs laid out as the logic runs them, on a 1 ns grid.

    det_enable is high through the sweep and each climb, and low for the
    idle time before each climb.
    """
    length = SWEEP_NS + sum(idle_ns) + sum(len(path) * DECISION_NS + 200 for path, _ in climbs)
    time = np.arange(0, length) * 1e-9
    data = {name: np.zeros_like(time) for name in meas.COLUMNS if name != "time"}
    code = np.zeros(time.size, dtype=int)
    at = SWEEP_NS

    def span(first, last):
        return (time >= first * 1e-9) & (time < last * 1e-9)

    data["v(det_enable)"][span(0, SWEEP_NS)] = HIGH
    for (path, stop), idle in zip(climbs, idle_ns):
        at += idle
        begin = at
        for current, neighbour, margin in path:
            code[span(at, at + 80)] = current
            code[span(at + 80, at + DECISION_NS)] = neighbour
            data["v(sample_a)"][span(at, at + 80)] = HIGH
            data["v(sample_b)"][span(at, at + 160)] = HIGH
            data["v(cmp_clk)"][span(at + 160, at + 180) | span(at + 200, at + 220)] = HIGH
            data["v(xdut.det_a)"][span(at, at + DECISION_NS)] = 0.4
            data["v(xdut.det_b)"][span(at, at + DECISION_NS)] = 0.4 + 1e-3 * margin
            at += DECISION_NS
        code[time >= at * 1e-9] = stop
        data["v(busy)"][span(begin, at)] = HIGH
        data["v(det_enable)"][span(begin, at)] = HIGH

    for bit in range(5):
        data[f"v(code{bit})"] = np.where((code >> bit) & 1, HIGH, 0.0)
    data["time"] = time
    return data


def write_table(path, data, columns):
    table = np.column_stack([data[name] for name in columns])
    np.savetxt(path, table, fmt="%.9e", header=" ".join(columns), comments="")


def write_folder(folder, climbs, centre=BEST + 0.2, points="Transient timepoints = 38211",
                 pilot=f"pilot_hz = {PILOT_HZ:.6e}", node_a="node_a_lowest_mv -243.2",
                 idle_ns=(IDLE_NS, IDLE_NS)):
    write_table(folder / "sweep.txt", sweep_wave(notch_levels(centre)), ("time", "v(rf_in)"))
    write_table(folder / "climbs.txt", climb_waves(climbs, idle_ns), meas.COLUMNS)
    for name, text in (("points.txt", points), ("pilot.txt", pilot), ("node_a.txt", node_a)):
        if text is not None:
            (folder / name).write_text(text + "\n")
    return folder


@pytest.mark.parametrize("climbs, smallest", [
    ((STEPS_OFF, WRONG_LOW), 37.0),
    ((WRONG_UP, STEPS_UP), 44.0),
])
def test_figures_take_the_worse_climb(tmp_path, climbs, smallest):
    # One climb steps off the best code after three good decisions, the other
    # makes a wrong first decision and ends on the best code, in both orders.
    values = meas.figures(write_folder(tmp_path, climbs))
    assert values["best_code"] == BEST
    assert values["notch_position_codes"] == pytest.approx(BEST + 0.2, abs=0.05)
    assert values["best_amplitude_mv"] == pytest.approx(notch_levels(BEST + 0.2)[BEST], rel=1e-4)
    assert values["correct_decisions"] == 2
    assert values["final_code_error"] == 1
    assert values["min_margin_mv"] == pytest.approx(smallest)
    assert values["node_a_min_mv"] == pytest.approx(-243.2)
    assert values["time_points"] == 38211
    assert values["decisions_up"] == len(climbs[0][0])
    assert values["decisions_down"] == len(climbs[1][0])
    assert values["final_code_up"] == climbs[0][1]
    assert values["final_code_down"] == climbs[1][1]


def test_figures_of_two_good_climbs(tmp_path):
    climbs = (([(18, 17, 60.0), (17, 16, 70.0), (16, 15, 80.0), (15, 14, 48.0)], 15),
              ([(12, 13, 61.0), (13, 14, 71.0), (14, 15, 81.0), (15, 16, 49.0)], 15))
    values = meas.figures(write_folder(tmp_path, climbs))
    assert values["correct_decisions"] == 3
    assert values["final_code_error"] == 0
    assert values["min_margin_mv"] == pytest.approx(48.0)


def test_notch_near_the_top_code(tmp_path):
    # The sweep must pick the smallest amplitude: with the notch at 28 the
    # largest lies near code 0, and the climbs start from 31 and 25.
    climbs = (([(31, 30, 60.0), (30, 29, 70.0), (29, 28, 80.0), (28, 27, 50.0)], 28),
              ([(25, 26, 61.0), (26, 27, 71.0), (27, 28, 81.0), (28, 29, 51.0)], 28))
    values = meas.figures(write_folder(tmp_path, climbs, centre=28.1))
    assert values["best_code"] == 28
    assert values["correct_decisions"] == 3
    assert values["final_code_error"] == 0


@pytest.mark.parametrize("up, down", [(UP_START + 1, LOW_START), (UP_START, LOW_START - 1),
                                      (LOW_START, UP_START)])
def test_climbs_from_other_codes_fail(tmp_path, up, down):
    climbs = (([(up, up - 1, 60.0), (up - 1, up - 2, 50.0)], up - 1),
              ([(down, down + 1, 60.0), (down + 1, down + 2, 50.0)], down + 1))
    with pytest.raises(MeasurementError, match="start at"):
        meas.figures(write_folder(tmp_path, climbs))


@pytest.mark.parametrize("idle_ns, shortest", [((1200.0, 1040.0), 1.04), ((1040.0, 1300.0), 1.04)])
def test_idle_before_each_climb(tmp_path, idle_ns, shortest):
    values = meas.figures(write_folder(tmp_path, (STEPS_OFF, WRONG_LOW), idle_ns=idle_ns))
    assert values["idle_before_us"] == pytest.approx(shortest, abs=2e-3)


@pytest.mark.parametrize("idle_ns", [(500.0, 1040.0), (1040.0, 500.0)])
def test_a_climb_without_its_idle_fails(tmp_path, idle_ns):
    # a climb that starts less than 1 us after the front end was last enabled
    with pytest.raises(MeasurementError, match="det_enable was low for 0.50"):
        meas.figures(write_folder(tmp_path, (STEPS_OFF, WRONG_LOW), idle_ns=idle_ns))


def test_one_climb_fails(tmp_path):
    with pytest.raises(MeasurementError, match="1 climbs instead of 2"):
        meas.figures(write_folder(tmp_path, (STEPS_OFF,)))


@pytest.mark.parametrize("name", ["sweep.txt", "climbs.txt", "points.txt", "pilot.txt", "node_a.txt"])
def test_missing_file_fails(tmp_path, name):
    write_folder(tmp_path, (STEPS_OFF, WRONG_LOW))
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        meas.figures(tmp_path)


@pytest.mark.parametrize("changed", [
    {"points": "Transient timepoints = lots"},
    {"points": "Transient timepoints = 381.5"},
    {"points": "Rejected timepoints = 12"},
    {"points": ""},
    {"pilot": "pilot_hz = nan"},
    {"pilot": "pilot_hz = 3.97e+08\npilot_hz = 4.00e+08"},
    {"node_a": "node_a_lowest_mv"},
    {"node_a": "node_a_lowest_mv -243.2 mV"},
])
def test_garbled_file_fails(tmp_path, changed):
    write_folder(tmp_path, (STEPS_OFF, WRONG_LOW), **changed)
    with pytest.raises(MeasurementError):
        meas.figures(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    write_folder(tmp_path, (STEPS_OFF, WRONG_LOW))
    lines = (tmp_path / "climbs.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "climbs.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not numeric"):
        meas.figures(tmp_path)


def test_main_prints_figures(tmp_path, capsys):
    write_folder(tmp_path, (STEPS_OFF, WRONG_LOW))
    assert meas.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "correct_decisions = 2" in printed
    assert "final_code_error = 1" in printed
    assert "time_points = 38211" in printed

    (tmp_path / "points.txt").unlink()
    assert meas.main([str(tmp_path)]) == 1
