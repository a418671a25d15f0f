# ============================================================================
# test_npath.py
# Switched-ladder model against closed forms and ideal transients
# ============================================================================

import math
import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

# one BLAS thread, set before numpy loads
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import pytest

from ankaline_meas import MeasurementError, read_wrdata
from ankaline_meas.npath import (REFERENCE_KELVIN, Ladder, Network, available_gain, expm,
                                 ladder_noise, noise_factor, section_equivalent, tone_phasor,
                                 transient_loss)

DECK = Path(__file__).resolve().parents[1] / "benches" / "blocks" / "ladder_ideal.sp"
SINC2 = np.sinc(0.25) ** 2
PERIOD = 2.5e-9

# first-cut values, every section on the same instants
FIRST_CUT = Ladder(r0=50, z0=100, paths=4, f0=400e6, c1=91e-12, c2=45e-12, ct=3.98e-12,
                   lt=39.8e-9, rcoil=1.0, rbias=20e3, ron_oneport=5, ron_twoport=10,
                   kelvin=REFERENCE_KELVIN, width=0.51e-9, delay=0.0)


def db(power_ratio):
    return 10 * math.log10(power_ratio)


def loss_db(s21):
    return -20 * math.log10(abs(s21))


def shunt_pair(count=4, farads=114e-12, switch=5.0, width=PERIOD / 4):
    """Four-path one-port section at a node between 50 ohm source and load."""
    net = Network(400e6)
    net.resistor("source", "x", None, 50, REFERENCE_KELVIN)
    net.resistor("load", "x", None, 50, REFERENCE_KELVIN)
    for k in range(count):
        net.switched_capacitor(f"path{k}", ["x"], farads, switch, k * PERIOD / count, width,
                               REFERENCE_KELVIN)
    return net


# ---------------------------------------------------------------- matrix exponential
def test_expm_rotation():
    angle = 2.7
    result = expm(np.array([[0, -angle], [angle, 0]]))
    assert result.real == pytest.approx(np.array([[math.cos(angle), -math.sin(angle)],
                                                  [math.sin(angle), math.cos(angle)]]), abs=1e-12)


def test_expm_stiff_and_nilpotent():
    assert expm(np.diag([-50.0, 3.0])).real == pytest.approx(np.diag([math.exp(-50), math.exp(3)]),
                                                              rel=1e-12)
    assert expm(np.array([[0.0, 4.0], [0.0, 0.0]])).real == pytest.approx(np.array([[1.0, 4.0], [0.0, 1.0]]))


# ---------------------------------------------------------------- tone phasor
def uneven_time(stop, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-12, 5e-12, int(stop / 2.5e-12) + 10)
    time = np.cumsum(np.r_[0.0, steps])
    return time[time <= stop]


def test_phasor_amplitude_and_phase():
    time = uneven_time(1.1e-6)
    signal = 0.3 * np.cos(2 * np.pi * 401e6 * time + 0.7)
    phasor = tone_phasor(time, signal, 401e6, 0.05e-6, 1.05e-6)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(0.7, abs=1e-4)


def test_phasor_ignores_image_and_clock():
    # a tone on a 1 MHz grid with a 1 us window sees neither its image nor the clock
    time = uneven_time(1.1e-6)
    signal = (0.01 * np.cos(2 * np.pi * 401e6 * time)
              + 0.5 * np.cos(2 * np.pi * 399e6 * time + 1.0)
              + 0.5 * np.cos(2 * np.pi * 400e6 * time))
    phasor = tone_phasor(time, signal, 401e6, 0.05e-6, 1.05e-6)
    assert phasor == pytest.approx(0.01, abs=2e-6)


def test_phasor_repeated_instant():
    time = np.array([0.0, 1e-9, 1e-9, 2e-9, 4e-9])
    signal = np.array([1.0, 1.0, 1.0, 1.0, 1.0])
    assert tone_phasor(time, signal, 250e6, 0.0, 4e-9) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("time, signal, start, stop, message", [
    ([0, 1e-9, 2e-9], [0, 1, 0], 0.5e-9, 3e-9, "not inside the run"),
    ([0, 2e-9, 1e-9], [0, 1, 0], 0.0, 1e-9, "backwards"),
    ([0, 1e-9, 2e-9], [0, 1], 0.0, 1e-9, "equal one-dimensional"),
])
def test_phasor_bad_input(time, signal, start, stop, message):
    with pytest.raises(MeasurementError, match=message):
        tone_phasor(np.array(time, float), np.array(signal, float), 400e6, start, stop)


# ---------------------------------------------------------------- linear networks
@pytest.mark.parametrize("kelvin, expected", [(REFERENCE_KELVIN, 1.5), (2 * REFERENCE_KELVIN, 2.0)])
def test_series_resistor(kelvin, expected):
    net = Network(400e6)
    net.resistor("source", "in", None, 50, REFERENCE_KELVIN)
    net.resistor("series", "in", "out", 25, kelvin)
    net.resistor("load", "out", None, 50)
    solution = net.solve("in", 50, "out", 0)
    assert abs(2 * solution.gain) == pytest.approx(100 / 125)
    assert noise_factor(solution, "source") == pytest.approx(expected)


