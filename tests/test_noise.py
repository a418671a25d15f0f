# ============================================================================
# test_noise.py
# Harmonic-transfer noise against known answers
# ============================================================================

import math
import os

# one BLAS thread, set before numpy loads
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import pytest

from ankaline_meas import MeasurementError, noise
from ankaline_meas.npath import (REFERENCE_KELVIN, Network, fold_ratio, ladder_noise,
                                 noise_factor, section_equivalent)

SINC2 = np.sinc(0.25) ** 2

# tt run of benches/noise.sp: switch resistances, temperature and .noise result
TT_VALUES = {
    "ron_oneport_ohm": 5.95362, "ron_twoport_ohm": 11.9145, "nf_lti_db": 5.79576,
    "kelvin": 300.15, "r0": 50, "z0": 100, "paths": 4, "f0": 4e8, "c1": 114e-12,
    "c2": 57e-12, "ct": 3.98e-12, "lt": 39.8e-9, "rcoil": 1.0, "rbias": 20e3,
}


def db(power_ratio):
    return 10 * math.log10(power_ratio)


def richardson(build, harmonics=(50, 100)):
    """Noise factor and |S21| from two truncations, extrapolated in 1/H."""
    results = []
    for count in harmonics:
        net, source, ohms, output = build(count)
        gain, densities, fundamental = net.solve(source, ohms, output, 1e3)
        densities.pop("load", None)
        results.append((noise_factor(densities, fundamental, "source"), abs(2 * gain)))
    (f1, g1), (f2, g2) = results
    return 2 * f2 - f1, 2 * g2 - g1


# ---------------------------------------------------------------- linear networks
@pytest.mark.parametrize("kelvin, expected", [(REFERENCE_KELVIN, 1.5), (2 * REFERENCE_KELVIN, 2.0)])
def test_series_resistor(kelvin, expected):
    net = Network(400e6)
    net.resistor("source", "in", None, 50, REFERENCE_KELVIN)
    net.resistor("series", "in", "out", 25, kelvin)
    net.resistor("load", "out", None, 50)
    gain, densities, fundamental = net.solve("in", 50, "out", 0)
    assert abs(2 * gain) == pytest.approx(100 / 125)
    assert noise_factor(densities, fundamental, "source") == pytest.approx(expected)


def test_linear_ladder_matches_deck():
    ladder = noise.ladder_from(TT_VALUES)
    factor, _ = ladder_noise(ladder)
    assert db(factor) == pytest.approx(TT_VALUES["nf_lti_db"], abs=0.005)


# ---------------------------------------------------------------- switched sections
def test_one_port_section():
    # four paths at a node between 50 ohm source and load; with a constant
    # loop impedance the folding has a closed form (zeta = 25 / (25 + Rsw))
    switch = 5.0

    def build(count):
        net = Network(400e6, count)
        net.resistor("source", "x", None, 50, REFERENCE_KELVIN)
        net.resistor("load", "x", None, 50)
        for k in range(4):
            net.switched_capacitor(f"path{k}", ["x"], 114e-12, switch, k, REFERENCE_KELVIN)
        return net, "x", 50, "x"

    factor, s21 = richardson(build)
    zeta = 25 / (25 + switch)
    transfer = 1 - zeta * (1 - SINC2)
    folded = zeta**2 * SINC2 * (1 - SINC2) + zeta**2 * (1 - SINC2) * 4 * switch / 50
    assert 20 * math.log10(s21) == pytest.approx(20 * math.log10(transfer), abs=0.02)
    assert db(factor) == pytest.approx(db(1 + folded / transfer**2), abs=0.02)
    assert db(factor) > 0.5


