# ============================================================================
# test_noise.py
# Noise figure estimate and its linear equivalent
# ============================================================================

import math
import os
from pathlib import Path

# one BLAS thread, set before numpy loads
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import pytest

from ankaline_meas import MeasurementError, noise
from ankaline_meas.noise import Element

PERIOD = 2.5e-9


def db(power_ratio):
    return 10 * math.log10(power_ratio)


# ---------------------------------------------------------------- parameter file
def segments(start, width, ohms):
    """A rectangular conductance waveform over one period, on a 2.5 ps grid."""
    rows = [(0.0, start, 0.0), (start, width, 1 / ohms)]
    rows.append((start + width, PERIOD - start - width, 0.0))
    return rows


def parameter_text(oneport=6.0, twoport=10.0, bank_rs=2.7):
    lines = ["# test parameters", "paths 4", "harmonics 6", "f0_hz 4.000000e+08",
             "source_ohms 5.000000e+01", "coil 1.000000e+00 3.980000e-08",
             "node 0 5.0e-06 4.8e-13", "node 2 4.8e-05 3.1e-13", "node 3 4.8e-05 3.1e-13",
             "node 5 5.0e-06 4.8e-13", "preamp_calibration 8.6e-04 6.7e-13",
             "preamp_run 3.3e-04 1.4e-13", "path_shunt 9.1e-11", "path_twoport 4.8e-11",
             "pilot_v 1.1e-01"]
    for code in range(32):
        lines.append(f"bank {code} {bank_rs} {(1.27 + 0.153 * code) * 1e-12:.6e} "
                     "1.6e-04 4.5e-13 4.7e-06 2.0e-13")
    for name, rows in (("switch_shunt", segments(1.39e-9, 0.52e-9, oneport)),
                       ("switch_twoport", segments(1.7275e-9, 0.5e-9, twoport))):
        lines.append(f"{name} {len(rows)}")
        lines += [f"{start:.6e} {length:.6e} {value:.6e}" for start, length, value in rows]
    lines += ["iv_shunt 2", "-0.4 -0.06", "0.4 0.06", "comparator_offset_v 0.0",
              "wake 2", "1.0e-08 4.0e-01", "6.5e-07 0.0"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def parameters(tmp_path):
    path = tmp_path / "model.params"
    path.write_text(parameter_text())
    return noise.read_parameters(path)


def test_reads_parameters(parameters):
    assert parameters.paths == 4
    assert parameters.coil_henries == pytest.approx(39.8e-9)
    assert parameters.bank[11][1] == pytest.approx(2.953e-12)
    assert parameters.preamp == (3.3e-4, 1.4e-13)
    assert sorted(parameters.nodes) == [0, 2, 3, 5]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("bank 7 ", "bank 77 "), "bank code 77"),
    (lambda text: text.replace("bank 7 ", "bank 6 "), "bank code 6"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("bank 31")),
     "bank codes 0 to 31"),
    (lambda text: text.replace("path_twoport 4.8e-11\n", ""), "lacks path_twoport"),
    (lambda text: text.replace("switch_twoport 3", "switch_twoport 4"), "short of rows"),
    (lambda text: text.replace("wake 2", "wake 3"), "wake is short of rows"),
    (lambda text: text.replace("coil 1.000000e+00 3.980000e-08", "coil 1.0"), "needs 2 values"),
    (lambda text: text.replace("source_ohms 5.000000e+01", "source_ohms fifty"), "not a number"),
    (lambda text: text.replace("pilot_v 1.1e-01", "pilot_v nan"), "not finite"),
    (lambda text: text + "paths 4\n", "paths given twice"),
    (lambda text: text + "loss 3\n", "unknown key loss"),
    (lambda text: text.replace("path_shunt 9.1e-11", "path_shunt -9.1e-11"), "must be positive"),
])
def test_garbled_parameters(tmp_path, edit, message):
    path = tmp_path / "model.params"
    path.write_text(edit(parameter_text()))
    with pytest.raises(MeasurementError, match=message):
        noise.read_parameters(path)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ss_cold", "ff_cold"])
def test_reads_the_model_benchs_own_files(corner):
    # the files written by make model-cases from the model bench
    path = Path(__file__).resolve().parent / "cases" / f"model_{corner}.params"
    assert noise.read_parameters(path).paths == 4


def test_missing_parameter_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        noise.read_parameters(tmp_path / "model.params")


# ---------------------------------------------------------------- switches
def test_switch_from_rectangle():
    switch = noise.switch_from(segments(1.39e-9, 0.52e-9, 6.0), PERIOD)
    assert switch.ohms == pytest.approx(6.0)
    assert switch.start == pytest.approx(1.39e-9)
    assert switch.width == pytest.approx(0.52e-9)