def test_output_impedance_of_capacitor():
    net = Network(400e6)
    net.resistor("source", "x", None, 50)
    net.resistor("load", "x", None, 50)
    net.capacitor("c", "x", None, 10e-12)
    solution = net.solve("x", 50, "x", 1e6)
    admittance = 1 / 25 + 2j * np.pi * 401e6 * 10e-12
    assert solution.output_impedance == pytest.approx(1 / admittance, rel=1e-9)
    assert solution.gain == pytest.approx(1 / admittance / 50, rel=1e-9)


# ---------------------------------------------------------------- switched sections
def test_one_port_section():
    # with a constant loop impedance the folding has a closed form,
    # zeta = 25 / (25 + Rsw); the load's folded noise counts as the source's does
    switch = 5.0
    solution = shunt_pair(switch=switch).solve("x", 50, "x", 1e3)
    zeta = 25 / (25 + switch)
    transfer = 1 - zeta * (1 - SINC2)
    folded = 2 * zeta**2 * SINC2 * (1 - SINC2) + zeta**2 * (1 - SINC2) * 4 * switch / 50
    assert loss_db(2 * solution.gain) == pytest.approx(loss_db(transfer), abs=0.005)
    assert db(noise_factor(solution, "source", "load")) == pytest.approx(
        db(1 + folded / transfer**2), abs=0.005)


@pytest.mark.parametrize("fraction", [1.0, 0.8, 0.5])
def test_one_port_width(fraction):
    # zero-ohm switches onto large capacitors: the node follows the source in
    # the gaps and each path's average over its window, so at the clock the
    # transfer is (1 - N W / T) + (N W / T) sinc^2(W / T)
    duty = fraction / 4
    solution = shunt_pair(farads=1e-6, switch=1e-3, width=duty * PERIOD).solve("x", 50, "x", 0)
    expected = (1 - 4 * duty) + 4 * duty * np.sinc(duty) ** 2
    assert loss_db(2 * solution.gain) == pytest.approx(loss_db(expected), abs=0.005)


def test_two_port_section():
    # series section between 200 ohm ends: the staircase sees both switches
    # and both ends, which the linear equivalent turns into the shunt rp
    switch, ends = 10.0, 200.0
    net = Network(400e6)
    net.resistor("source", "a", None, ends, REFERENCE_KELVIN)
    net.resistor("load", "b", None, ends)
    for k in range(4):
        net.switched_capacitor(f"path{k}", ["a", "b"], 57e-12, switch, k * PERIOD / 4,
                               PERIOD / 4, REFERENCE_KELVIN)
    shunt = (ends + switch) / 2 * SINC2 / (1 - SINC2)
    branch = switch + ends
    middle = shunt * branch / (shunt + branch)
    expected = 2 * middle / (branch + middle) * ends / branch
    assert loss_db(2 * net.solve("a", ends, "b", 1e3).gain) == pytest.approx(
        loss_db(expected), abs=0.01)

    linear = Network(400e6)
    linear.resistor("source", "a", None, ends, REFERENCE_KELVIN)
    linear.resistor("load", "b", None, ends)
    section_equivalent(linear, "mid", ["a", "b"], 57e-12, switch, ends, 4, REFERENCE_KELVIN)
    assert abs(2 * linear.solve("a", ends, "b", 0).gain) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("offset_hz", [1e3, 2e6])
def test_one_port_equivalent(offset_hz):
    # the linear equivalent must track the switched section near the centre
    switched = shunt_pair().solve("x", 50, "x", offset_hz)
    linear = Network(400e6)
    linear.resistor("source", "x", None, 50, REFERENCE_KELVIN)
    linear.resistor("load", "x", None, 50)
    section_equivalent(linear, "in", ["x"], 114e-12, 5.0, 25.0, 4, REFERENCE_KELVIN)
    assert loss_db(2 * switched.gain) == pytest.approx(
        loss_db(2 * linear.solve("x", 50, "x", offset_hz).gain), abs=0.02)


def test_width_outside_period():
    with pytest.raises(MeasurementError, match="outside one clock period"):
        Network(400e6).switched_capacitor("p", ["x"], 1e-12, 5, 0, 3e-9)


# ---------------------------------------------------------------- ladder
@pytest.mark.parametrize("delay, width", [(0, 0.51e-9), (312e-12, 0.45e-9), (0, 0.625e-9)])
def test_noise_equals_available_loss_at_290_kelvin(delay, width):
    # a passive network with every element at 290 K has F = 1 / Ga exactly;
    # warmer elements only add noise
    ladder = replace(FIRST_CUT, delay=delay, width=width)
    cold = ladder_noise(ladder)
    assert db(cold.factor) == pytest.approx(-db(cold.available_gain), abs=1e-6)
    warm = ladder_noise(replace(ladder, kelvin=300.15))
    assert db(warm.factor) > -db(warm.available_gain) + 0.05
    assert -db(cold.available_gain) <= loss_db(cold.s21)