def test_two_port_section():
    # series section between 200 ohm ends: the staircase sees both switches
    # and both ends, which the linear equivalent turns into the shunt rp
    switch, ends = 10.0, 200.0

    def build(count):
        net = Network(400e6, count)
        net.resistor("source", "a", None, ends, REFERENCE_KELVIN)
        net.resistor("load", "b", None, ends)
        for k in range(4):
            net.switched_capacitor(f"path{k}", ["a", "b"], 57e-12, switch, k, REFERENCE_KELVIN)
        return net, "a", ends, "b"

    # this section converges late, so it takes finer truncations
    _, s21 = richardson(build, harmonics=(100, 200))
    shunt = (ends + switch) / 2 * SINC2 / (1 - SINC2)
    branch = switch + ends
    middle = shunt * branch / (shunt + branch)
    expected = 2 * middle / (branch + middle) * ends / branch
    assert 20 * math.log10(s21) == pytest.approx(20 * math.log10(expected), abs=0.05)

    linear = Network(400e6)
    linear.resistor("source", "a", None, ends, REFERENCE_KELVIN)
    linear.resistor("load", "b", None, ends)
    section_equivalent(linear, "mid", ["a", "b"], 57e-12, switch, ends, REFERENCE_KELVIN)
    assert abs(2 * linear.solve("a", ends, "b", 0)[0]) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("offset_hz", [1e3, 2e6])
def test_one_port_equivalent(offset_hz):
    # the linear equivalent must track the switched section near the centre;
    # further out the switched response is no longer a single tank
    def switched(count):
        net = Network(400e6, count)
        net.resistor("source", "x", None, 50, REFERENCE_KELVIN)
        net.resistor("load", "x", None, 50)
        for k in range(4):
            net.switched_capacitor(f"path{k}", ["x"], 114e-12, 5.0, k, REFERENCE_KELVIN)
        return net

    gains = [abs(2 * switched(count).solve("x", 50, "x", offset_hz)[0]) for count in (100, 200)]
    linear = Network(400e6)
    linear.resistor("source", "x", None, 50, REFERENCE_KELVIN)
    linear.resistor("load", "x", None, 50)
    section_equivalent(linear, "in", ["x"], 114e-12, 5.0, 25.0, REFERENCE_KELVIN)
    expected = abs(2 * linear.solve("x", 50, "x", offset_hz)[0])
    assert 20 * math.log10(2 * gains[1] - gains[0]) == pytest.approx(
        20 * math.log10(expected), abs=0.02)


def test_fold_ratio():
    assert fold_ratio(4) == pytest.approx(1 / SINC2 - 1)
    assert fold_ratio(4) == pytest.approx(0.2337, abs=1e-4)
    assert fold_ratio(64) < 1e-3


# ---------------------------------------------------------------- post command
def write_values(path, values):
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return path


def test_command_prints_estimate(tmp_path, monkeypatch, capsys):
    # the extrapolation itself is covered above; a stand-in keeps this fast
    monkeypatch.setattr(noise, "extrapolated", lambda ladder, harmonics: (10 ** 0.81, 0.125))
    write_values(tmp_path / "noise_inputs.txt", TT_VALUES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert any("estimate" in line and "=" not in line for line in lines)
    assert float(figures["nf_db"]) == pytest.approx(8.1, abs=0.01)
    assert float(figures["fold_excess_db"]) == pytest.approx(8.1 - 5.79576, abs=0.01)
    assert float(figures["lptv_loss_db"]) == pytest.approx(9.03, abs=0.01)


def test_deck_disagreement_fails(tmp_path):
    values = {**TT_VALUES, "nf_lti_db": TT_VALUES["nf_lti_db"] - 0.3}
    with pytest.raises(MeasurementError, match="same network"):
        noise.estimate(values)


def test_unconverged_fails():
    with pytest.raises(MeasurementError, match="not converged"):
        noise.estimate(TT_VALUES, harmonics=(12, 24, 48))


def test_missing_file(tmp_path, capsys):
    assert noise.main([str(tmp_path / "noise_inputs.txt")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err


def test_missing_value(tmp_path):
    values = dict(TT_VALUES)
    del values["ron_twoport_ohm"]
    path = write_values(tmp_path / "noise_inputs.txt", values)
    with pytest.raises(MeasurementError, match="missing ron_twoport_ohm"):
        noise.estimate(noise.read_values(path))


@pytest.mark.parametrize("line, message", [
    ("ron_oneport_ohm 5.9", "not 'name = number'"),
    ("ron_oneport_ohm = ", "no number"),
    ("ron_oneport_ohm = nan", "is nan"),
    ("r0 = 50", "given twice"),
])
def test_garbled_values(tmp_path, line, message):
    path = write_values(tmp_path / "noise_inputs.txt", TT_VALUES)
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(MeasurementError, match=message):
        noise.read_values(path)
