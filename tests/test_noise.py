# ============================================================================
# test_noise.py
# Noise figure estimate and its post command
# ============================================================================

import math
import os

# one BLAS thread, set before numpy loads
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import pytest

from ankaline_meas import MeasurementError, noise
from ankaline_meas.npath import LadderResult, ladder_noise

# noise_inputs.txt of `signoff sim signoff/ankaline.toml noise --corner tt`
# on the schematic, with the phase width and delay of benches/noise.sp
TT_VALUES = {
    "ron_oneport_ohm": 5.95362, "ron_twoport_ohm": 11.9145, "nf_lti_db": 5.79576,
    "kelvin": 300.15, "r0": 50, "z0": 100, "paths": 4, "f0": 4e8, "c1": 91e-12,
    "c2": 45e-12, "ct": 3.98e-12, "lt": 39.8e-9, "rcoil": 1.0, "rbias": 20e3,
    "width": 0.53e-9, "delay": 253e-12,
}


def db(power_ratio):
    return 10 * math.log10(power_ratio)


def test_linear_ladder_matches_deck():
    factor = ladder_noise(noise.ladder_from(TT_VALUES), switched=False).factor
    assert db(factor) == pytest.approx(TT_VALUES["nf_lti_db"], abs=0.005)


# ---------------------------------------------------------------- post command
def write_values(path, values):
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return path


def test_command_prints_estimate(tmp_path, monkeypatch, capsys):
    write_values(tmp_path / "noise_inputs.txt", TT_VALUES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in lines if " = " in line)}
    assert any("jitter" in line and "=" not in line for line in lines)
    assert set(figures) == {"fold_excess_db", "ladder_loss_db", "available_loss_db", "nf_db"}
    # figures of that run: nf_db 6.2168, ladder_loss_db 6.1757, available_loss_db
    # 6.1274 and fold_excess_db 0.4211
    assert figures["nf_db"] == pytest.approx(6.217, abs=0.01)
    assert figures["ladder_loss_db"] == pytest.approx(6.176, abs=0.01)
    assert figures["available_loss_db"] == pytest.approx(6.127, abs=0.01)
    assert figures["nf_db"] == pytest.approx(TT_VALUES["nf_lti_db"] + figures["fold_excess_db"],
                                             abs=1e-3)
    assert figures["nf_db"] >= figures["available_loss_db"]
    assert figures["available_loss_db"] <= figures["ladder_loss_db"]


@pytest.mark.parametrize("delay, width", [(0, 0.505e-9), (312e-12, 0.45e-9), (0, 0.625e-9)])
def test_noise_figure_at_least_available_loss(delay, width):
    figures = noise.estimate({**TT_VALUES, "delay": delay, "width": width})
    assert figures["nf_db"] >= figures["available_loss_db"]


def test_noise_below_available_loss_fails(monkeypatch):
    # a model that lost some of its noise sources
    broken = LadderResult(factor=10 ** 0.6, s21=10 ** -0.4, available_gain=10 ** -0.75)
    monkeypatch.setattr(noise, "switched", lambda ladder, nodes: broken)
    with pytest.raises(MeasurementError, match="passive ladder of 7.500 dB available loss"):
        noise.estimate(TT_VALUES)


@pytest.mark.parametrize("kelvin, passes", [(233.15, True), (300.15, False)])
def test_cold_ladder_bound(monkeypatch, kelvin, passes):
    # 7.3 dB against 7.5 dB of available loss: below the bound at 300 K, and
    # above the 6.74 dB that 1 + (L - 1) 233/290 gives at -40 C
    values = {**TT_VALUES, "kelvin": kelvin}
    values["nf_lti_db"] = db(ladder_noise(noise.ladder_from(values), switched=False).factor)
    result = LadderResult(factor=10 ** 0.73, s21=10 ** -0.4, available_gain=10 ** -0.75)
    monkeypatch.setattr(noise, "switched", lambda ladder, nodes: result)
    if passes:
        assert noise.estimate(values)["nf_db"] == pytest.approx(7.3, abs=0.01)
    else:
        with pytest.raises(MeasurementError, match="below the 7.500 dB"):
            noise.estimate(values)


def test_deck_disagreement_fails():
    values = {**TT_VALUES, "nf_lti_db": TT_VALUES["nf_lti_db"] - 0.3}
    with pytest.raises(MeasurementError, match="same network"):
        noise.estimate(values)


def test_unconverged_fails():
    with pytest.raises(MeasurementError, match="not converged"):
        noise.estimate(TT_VALUES, nodes=2)


@pytest.mark.parametrize("name, value, message", [
    ("width", 0.7e-9, "overlaps the next phase"),
    ("width", 0, "width must be positive"),
    ("delay", -1e-12, "delay must be positive"),
])
def test_bad_timing_fails(name, value, message):
    with pytest.raises(MeasurementError, match=message):
        noise.ladder_from({**TT_VALUES, name: value})


def test_missing_file(tmp_path, capsys):
    assert noise.main([str(tmp_path / "noise_inputs.txt")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err


@pytest.mark.parametrize("name", ["ron_twoport_ohm", "width", "delay"])
def test_missing_value(tmp_path, name):
    values = dict(TT_VALUES)
    del values[name]
    path = write_values(tmp_path / "noise_inputs.txt", values)
    with pytest.raises(MeasurementError, match=f"missing {name}"):
        noise.estimate(noise.read_values(path))


@pytest.mark.parametrize("line, message", [
    ("ron_oneport_ohm 5.9", "not 'name = number'"),
    ("ron_oneport_ohm = ", "is not a number"),
    ("ron_oneport_ohm = nan", "nan is not finite"),
    ("r0 = 50", "given twice"),
])
def test_garbled_values(tmp_path, line, message):
    path = write_values(tmp_path / "noise_inputs.txt", TT_VALUES)
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(MeasurementError, match=message):
        noise.read_values(path)
