# ============================================================================
# test_calibrate.py
# Sweep and climb figures of the calibrate bench
# ============================================================================

import numpy as np
import pytest

from ankaline_meas import MeasurementError
from ankaline_meas.calibrate import Climb, Decision, judge, notch_position, read_climbs, sweep_levels


def notch_levels(centre, floor_ohm=2.0, step_ohm=4.0):
    codes = np.arange(32)
    series = np.abs(floor_ohm + 1j * step_ohm * (codes - centre))
    return 112.5 * series / np.abs(50 + series)


def test_notch_between_codes():
    assert notch_position(notch_levels(14.3)) == pytest.approx(14.3, abs=0.05)
    assert notch_position(notch_levels(9.75)) == pytest.approx(9.75, abs=0.05)


def test_sweep_fit():
    levels = notch_levels(20.0)
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 900e-9, 40000))
    code = np.clip(np.floor((time * 1e9 - 210) / 20), 0, 31).astype(int)
    signal = 1e-3 * levels[code] * np.sin(2 * np.pi * 400e6 * time + 0.3) + 0.002
    found = sweep_levels({"time": time, "v(rf_in)": signal})
    assert found == pytest.approx(levels, rel=1e-6)

    with pytest.raises(MeasurementError, match="samples in its window"):
        sweep_levels({"time": time[:1000], "v(rf_in)": signal[:1000]})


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
        "v(busy)": pulses((10, 880)),
    }
    for bit in range(5):
        data[f"v(code{bit})"] = np.where((codes >> bit) & 1, high, 0.0)

    (found,) = read_climbs(data)
    assert [(step.current, step.neighbour) for step in found.decisions] == [(18, 17), (17, 16)]
    assert [step.margin_mv for step in found.decisions] == pytest.approx([50.0, 30.0])
    assert found.final == 17
