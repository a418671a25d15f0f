# ============================================================================
# test_model.py
# Real-number model and its block-run readers
# ============================================================================

import math
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ankaline_meas import model
from ankaline_meas.model import MeasurementError
from test_npath import FIRST_CUT, loss_db, transient_s21

ROOT = Path(__file__).resolve().parents[1]
SINC_LOSS_DB = -40 * math.log10(math.sin(math.pi / 4) / (math.pi / 4))


# ---------------------------------------------------------------- ideal parameter files
def pulse(period, start, width, conductance):
    """Segments of one switch closed for width from start, within one period."""
    start %= period
    stop = start + width
    if stop <= period:
        pieces = [(0.0, start, 0.0), (start, width, conductance), (stop, period - stop, 0.0)]
    else:
        pieces = [(0.0, stop - period, conductance), (stop - period, period - width, 0.0),
                  (start, period - start, conductance)]
    return [piece for piece in pieces if piece[1] > 0]


def ideal_parameters(paths=4, width=0.625e-9, ron1=1e-6, ron2=1e-6, delay=0.0, harmonics=6,
                     ladder=FIRST_CUT):
    period = 1 / ladder.f0
    lines = [f"paths {paths}", f"harmonics {harmonics}", f"f0_hz {ladder.f0}",
             f"source_ohms {ladder.r0}", f"coil {ladder.rcoil} {ladder.lt}",
             f"node 2 {1 / ladder.rbias} 0", f"node 3 {1 / ladder.rbias} 0",
             "preamp_calibration 0 0", "preamp_run 0 0",
             f"path_shunt {ladder.c1}", f"path_twoport {ladder.c2}", "pilot_v 0.1125"]
    lines += [f"bank {code} 0 {ladder.ct} 0 0 0 0" for code in range(32)]
    for name, start, ohms in (("switch_shunt", 0.0, ron1), ("switch_twoport", delay, ron2)):
        pieces = pulse(period, start, width, 1 / ohms)
        lines.append(f"{name} {len(pieces)}")
        lines += [f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in pieces]
    return "\n".join(lines) + "\n"