def test_quarter_period_delay_renames_paths():
    plain = ladder_noise(FIRST_CUT)
    renamed = ladder_noise(replace(FIRST_CUT, delay=PERIOD / 4))
    assert renamed.s21 == pytest.approx(plain.s21, rel=1e-9)
    assert renamed.factor == pytest.approx(plain.factor, rel=1e-9)
    assert loss_db(ladder_noise(replace(FIRST_CUT, delay=312e-12)).s21) < loss_db(plain.s21) - 1


def test_available_gain_of_matched_pad():
    # a 6 dB matched pad (three 50 ohm tee) has 6 dB of available and transducer loss
    net = Network(400e6)
    net.resistor("source", "in", None, 50)
    net.resistor("series_in", "in", "mid", 50 / 3)
    net.resistor("shunt", "mid", None, 200 / 3)
    net.resistor("series_out", "mid", "out", 50 / 3)
    net.resistor("load", "out", None, 50)
    solution = net.solve("in", 50, "out", 0)
    assert db(available_gain(solution, 50, 50)) == pytest.approx(-6.0206, abs=1e-3)
    assert loss_db(2 * solution.gain) == pytest.approx(6.0206, abs=1e-3)


# ---------------------------------------------------------------- ideal-switch transient
def deck_values(ladder):
    return {"r0": ladder.r0, "f0": ladder.f0, "c1": ladder.c1, "c2": ladder.c2, "ct": ladder.ct,
            "lt": ladder.lt, "rcoil": ladder.rcoil, "rbias": ladder.rbias,
            "ron1": ladder.ron_oneport, "ron2": ladder.ron_twoport,
            "width": ladder.width, "delay": ladder.delay}


def transient_s21(folder, ladder):
    text = DECK.read_text()
    for name, value in deck_values(ladder).items():
        text, count = re.subn(rf"^\.param {name}\s*=.*$", f".param {name} = {value!r}", text,
                              flags=re.M)
        assert count == 1, f"ladder_ideal.sp has no single .param {name}"
    params = dict(re.findall(r"^\.param (\w+)\s*=\s*(\S+)\s*$", text, flags=re.M))
    hertz, settle, window, amp = (float(params[key]) for key in ("ftone", "settle", "window", "amp"))

    (folder / "ladder_ideal.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "ladder_ideal.sp"], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    data = read_wrdata(folder / "ladder_ideal.txt", ["time", "v(src)", "v(rf_out)"])
    source = tone_phasor(data["time"], data["v(src)"], hertz, settle, settle + window)
    output = tone_phasor(data["time"], data["v(rf_out)"], hertz, settle, settle + window)
    assert abs(source) == pytest.approx(amp, rel=1e-4)
    return 2 * output / source, hertz


def inverter(z0, f0=400e6):
    omega = 2 * math.pi * f0
    return {"z0": z0, "ct": 1 / (omega * z0), "lt": z0 / omega, "rcoil": z0 / 100,
            "c2": FIRST_CUT.c2 * (FIRST_CUT.z0 / z0) ** 2}


# Model and transient agreed within 0.001 dB on each case when this was written
# (first cut 7.370 dB, 312 ps 5.649 dB, Z0 = 70.7 ohm 7.560 dB, 312 ps with
# 0.45 ns 4.773 dB at 401 MHz). "Ladder timing study: the ideal-element limit
# of the four-path ladder" quotes 7.61, 5.79 and 7.86 dB for the first three
# from its own multitone runs; the cause of the difference was not found.
@pytest.mark.parametrize("change", [
    {},
    {"delay": 312e-12},
    inverter(70.7),
    {"delay": 312e-12, "width": 0.45e-9},
], ids=["first_cut", "twoport_312ps", "z0_70ohm", "twoport_312ps_0.45ns"])
def test_model_against_ideal_transient(tmp_path, change):
    ladder = replace(FIRST_CUT, **change)
    measured, hertz = transient_s21(tmp_path, ladder)
    model = ladder_noise(ladder, offset_hz=hertz - ladder.f0).s21
    assert loss_db(model) == pytest.approx(loss_db(measured), abs=0.05)


def test_transient_loss_needs_deck_values(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param settle = 1e-6\n.param window = 1e-6\n")
    with pytest.raises(MeasurementError, match="no numeric .param ftone"):
        transient_loss(tmp_path / "ladder_ideal.txt", deck)


def test_transient_loss_of_known_waveform(tmp_path):
    # a 2 dB loss written as the deck's own wrdata columns
    time = uneven_time(1.1e-6)
    gain = 10 ** (-2 / 20) / 2
    table = np.column_stack([time, 0.02 * np.sin(2 * np.pi * 401e6 * time),
                             gain * 0.02 * np.sin(2 * np.pi * 401e6 * time + 0.3)])
    data = tmp_path / "ladder_ideal.txt"
    np.savetxt(data, table, header="time v(src) v(rf_out)", comments="")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param ftone = 401e6\n.param settle = 0.05e-6\n.param window = 1e-6\n")
    assert transient_loss(data, deck) == pytest.approx(2.0, abs=1e-3)
