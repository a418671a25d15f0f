# ============================================================================
# test_recovery.py
# Climb and filter figures of the recovery bench
# ============================================================================

import os

# one BLAS thread, set before numpy loads
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import pytest

from ankaline_meas import MeasurementError
from ankaline_meas import filter as tones
from ankaline_meas import recovery as meas

STEP_S     = 0.25e-9
EDGE_S     = 1e-9
FALL_S     = 210.3e-9
RISE_S     = 1.8137e-6
STOP_S     = RISE_S + 1.3e-6
CENTRE_MHZ = 400.6
WIDTH_MHZ  = 11.0
LOSS_DB    = 4.3
AMPLITUDE  = 20e-3
POWER_W    = 7.9e-3
CLIMB      = ((0.0, 16), (FALL_S, 14), (700e-9, 13), (1.0e-6, 12), (1.3e-6, 11))


# ---------------------------------------------------------------- reference
def resonator(frequency_mhz):
    """S21 and S11 of one resonator with flat loss."""
    detune = 2j * (np.asarray(frequency_mhz) - CENTRE_MHZ) / WIDTH_MHZ
    s21 = 10 ** (-LOSS_DB / 20) / (1 + detune)
    s11 = (0.1 + 0.5 * detune) / (1 + detune)
    return s21, s11


def step(time, moment, low, high):
    """A linear edge EDGE_S long, half way at moment."""
    return low + (high - low) * np.clip((time - moment) / EDGE_S + 0.5, 0, 1)


def write_run(folder, rise=RISE_S, stop=STOP_S, run=None, bits=None, rows=None,
              log="time_points = 12400\n"):
    time = np.arange(int(round(stop / STEP_S)) + 1) * STEP_S
    plan = np.asarray(tones.TONES_MHZ)
    s21, s11 = resonator(plan)
    k = np.arange(plan.size)
    carrier = AMPLITUDE * np.exp(1j * (2e6 * np.pi * np.outer(time, plan) - np.pi * k * (k - 1) / plan.size))
    pilot = 0.1125 * np.sin(2 * np.pi * 399.66e6 * time)

    # the multitone from the rise, settling over its first 0.1 us
    after = time >= rise
    source = np.where(after, carrier.real.sum(axis=1), pilot)
    rf_in = np.where(after, (carrier * (1 + s11) / 2).real.sum(axis=1), 0.3 * pilot)
    rf_out = np.where(after, (carrier * s21 / 2).real.sum(axis=1), 0.0)
    settling = after & (time < rise + 0.1e-6)
    rf_out[settling] = 3 * rf_out[settling] + 0.02
    power = np.where(after, POWER_W + 1e-3 * np.sin(2 * np.pi * 400e6 * time), 2.2e-3)

    columns = {"time": time, "v(src)": source, "v(rf_in)": rf_in, "v(rf_out)": rf_out,
               "supply_power": power}
    columns["v(run)"] = run(time) if run else step(time, FALL_S, 1.8, 0) + step(time, rise, 0, 1.8)
    columns["v(done)"] = step(time, rise, 0, 1.8)
    code = np.zeros(time.size, dtype=int)
    for moment, value in CLIMB:
        code[time >= moment] = value
    for bit in range(5):
        columns[f"v(code{bit})"] = 1.8 * ((code >> bit) & 1)
    if bits:
        bits(time, columns)

    header = meas.COLUMNS
    table = np.column_stack([columns[name] for name in header])
    with open(folder / meas.DATA_FILE, "w") as stream:
        stream.write(" " + " ".join(header) + "\n")
        for line in rows if rows is not None else table:
            stream.write(" " + " ".join(f"{value:.10e}" for value in line) + "\n")
    if log is not None:
        (folder / meas.LOG_FILE).write_text("Note: run starting\n" + log)
    return folder


# ---------------------------------------------------------------- known answer
def test_known_run(tmp_path):
    figures = meas.figures(write_run(tmp_path))
    s21, s11 = resonator(tones.TONES_MHZ)
    known = tones.figures_from_responses(tones.TONES_MHZ, s21, s11, POWER_W)

    assert figures["start_code"] == 14
    assert figures["code"] == 11
    assert figures["run_rise_us"] == pytest.approx(RISE_S * 1e6, abs=1e-6)
    assert figures["time_points"] == 12400
    for name in tones.FIGURES:
        assert figures[name] == pytest.approx(known[name], abs=0.02), name

    # 400 MHz lies two thirds of the way from the 398 to the 401 MHz tone
    def loss_db(frequency_mhz):
        return LOSS_DB + 10 * np.log10(1 + (2 * (frequency_mhz - CENTRE_MHZ) / WIDTH_MHZ) ** 2)
    assert figures["insertion_loss_db"] == pytest.approx(
        loss_db(398) + (loss_db(401) - loss_db(398)) * 2 / 3, abs=0.01)
    assert figures["bandwidth_mhz"] == pytest.approx(WIDTH_MHZ, abs=0.3)
    assert abs(figures["insertion_loss_drift_db"]) < 0.01


def test_command_prints_the_climb_first(tmp_path, capsys):
    write_run(tmp_path)
    assert meas.main([str(tmp_path)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names[:3] == ["start_code", "code", "run_rise_us"]
    assert set(tones.FIGURES) <= set(names)


# ---------------------------------------------------------------- failures
def test_missing_files(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        meas.figures(tmp_path)
    write_run(tmp_path, log=None)
    with pytest.raises(MeasurementError, match="recovery.log"):
        meas.figures(tmp_path)
    assert meas.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("log, message", [
    ("Error: no such vector done_at\ntime_points = 12400\n", "no such vector"),
    ("time_points = 12400\ntran simulation(s) aborted\n", "aborted"),
    ("start_code = 14\n", "time-point count"),
])
def test_bad_log(tmp_path, log, message):
    write_run(tmp_path, log=log)
    with pytest.raises(MeasurementError, match=message):
        meas.figures(tmp_path)


def test_garbled_data(tmp_path):
    write_run(tmp_path)
    path = tmp_path / meas.DATA_FILE
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not numeric"):
        meas.figures(tmp_path)


def test_missing_column(tmp_path):
    write_run(tmp_path)
    path = tmp_path / meas.DATA_FILE
    path.write_text(path.read_text().replace("v(done)", "v(busy)", 1))
    with pytest.raises(MeasurementError, match="missing column v\\(done\\)"):
        meas.figures(tmp_path)


def test_run_never_rises(tmp_path):
    write_run(tmp_path, run=lambda time: step(time, FALL_S, 1.8, 0))
    with pytest.raises(MeasurementError, match="rises 0 times"):
        meas.figures(tmp_path)


def test_run_rises_twice(tmp_path):
    def twice(time):
        return (step(time, FALL_S, 1.8, 0) + step(time, 1.2e-6, 0, 1.8)
                - step(time, 1.3e-6, 0, 1.8) + step(time, RISE_S, 0, 1.8))
    write_run(tmp_path, run=twice)
    with pytest.raises(MeasurementError, match="not once each"):
        meas.figures(tmp_path)


def test_code_moves_after_rise(tmp_path):
    def moving(time, columns):
        columns["v(code0)"] = np.where(time > RISE_S + 0.5e-6, 0.0, columns["v(code0)"])
    write_run(tmp_path, bits=moving)
    with pytest.raises(MeasurementError, match="v\\(code0\\) moves"):
        meas.figures(tmp_path)


def test_run_too_short_for_the_window(tmp_path):
    write_run(tmp_path, stop=RISE_S + 1.1e-6)
    with pytest.raises(MeasurementError, match="window needs"):
        meas.figures(tmp_path)