def test_switch_from_ramp_and_wrap():
    # 20 mS then 100 mS across the period's end; half the peak is 50 mS
    rows = [(0.0, 0.2e-9, 0.1), (0.2e-9, 2.0e-9, 0.0), (2.2e-9, 0.1e-9, 0.02), (2.3e-9, 0.2e-9, 0.1)]
    switch = noise.switch_from(rows, PERIOD)
    assert switch.ohms == pytest.approx(10.0)
    assert switch.start == pytest.approx(2.3e-9)
    assert switch.width == pytest.approx(0.4e-9)


@pytest.mark.parametrize("rows, message", [
    ([(0.0, 1e-9, 0.0), (1e-9, 0.5e-9, 0.1), (1.5e-9, 0.5e-9, 0.0), (2e-9, 0.5e-9, 0.1)],
     "more than one window"),
    ([(0.0, 1e-9, 0.0), (1e-9, 0.5e-9, 0.1)], "do not tile"),
    ([(0.0, 2.5e-9, 0.0)], "never conducts"),
    ([], "no segments"),
])
def test_bad_switch(rows, message):
    with pytest.raises(MeasurementError, match=message):
        noise.switch_from(rows, PERIOD)


# ---------------------------------------------------------------- known answers
def resistor_ladder(scale):
    """50 ohm source, 50 ohm in series, then the load beside a shunt of scale / 100 S."""
    elements = [Element("r", "rsrc", "rf_in", "0", 50.0, "reference"),
                Element("r", "rseries", "rf_in", "rf_out", 50.0, "hot"),
                Element("r", "rload", "rf_out", "0", 50.0, "silent")]
    if scale > 0:
        elements.append(Element("r", "rharm", "rf_out", "0", 100.0 / scale, "hot"))
    return elements, []


def test_fit_known_resistors(parameters):
    # shunt 50 ohm (scale 2): S21 = 2 x 25 / 125 = 0.4; scale 1: 2 x 33.3 / 133.3 = 0.5
    def loss_of(scale):
        return noise.response(parameters, *resistor_ladder(scale), 290.0).loss_db
    assert loss_of(0.0) == pytest.approx(-20 * math.log10(2 / 3), abs=1e-6)
    assert noise.fit_scale(loss_of, -20 * math.log10(0.4)) == pytest.approx(2.0, rel=1e-4)
    assert noise.fit_scale(loss_of, -20 * math.log10(0.5)) == pytest.approx(1.0, rel=1e-4)
    with pytest.raises(MeasurementError, match="without harmonic loss"):
        noise.fit_scale(loss_of, 3.0)


@pytest.mark.parametrize("kelvin, factor", [(290.0, 6.0), (580.0, 11.0), (145.0, 3.5)])
def test_noise_of_known_resistors(parameters, kelvin, factor):
    # Scale 2: without the load the output is 100 || 50 = 33.3 ohm behind a
    # third of the source, so the available gain is (1/9) x 50 / 33.3 = 1/6.
    # The noise factor is 1 + 5 T / 290 K, doubling the excess at 580 K.
    result = noise.response(parameters, *resistor_ladder(2.0), kelvin)
    assert result.available_loss_db == pytest.approx(db(6.0), abs=1e-6)
    assert result.nf_db == pytest.approx(db(factor), abs=1e-6)


def test_deck_lines_of_known_resistors():
    lines = noise.spice_lines(resistor_ladder(2.0)[0], 358.15).splitlines()
    assert lines == ["vsig src 0 dc 0 ac 1",
                     "rsrc src rf_in 5.000000000e+01 dtemp=-68.1500",
                     "rseries rf_in rf_out 5.000000000e+01",
                     "rload rf_out 0 5.000000000e+01 noisy=0",
                     "rharm rf_out 0 5.000000000e+01"]


# ---------------------------------------------------------------- equivalent
def test_equivalent_carries_target_loss(parameters):
    low = noise.fitted(parameters, 11, 7.0, 300.15)
    high = noise.fitted(parameters, 11, 8.0, 300.15)
    assert low[2].loss_db == pytest.approx(7.0, abs=1e-3)
    assert high[2].loss_db == pytest.approx(8.0, abs=1e-3)
    assert high[0] > low[0]
    # at 290 K a passive linear network's noise factor is its available loss
    cold = noise.fitted(parameters, 11, 8.0, 290.0)[2]
    assert cold.nf_db == pytest.approx(cold.available_loss_db, abs=1e-6)