def run_unit(folder, text, offset_hz=0.0):
    (folder / "unit.params").write_text(text)
    binary = folder / "unit.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "ankaline_model.sv"),
                    str(ROOT / "tests" / "model_unit.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), "+model=unit.params", f"+offset={offset_hz}"],
                            cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = model.printed_figures(result.stdout)
    assert "FATAL" not in result.stdout
    return figures


# ---------------------------------------------------------------- model
def test_ideal_four_paths_lose_sinc_squared(tmp_path):
    figures = run_unit(tmp_path, ideal_parameters())
    assert SINC_LOSS_DB == pytest.approx(1.8242, abs=1e-4)
    assert figures["shunt_section_loss_db"] == pytest.approx(SINC_LOSS_DB, abs=0.01)


def test_sixty_four_paths_lose_almost_nothing(tmp_path):
    figures = run_unit(tmp_path, ideal_parameters(paths=64, width=2.5e-9 / 64, harmonics=2))
    assert 0 < figures["shunt_section_loss_db"] < 0.05
    assert 0 < figures["twoport_section_loss_db"] < 0.05


@pytest.mark.parametrize("ohms", [2.0, 5.0])
def test_switch_resistance_against_the_tank_equivalent(tmp_path, ohms):
    # At f0 the tank is open, so the section is the switch in series with
    # the harmonic shunt (R0/2 + Ron) / (1/sinc^2 - 1) across the 25 ohm node.
    fold = 1 / (math.sin(math.pi / 4) / (math.pi / 4)) ** 2 - 1
    shunt = ohms + (25.0 + ohms) / fold
    expected = -20 * math.log10(2 * shunt / (2 * shunt + 50.0))
    figures = run_unit(tmp_path, ideal_parameters(ron1=ohms))
    assert figures["shunt_section_loss_db"] == pytest.approx(expected, abs=0.02)
    assert figures["shunt_section_loss_db"] < SINC_LOSS_DB - 0.1


@pytest.mark.parametrize("delay", [0.0, 312e-12], ids=["same_instants", "twoport_312ps"])
def test_ladder_against_ideal_switch_transient(tmp_path, delay):
    ladder = replace(FIRST_CUT, delay=delay)
    measured, hertz = transient_s21(tmp_path, ladder)
    text = ideal_parameters(width=ladder.width, ron1=ladder.ron_oneport, ron2=ladder.ron_twoport,
                            delay=delay, ladder=ladder)
    figures = run_unit(tmp_path, text, hertz - ladder.f0)
    assert figures["ladder_loss_db"] == pytest.approx(loss_db(measured), abs=0.3)


def test_model_refuses_a_file_without_switches(tmp_path):
    text = "\n".join(line for line in ideal_parameters().splitlines()
                     if not line.startswith("switch_twoport"))
    (tmp_path / "unit.params").write_text(text.split("switch_shunt")[0])
    binary = tmp_path / "unit.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "ankaline_model.sv"),
                    str(ROOT / "tests" / "model_unit.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), "+model=unit.params"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0 or "FATAL" in result.stdout
    assert "lacks a switch waveform" in result.stdout + result.stderr


# ---------------------------------------------------------------- switch waveforms
def test_conductance_follows_the_gate_through_the_curve():
    period = model.PERIOD
    time = np.linspace(0, 2 * period, 4001)
    gate = np.where((time % period > 0.5e-9) & (time % period < 1.0e-9), 1.8, 0.0)
    volts = np.array([-0.2, 0.0, 0.4, 0.9, 1.8, 2.0])
    siemens = np.array([0.0, 0.0, 1e-4, 0.05, 0.2, 0.21])
    values = model.conductance(time, gate, volts, siemens)
    grid = np.arange(len(values)) * model.GRID
    assert values[(grid > 0.6e-9) & (grid < 0.9e-9)] == pytest.approx(0.2)
    assert np.max(values[grid > 1.1e-9]) == 0.0
    half = model.conductance(time, gate / 2, volts, siemens)
    assert np.max(half) == pytest.approx(0.05)


def test_conductance_refuses_a_gate_outside_the_curve():
    time = np.linspace(0, 2 * model.PERIOD, 100)
    with pytest.raises(MeasurementError, match="outside the curve"):
        model.conductance(time, np.full(100, 2.5), np.array([0.0, 1.8]), np.array([0.0, 0.2]))
    with pytest.raises(MeasurementError, match="shorter"):
        model.conductance(time[:10], np.zeros(10), np.array([0.0, 1.8]), np.array([0.0, 0.2]))


def test_gate_curve_sign_and_share(tmp_path):
    path = tmp_path / "twoport_gate.txt"
    path.write_text("time v(xtwo_g.gate0) i(vtwo_probe)\n0 0 -1e-9\n1e-7 0.9 -3e-3\n2e-7 1.8 -6e-3\n")
    volts, siemens = model.gate_curve(path, 0.03, share=2.0)
    assert list(volts) == [0.0, 0.9, 1.8]
    assert siemens == pytest.approx([1.0 / 6e7, 0.05, 0.1])
    path.write_text("time v(xtwo_g.gate0) i(vtwo_probe)\n0 0.9 -3e-3\n1e-7 0 -1e-9\n")
    with pytest.raises(MeasurementError, match="does not rise"):
        model.gate_curve(path, 0.03)


def test_segments_of_a_pulse():
    values = np.zeros(1000)
    values[200:400] = 0.1
    pieces = model.segments(values)
    closed = [piece for piece in pieces if piece[2] > 0]
    assert len(closed) == 1
    assert closed[0][0] == pytest.approx(200 * model.GRID)
    assert closed[0][1] == pytest.approx(200 * model.GRID)
    assert sum(piece[1] for piece in pieces) == pytest.approx(1000 * model.GRID)


def test_segments_of_an_open_switch_fail():
    with pytest.raises(MeasurementError, match="never conducts"):
        model.segments(np.zeros(10))


def test_series_rc_of_known_branch():
    omega = 2 * math.pi * model.F0
    admittance = 1 / (4.0 + 1 / (1j * omega * 90e-12))
    resistance, capacitance = model.series_rc(admittance)
    assert resistance == pytest.approx(4.0)
    assert capacitance == pytest.approx(90e-12)
    with pytest.raises(MeasurementError, match="not capacitive"):
        model.series_rc(1 / (4.0 + 1j * omega * 40e-9))


# ---------------------------------------------------------------- readers
def test_admittances_missing_entry(tmp_path):
    path = tmp_path / "admittances.txt"
    path.write_text("element real imag\ncoil 1 2\n")
    with pytest.raises(MeasurementError, match="lacks"):
        model.read_admittances(path)


def test_bank_table_garbled(tmp_path):
    path = tmp_path / "bank.txt"
    path.write_text("code y11r\n0 1 2 x 4 5 6\n")
    with pytest.raises(MeasurementError, match="not a number"):
        model.read_table(path, 7)
    with pytest.raises(MeasurementError, match="missing"):
        model.read_table(tmp_path / "none.txt", 7)


def test_printed_figures():
    assert model.printed_figures("x\ntrim_loss_gap_db = 0.25\nnotch_code = 11\n") == \
        {"trim_loss_gap_db": 0.25, "notch_code": 11.0}


# ---------------------------------------------------------------- front end
def test_decisions_in_both_orders():
    amplitudes = [30e-3, 20e-3]
    right = [(0, 1, (0.40, 0.35), (True, False)), (1, 0, (0.35, 0.40), (False, True))]
    assert model.judge_decisions(right, amplitudes) == (4, pytest.approx(0.05))
    wrong = [(0, 1, (0.40, 0.35), (False, True)), (1, 0, (0.35, 0.40), (False, True))]
    assert model.judge_decisions(wrong, amplitudes)[0] == 2
    unresolved = [(0, 1, (0.40, 0.39), (None, False)), (1, 0, (0.39, 0.40), (False, None))]
    assert model.judge_decisions(unresolved, amplitudes) == (2, pytest.approx(0.01))


def ramp_file(path, offset, hysteresis=0.0, supply=1.8):
    period, span = 40e-9, 8e-3
    stop = 80 * period
    time = np.arange(0, stop, 0.5e-9)
    diff = np.where(time < stop / 2, -span + 2 * span * time / (stop / 2),
                    span - 2 * span * (time - stop / 2) / (stop / 2))
    out = np.zeros_like(time)
    state = 0.0
    edges = np.arange(10e-9, stop, period)
    for edge in edges:
        level = np.interp(edge, time, diff)
        trip = offset + (hysteresis / 2 if state == 0 else -hysteresis / 2)
        state = supply if level > trip else 0.0
        out[(time >= edge) & (time < edge + period)] = state
    np.savetxt(path, np.column_stack([time, out, diff]), header="time v(out) v(diff)", comments="")


@pytest.mark.parametrize("offset", [2e-3, -3e-3])
def test_offset_from_a_ramp(tmp_path, offset):
    ramp_file(tmp_path / "offset.txt", offset)
    found, hysteresis = model.offset_figure(tmp_path / "offset.txt", 1.8)
    assert found == pytest.approx(offset, abs=0.5e-3)
    # one ramp step a decision, 0.4 mV
    assert abs(hysteresis) < 1e-3


def test_offset_needs_both_flips(tmp_path):
    ramp_file(tmp_path / "offset.txt", 20e-3)
    with pytest.raises(MeasurementError, match="did not flip"):
        model.offset_figure(tmp_path / "offset.txt", 1.8)


def test_front_end_plan_holds_each_order():
    amplitudes = [0.05 - 0.001 * code for code in range(32)]
    text, reads, wake, decisions, stop = model.front_end_plan(amplitudes, (31, 30), 1.8)
    assert [code for code, _ in reads] == list(range(31, -1, -1))
    assert reads[0][1] == pytest.approx(model.ENABLE + model.WAKE_WINDOW - 1e-9)
    assert wake[0] == pytest.approx(model.ENABLE + model.WAKE_STEP)
    assert np.all(np.diff(wake) > 0) and wake[-1] < reads[0][1]
    assert [(first, second) for first, second, _, _ in decisions] == [(31, 30), (30, 31)]
    for _, _, direct, swapped in decisions:
        assert reads[-1][1] < direct < swapped < stop
    assert "venvelope envelope 0 pwl(" in text and ".csparam stop_time" in text


def front_end_file(path, plan, wake_v, tau, ripple_v=0.0, step=1e-9):
    """det_a settling to 0.2 V from wake_v above it, with time constant tau, after det_enable rises.

    A ripple at the pilot frequency may ride on it.
    """
    time = np.arange(0, plan[-1], step)
    since = time - model.ENABLE
    det_a = 0.2 + wake_v * np.exp(-np.clip(since, 0, None) / tau)
    det_a += ripple_v * np.sin(2 * np.pi * model.F0 * time + 0.7)
    columns = [time, det_a, det_a, np.full(time.size, 1.8), np.zeros(time.size)]
    np.savetxt(path, np.column_stack(columns), header="time v(det_a) v(det_b) v(cmp_out) v(envelope)",
               comments="")


@pytest.mark.parametrize("wake_v, settled_s", [(0.4, 340e-9), (-0.1, 280e-9)])
def test_wake_curve_of_a_known_decay(tmp_path, wake_v, settled_s):
    plan = model.front_end_plan([0.01 * (1 + code) for code in range(32)], (0, 1), 1.8)
    front_end_file(tmp_path / "front_end.txt", plan, wake_v, 40e-9)
    _, reads, wake, decisions, _ = plan
    table, curve, _ = model.front_end_figures(tmp_path / "front_end.txt", reads, wake, decisions, 1.8)
    assert table[0] == (0, pytest.approx(0.2, abs=1e-6))
    since = np.array([point[0] for point in curve])
    error = np.array([point[1] for point in curve])
    assert since[0] == pytest.approx(model.WAKE_STEP)
    assert curve[-1] == (pytest.approx(model.WAKE_WINDOW - model.WAKE_STEP), 0.0)
    # the logic's first det_a hold after a four-cycle wake
    assert np.interp(240e-9, since, error) == pytest.approx(wake_v * math.exp(-6), rel=0.02)
    assert np.interp(880e-9, since, error) == pytest.approx(0.0, abs=1e-6)
    # 40 ns times ln(4000) and ln(1000), to the next 10 ns read
    assert model.wake_settled(curve) == pytest.approx(settled_s)


def test_wake_curve_ignores_the_detector_ripple(tmp_path):
    plan = model.front_end_plan([0.01 * (1 + code) for code in range(32)], (0, 1), 1.8)
    front_end_file(tmp_path / "front_end.txt", plan, 0.4, 40e-9, ripple_v=2e-3, step=0.05e-9)
    _, reads, wake, decisions, _ = plan
    _, curve, _ = model.front_end_figures(tmp_path / "front_end.txt", reads, wake, decisions, 1.8)
    since = np.array([point[0] for point in curve])
    error = np.array([point[1] for point in curve])
    assert np.interp(240e-9, since, error) == pytest.approx(0.4 * math.exp(-6), rel=0.02)
    assert np.max(np.abs(error[since > 600e-9])) < 2e-6


def test_wake_settles_where_the_curve_last_leaves_its_tolerance():
    curve = [(10e-9, 0.3), (20e-9, 0.2e-3), (30e-9, -0.15e-3), (40e-9, 0.05e-3), (50e-9, 0.0)]
    assert model.wake_settled(curve) == pytest.approx(40e-9)
    assert model.wake_settled(curve, within=0.25e-3) == pytest.approx(20e-9)
    assert model.wake_settled(curve[3:]) == pytest.approx(40e-9)
    with pytest.raises(MeasurementError, match="ends outside"):
        model.wake_settled(curve[:3])


def test_settled_wake_ends_at_zero_where_it_settles():
    curve = [(10e-9, 0.3), (20e-9, 0.2e-3), (30e-9, -0.15e-3), (40e-9, 0.05e-3), (50e-9, 0.0)]
    assert model.settled_wake(curve) == [(10e-9, 0.3), (20e-9, 0.2e-3), (30e-9, -0.15e-3),
                                         (40e-9, 0.0)]
    assert model.settled_wake(curve[3:]) == [(40e-9, 0.0)]


def test_wake_curve_needs_a_settled_first_level(tmp_path):
    plan = model.front_end_plan([0.01 * (1 + code) for code in range(32)], (0, 1), 1.8)
    front_end_file(tmp_path / "front_end.txt", plan, 0.5, 400e-9)
    _, reads, wake, decisions, _ = plan
    with pytest.raises(MeasurementError, match="still moved"):
        model.front_end_figures(tmp_path / "front_end.txt", reads, wake, decisions, 1.8)


def test_wake_curve_needs_the_detector_column(tmp_path):
    plan = model.front_end_plan([0.01 * (1 + code) for code in range(32)], (0, 1), 1.8)
    _, reads, wake, decisions, stop = plan
    time = np.arange(0, stop, 1e-9)
    np.savetxt(tmp_path / "front_end.txt", np.column_stack([time, time, time]),
               header="time v(det_b) v(cmp_out)", comments="")
    with pytest.raises(MeasurementError, match="missing column"):
        model.front_end_figures(tmp_path / "front_end.txt", reads, wake, decisions, 1.8)


def wake_run(folder, wake_lines):
    (folder / "wake.params").write_text(ideal_parameters() + "\n".join(wake_lines) + "\n")
    binary = folder / "wake.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "ankaline_model.sv"),
                    str(ROOT / "tests" / "model_wake.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), "+model=wake.params"], cwd=folder,
                            capture_output=True, text=True)
    return result.returncode == 0 and "FATAL" not in result.stdout, result.stdout


def test_model_holds_the_wake_error(tmp_path):
    # 100 mV at the rise, 50 mV at 200 ns and none from 400 ns: det_a opens
    # at 240 ns (40 mV), det_b at 320 ns (20 mV)
    ran, output = wake_run(tmp_path, ["wake 3", "0 0.1", "2e-7 0.05", "4e-7 0"])
    assert ran, output
    figures = model.printed_figures(output)
    assert figures["first_a_mv"] == pytest.approx(40.0, abs=0.01)
    assert figures["first_b_mv"] == pytest.approx(20.0, abs=0.01)
    assert figures["late_a_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["late_b_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["worst_mv"] == pytest.approx(40.0, abs=0.01)

    # a level that settles from below holds low, and its size is the worst
    ran, output = wake_run(tmp_path, ["wake 2", "0 -0.06", "6e-7 0"])
    assert ran, output
    figures = model.printed_figures(output)
    assert figures["first_a_mv"] == pytest.approx(-36.0, abs=0.01)
    assert figures["first_b_mv"] == pytest.approx(-28.0, abs=0.01)
    assert figures["worst_mv"] == pytest.approx(36.0, abs=0.01)


@pytest.mark.parametrize("lines", [["wake 3", "0 0.1", "4e-7 0", "2e-7 0.05"],
                                   ["wake 3", "0 0.1", "2e-7 0.05"]])
def test_model_refuses_a_garbled_wake_curve(tmp_path, lines):
    ran, output = wake_run(tmp_path, lines)
    assert not ran
    assert "wake point" in output


def test_model_without_a_wake_curve_holds_the_level(tmp_path):
    ran, output = wake_run(tmp_path, [])
    assert ran, output
    assert model.printed_figures(output)["first_a_mv"] == pytest.approx(0.0, abs=1e-6)


# ---------------------------------------------------------------- filter bench and the model
def test_filter_bench_fails_on_a_broken_model(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    ran = []
    monkeypatch.setattr(model, "run_deck", lambda name, *args, **kwargs: ran.append(name))
    monkeypatch.setattr(model, "parameters", lambda *args, **kwargs: "")
    monkeypatch.setattr(model, "read_table", lambda *args: np.array([[c, 0.02 + abs(c - 11) * 1e-3, 8.0]
                                                                  for c in range(32)]))
    monkeypatch.setattr(model, "front_end_figures",
                        lambda *args: ([(c, 0.3) for c in range(32)], [(1e-8, 0.0)],
                                       [(11, 12, (0.3, 0.31), (False, True))]))
    monkeypatch.setattr(model, "offset_figure", lambda *args: (0.0, 0.0))
    monkeypatch.setattr(model, "icarus", lambda folder, arguments, log: "model output cut short\n")
    assert model.main(["filter"]) == 1
    assert "filter" not in ran


# ---------------------------------------------------------------- code table
def code_rows(changes=None):
    """A table whose loss falls to code 4 and whose notch sits at code 20.

    Every code holds every row unless changes say otherwise; each change
    maps a code to the column values it replaces.
    """
    rows = []
    for code in range(32):
        row = {"code": code, "loss_db": 6.0 + 0.1 * abs(code - 4), "rejection_350_db": 35.0,
               "rejection_450_db": 36.0, "s11_db": -12.0, "bandwidth_mhz": 12.0,
               "centre_mhz": 401.0, "notch_mv": 14.0 + 8.0 * abs(code - 20), "level_v": 0.3,
               "climb_end": 20}
        row.update((changes or {}).get(code, {}))
        rows.append(row)
    return rows


def write_table(path, rows, columns=model.TABLE_COLUMNS):
    lines = [" ".join(columns)]
    lines += [" ".join(str(row[name]) for name in columns) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_best_code_is_the_lowest_loss_code_holding_every_row(tmp_path):
    table = model.read_code_table(write_table(tmp_path / "table.txt", code_rows()))
    assert model.best_code(table) == 4
    figures = model.trim_figures(table, trimmed=20, notch=20, trim_offset=0)
    assert figures["best_code"] == 4
    assert figures["trim_loss_gap_db"] == pytest.approx(1.6)
    assert figures["climb_code_error"] == 0
    assert figures["window_failures"] == 3
    assert figures["notch_position_codes"] == pytest.approx(20.0)


def test_best_code_skips_a_code_that_misses_only_the_bandwidth(tmp_path):
    for width, centre in ((18.5, 401.0), (7.5, 401.0), (12.0, 404.5), (12.0, 395.5)):
        rows = code_rows({4: {"bandwidth_mhz": width, "centre_mhz": centre}})
        table = model.read_code_table(write_table(tmp_path / "table.txt", rows))
        assert model.best_code(table) in (3, 5)
        decibels, megahertz = model.row_margins(table)
        assert decibels[4] > 0 > megahertz[4]


@pytest.mark.parametrize("low, high", [(22.0, 36.0), (36.0, 22.0)])
def test_rejection_on_either_side_rules_a_code_out(tmp_path, low, high):
    rows = code_rows({code: {"rejection_350_db": low, "rejection_450_db": high}
                        for code in range(0, 8)})
    table = model.read_code_table(write_table(tmp_path / "table.txt", rows))
    assert model.best_code(table) == 8
    decibels, _ = model.row_margins(table)
    assert decibels[5] == pytest.approx(-8.0)


def test_window_about_the_calibrated_code(tmp_path):
    rows = code_rows({19: {"s11_db": -6.5}})
    table = model.read_code_table(write_table(tmp_path / "table.txt", rows))
    figures = model.trim_figures(table, trimmed=5, notch=20, trim_offset=-15)
    assert figures["window_failures"] == 0
    assert figures["window_gap_db"] == pytest.approx(0.2)
    assert figures["window_margin_db"] == pytest.approx(5.0)
    assert figures["window_margin_mhz"] == pytest.approx(3.0)
    # the climbs end on the notch, fifteen codes above the target
    assert figures["climb_code_error"] == 15
    assert model.trim_figures(table, trimmed=20, notch=20, trim_offset=0)["window_margin_db"] == \
        pytest.approx(-0.5)
    # a calibrated code at the end of the range has one neighbour
    assert model.trim_figures(table, trimmed=0, notch=20, trim_offset=0)["window_failures"] >= 1


def test_notch_between_codes(tmp_path):
    rows = code_rows({code: {"notch_mv": float(np.hypot(10.0, 12.0 * (code - 20.3)))}
                        for code in range(32)})
    table = model.read_code_table(write_table(tmp_path / "table.txt", rows))
    figures = model.trim_figures(table, trimmed=20, notch=20, trim_offset=0)
    assert figures["notch_position_codes"] == pytest.approx(20.3, abs=1e-6)
    assert figures["notch_offset_codes"] == pytest.approx(0.3, abs=1e-6)


def test_garbled_code_tables_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        model.read_code_table(tmp_path / "none.txt")
    rows = code_rows()
    columns = list(model.TABLE_COLUMNS)
    columns[2], columns[3] = columns[3], columns[2]
    with pytest.raises(MeasurementError, match="header"):
        model.read_code_table(write_table(tmp_path / "swapped.txt", rows, columns))
    with pytest.raises(MeasurementError, match="codes 0 to 31"):
        model.read_code_table(write_table(tmp_path / "short.txt", rows[:31]))
    with pytest.raises(MeasurementError, match="not a number"):
        model.read_code_table(write_table(tmp_path / "word.txt",
                                          code_rows({7: {"s11_db": "low"}})))
    with pytest.raises(MeasurementError, match="not finite"):
        model.read_code_table(write_table(tmp_path / "nan.txt",
                                          code_rows({7: {"bandwidth_mhz": "nan"}})))
    with pytest.raises(MeasurementError, match="climb ends"):
        model.read_code_table(write_table(tmp_path / "end.txt", code_rows({3: {"climb_end": 32}})))
    nowhere = code_rows({code: {"s11_db": -3.0} for code in range(32)})
    with pytest.raises(MeasurementError, match="no code holds"):
        model.best_code(model.read_code_table(write_table(tmp_path / "none_hold.txt", nowhere)))
# ---------------------------------------------------------------- clock duty of the filter deck
def clock_high_time(folder, duty_text):
    """High time and period at half swing of the filter deck's clock line under a duty line."""
    lines = (ROOT / "benches" / "filter.sp").read_text().splitlines()
    clock = [line for line in lines if line.startswith("vclk ")]
    assert len(clock) == 1
    deck = "\n".join(["clock duty", ".param vdd = 1.8", duty_text, clock[0], "rclk clk_src 0 1k",
                      ".control", "tran 1p 5n",
                      "meas tran high trig v(clk_src) val=0.9 rise=2 targ v(clk_src) val=0.9 fall=2",
                      "meas tran period trig v(clk_src) val=0.9 rise=2 targ v(clk_src) val=0.9 rise=3",
                      ".endc", ".end", ""])
    (folder / "clock.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "clock.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for name in ("high", "period"):
        found = [line.split("=")[1].split()[0] for line in result.stdout.splitlines()
                 if line.split("=")[0].strip() == name]
        assert len(found) == 1, result.stdout
        figures[name] = float(found[0])
    return figures


def test_filter_deck_holds_one_duty_line():
    text = (ROOT / "benches" / "filter.sp").read_text()
    assert text.count(model.DUTY_LINE + "\n") == 1
    assert model.duty_line(50) == model.DUTY_LINE


@pytest.mark.parametrize("percent, high_ps", [("48", 600.0), ("52", 650.0), ("50", 625.0)])
def test_duty_line_sets_the_high_time(tmp_path, percent, high_ps):
    figures = clock_high_time(tmp_path, model.duty_line(percent))
    assert figures["high"] * 1e12 == pytest.approx(high_ps, abs=0.5)
    assert figures["period"] * 1e12 == pytest.approx(1250.0, abs=0.5)


@pytest.mark.parametrize("percent", ["", "fifty", "0.48", "48%", "100", None])
def test_duty_line_refuses_garbled_or_out_of_range(percent):
    with pytest.raises(MeasurementError):
        model.duty_line(percent)


def test_filter_command_refuses_a_bad_duty(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ran = []
    monkeypatch.setattr(model, "calibrate", lambda *args, **kwargs: ran.append("calibrate"))
    assert model.main(["filter", "--duty", "0.52"]) == 1
    assert model.main(["filter", "--duty"]) == 2
    assert model.main(["model", "--duty", "52"]) == 2
    assert ran == []