def test_harmonic_shunt_doubles_with_scale(parameters):
    one = {e.name: e.value for e in noise.equivalent(parameters, 11, 1.0)[0]}
    two = {e.name: e.value for e in noise.equivalent(parameters, 11, 2.0)[0]}
    # 1/sinc^2(pi/4) - 1 over a loop of 25 + 6 ohm
    assert 1 / one["rharm_in"] == pytest.approx((1 / (math.sqrt(8) / math.pi) ** 2 - 1) / 31)
    assert one["rharm_in"] == pytest.approx(2 * two["rharm_in"])
    assert one["rharm_mid"] == pytest.approx(2 * two["rharm_mid"])


def test_negative_bank_resistance_left_out(tmp_path):
    path = tmp_path / "model.params"
    path.write_text(parameter_text(bank_rs=-1.1))
    elements, _ = noise.equivalent(noise.read_parameters(path), 0, 1.0)
    names = {element.name for element in elements}
    assert "rbanko1" not in names and "cbanko1" in names
    assert all(element.value > 0 for element in elements)


def test_switched_filter_at_290k(parameters):
    # the periodic analysis of a passive network at 290 K also gives its available loss
    switched = noise.equivalent(parameters, 11, 0.0, switched=True)
    result = noise.response(parameters, *switched, 290.0)
    assert result.nf_db == pytest.approx(result.available_loss_db, abs=2e-3)


# ---------------------------------------------------------------- estimate
def python_deck(parameters, kelvin, shift=0.0):
    def deck_values(elements):
        result = noise.response(parameters, elements, [], kelvin)
        return {"nf_lti_db": result.nf_db + shift, "ladder_loss_db": result.loss_db}
    return deck_values


@pytest.mark.parametrize("kelvin", [253.15, 300.15, 358.15])
def test_estimate(parameters, kelvin):
    figures = noise.estimate(parameters, 11, 7.84, kelvin, python_deck(parameters, kelvin))
    assert figures["code"] == 11
    assert figures["ladder_loss_db"] == pytest.approx(7.84, abs=1e-3)
    assert figures["nf_db"] == pytest.approx(figures["nf_lti_db"] + figures["fold_excess_db"])
    assert figures["available_loss_db"] <= figures["ladder_loss_db"]
    floor = db(1 + (10 ** (figures["available_loss_db"] / 10) - 1) * min(kelvin, 290) / 290)
    assert figures["nf_db"] >= floor - noise.AGREEMENT


def test_estimate_follows_temperature(parameters):
    hot = noise.estimate(parameters, 11, 7.84, 358.15, python_deck(parameters, 358.15))
    cold = noise.estimate(parameters, 11, 7.84, 253.15, python_deck(parameters, 253.15))
    assert hot["nf_db"] - cold["nf_db"] > 0.5


def test_deck_disagreement_fails(parameters):
    with pytest.raises(MeasurementError, match="same network"):
        noise.estimate(parameters, 11, 7.84, 300.15, python_deck(parameters, 300.15, 0.1))


def test_deck_without_result_fails(parameters):
    with pytest.raises(MeasurementError, match="gave no nf_lti_db"):
        noise.estimate(parameters, 11, 7.84, 300.15, lambda elements: {"ladder_loss_db": 7.84})


def test_noise_below_bound_fails(parameters, monkeypatch):
    # a periodic analysis that lost some of its noise sources
    monkeypatch.setattr(noise, "folding_excess",
                        lambda *arguments: (-0.5, noise.Response(7.8, 7.7, -16.0, 7.3)))
    with pytest.raises(MeasurementError, match="below the"):
        noise.estimate(parameters, 11, 7.84, 300.15, python_deck(parameters, 300.15))


def test_unconverged_fails(parameters):
    with pytest.raises(MeasurementError, match="not converged"):
        noise.folding_excess(parameters, 11, 300.15, nodes=1)


# ---------------------------------------------------------------- inputs of the bench
@pytest.mark.parametrize("text, kelvin", [(".temp 85\n", 358.15), ("* x\n.temp -20\n", 253.15)])
def test_header_kelvin(tmp_path, text, kelvin):
    path = tmp_path / "header.spice"
    path.write_text(text)
    assert noise.header_kelvin(path) == pytest.approx(kelvin)


@pytest.mark.parametrize("text", ["* no temperature\n", ".temp 27\n.temp 85\n"])
def test_header_without_one_temperature(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    with pytest.raises(MeasurementError, match="does not give .temp once"):
        noise.header_kelvin(path)


@pytest.mark.parametrize("line, message", [
    ("nf_lti_db 5.9", "not 'name = number'"),
    ("nf_lti_db = ", "is not a number"),
    ("nf_lti_db = 1\nnf_lti_db = 2", "given twice"),
])
def test_garbled_deck_values(tmp_path, line, message):
    path = tmp_path / "noise_equivalent.txt"
    path.write_text(line + "\n")
    with pytest.raises(MeasurementError, match=message):
        noise.read_values(path)


def test_bench_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert noise.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "run through signoff" in captured.err
