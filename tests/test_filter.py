# ============================================================================
# test_filter.py
# Filter figures against a known sixth-order Butterworth
# ============================================================================

import os

# one BLAS thread, set before numpy loads
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import pytest

from ankaline_meas import MeasurementError
from ankaline_meas import filter as meas

AMPLITUDE  = 7.3e-3
LOSS_DB    = 5.2
REFLECTION = 0.85
STOP_S     = 1.25e-6
POWER_W    = 8.5e-3
OUTER      = 3.16
SUPPLY_V   = 1.62
PERIOD_S   = 2.5e-9
EDGE_S     = 60e-12


# ---------------------------------------------------------------- reference filter
def butterworth(frequency_mhz, centre_mhz, bandwidth_mhz):
    """S21 and S11 of a sixth-order Butterworth bandpass with flat loss."""
    frequency = np.asarray(frequency_mhz, dtype=float)
    p = 1j * (frequency**2 - centre_mhz**2) / (frequency * bandwidth_mhz)
    denominator = (p + 1) * (p**2 + p + 1)
    s21 = 10 ** (-LOSS_DB / 20) / denominator
    s11 = REFLECTION * np.exp(0.4j) * p**3 / denominator
    return s21, s11


def exact_edges(centre_mhz, bandwidth_mhz):
    """Frequencies where the reference falls 3.0 dB below its peak."""
    omega = (10 ** 0.3 - 1) ** (1 / 6) * bandwidth_mhz
    root = np.sqrt(omega**2 + 4 * centre_mhz**2)
    return (root - omega) / 2, (root + omega) / 2


def db(value):
    return 20 * np.log10(np.abs(value))


def gate(time, start, width):
    """A 400 MHz switch gate: linear edges of EDGE_S, width at half the supply."""
    phase = np.mod(time - start + EDGE_S / 2, PERIOD_S)
    rise = np.clip(phase / EDGE_S, 0, 1)
    fall = np.clip((width + EDGE_S - phase) / EDGE_S, 0, 1)
    return SUPPLY_V * np.minimum(rise, fall)


def gate_columns(time, twoport_widths=(0.525e-9,) * 4, shunt_widths=(0.53e-9,) * 4,
                 delay=200e-12):
    """The gate columns of the filter file, phase k starting k quarter periods late."""
    columns = {"v(vdd)": np.full(time.size, SUPPLY_V)}
    for k in range(4):
        start = 0.1e-9 + k * PERIOD_S / 4
        columns[meas.SHUNT_GATES[k]] = gate(time, start, shunt_widths[k])
        columns[meas.TWOPORT_GATES[k]] = gate(time, start + delay, twoport_widths[k])
    return columns


# ---------------------------------------------------------------- file writer
def write_multitone(path, centre_mhz=400.7, bandwidth_mhz=13.3, step=0.25e-9,
                    header=meas.COLUMNS + meas.GATE_COLUMNS, rows=None,
                    tones_mhz=meas.TONES_MHZ, jitter=0.0, growth_per_s=0.0,
                    image_dbc=None, empty_uv=0.0, stop=STOP_S):
    count = int(round(stop / step)) + 1
    time = np.arange(count) * step
    if jitter:
        # uneven steps, as the simulator takes them
        random = np.random.default_rng(7)
        time[1:-1] += jitter * step * random.uniform(-0.5, 0.5, count - 2)
    tones = np.asarray(tones_mhz)
    s21, s11 = butterworth(tones, centre_mhz, bandwidth_mhz)
    k = np.arange(tones.size)
    phase = -np.pi * k * (k - 1) / tones.size
    # the deck's outer comb and stop-band tones are 10 dB above the rest
    amplitude = np.where(np.abs(tones - 400) >= 10, OUTER * AMPLITUDE, AMPLITUDE)

    carrier = amplitude * np.exp(1j * (2e6 * np.pi * np.outer(time, tones) + phase))
    source = carrier.real.sum(axis=1)
    rf_in = (carrier * (1 + s11) / 2).real.sum(axis=1)
    rf_out = (carrier * s21 / 2).real.sum(axis=1) * (1 + growth_per_s * time)
    if image_dbc is not None:
        # each comb tone's image at 800 MHz - f, image_dbc below it, or
        # that tone's own level where image_dbc maps tones to levels
        comb = np.isin(tones, meas.COMB_MHZ)
        levels = (np.array([image_dbc[tone] for tone in tones[comb]])
                  if isinstance(image_dbc, dict) else image_dbc)
        image = (amplitude[comb] * np.abs(s21[comb]) / 2 * 10 ** (levels / 20)
                 * np.cos(2e6 * np.pi * np.outer(time, 800 - tones[comb]) + 0.3))
        rf_out += image.sum(axis=1)
    if empty_uv:
        # a floor of empty_uv on every empty bin, phases spread
        bins = np.asarray(meas.EMPTY_MHZ)
        rf_out += (empty_uv * 1e-6 * np.cos(2e6 * np.pi * np.outer(time, bins)
                                            + np.arange(bins.size))).sum(axis=1)
    power = POWER_W + 1e-3 * np.sin(2 * np.pi * 400e6 * time)

    # settling differs, so a window read too early moves every figure
    settling = time < meas.EARLY_START_S - step / 2
    rf_out[settling] = 2 * rf_out[settling] + 0.01
    rf_in[settling] *= 0.5
    power[settling] = 3 * POWER_W

    columns = {"time": time, "v(src)": source, "v(rf_in)": rf_in,
               "v(rf_out)": rf_out, "supply_power": power}
    columns.update(gate_columns(time))
    table = np.column_stack([columns[name] for name in header])
    with open(path, "w") as stream:
        stream.write(" " + " ".join(f"{name:<15}" for name in header) + "\n")
        for line in rows if rows is not None else table:
            stream.write(" " + " ".join(f"{value:.10e}" for value in line) + "\n")
    return path


def expected(centre_mhz, bandwidth_mhz):
    s21, s11 = butterworth(meas.TONES_MHZ, centre_mhz, bandwidth_mhz)
    tones = np.asarray(meas.TONES_MHZ)
    below, above = db(s21[tones == 398][0]), db(s21[tones == 401][0])
    at_centre = below + (above - below) * 2 / 3
    in_band = (tones >= 396) & (tones <= 404)

    return {
        "insertion_loss_db": -at_centre,
        "rejection_low":     at_centre - db(s21[tones == 350][0]),
        "rejection_high":    at_centre - db(s21[tones == 449][0]),
        "s11_db":            db(s11[in_band]).max(),
        "s11_tone":          tones[in_band][np.argmax(db(s11[in_band]))],
        "exact":             exact_edges(centre_mhz, bandwidth_mhz),
    }


# ---------------------------------------------------------------- known answer
def test_tone_plan_has_no_image_on_a_tone():
    tones = set(meas.TONES_MHZ)
    assert not [tone for tone in tones if 800 - tone in tones]
    assert not [tone for tone in tones if tone % 400 == 0]
    assert all(float(tone).is_integer() for tone in tones)


def test_empty_bins_hold_no_tone_or_image():
    tones = set(meas.TONES_MHZ)
    images = {800 - tone for tone in tones}
    assert len(meas.EMPTY_MHZ) >= 20
    assert not tones & set(meas.EMPTY_MHZ)
    assert not images & set(meas.EMPTY_MHZ)


@pytest.mark.parametrize("floor_uv", [0.0, 40.0])
def test_empty_bin_level(tmp_path, floor_uv):
    # a fine step, since straight lines between coarse samples of the floor
    # would read it 3.5% low
    path = write_multitone(tmp_path / "filter.txt", empty_uv=floor_uv, step=50e-12)
    figures = meas.measure(path)
    assert figures["empty_bin_uv"] == pytest.approx(floor_uv, abs=0.5)
    # the floor leaves the tones' figures alone
    assert figures["insertion_loss_db"] == pytest.approx(
        expected(400.7, 13.3)["insertion_loss_db"], abs=0.01)


def test_phasor_of_one_tone(tmp_path):
    # 12.5 mV at 401 MHz and 0.7 rad, on uneven steps
    random = np.random.default_rng(3)
    time = np.cumsum(np.concatenate(([0.0], random.uniform(5e-12, 35e-12, 70000))))
    wave = 12.5e-3 * np.cos(2e6 * np.pi * 401 * time + 0.7) + 3e-3
    start, stop = 0.2e-6, 1.2e-6
    window_time, window = meas.clip(time, wave, start, stop)
    value = meas.phasors(window_time, window, [401.0, 403.0])
    assert abs(value[0]) == pytest.approx(12.5e-3, rel=2e-3)
    assert np.angle(value[0] * np.exp(-2e6j * np.pi * 401 * start)) == pytest.approx(0.7, abs=2e-3)
    assert abs(value[1]) < 1e-6


@pytest.mark.parametrize("centre_mhz", [400.7, 395.0])
def test_butterworth_figures(tmp_path, centre_mhz):
    path = write_multitone(tmp_path / "filter.txt", centre_mhz=centre_mhz)
    figures = meas.measure(path)
    known = expected(centre_mhz, 13.3)
    lower, upper = known["exact"]

    assert figures["insertion_loss_db"] == pytest.approx(known["insertion_loss_db"], abs=0.01)
    assert figures["bandwidth_mhz"] == pytest.approx(upper - lower, abs=0.2)
    assert figures["centre_mhz"] == pytest.approx((upper + lower) / 2, abs=0.1)
    assert figures["rejection_db"] == pytest.approx(
        min(known["rejection_low"], known["rejection_high"]), abs=0.05)
    assert figures["s11_db"] == pytest.approx(known["s11_db"], abs=0.05)
    assert figures["power_mw"] == pytest.approx(POWER_W * 1e3, abs=1e-3)
    assert abs(figures["insertion_loss_drift_db"]) < 0.01


def test_reference_is_lopsided():
    # the two centres must put the worse rejection and the worst S11 on
    # opposite sides, or the known-answer test checks only one order
    high = expected(400.7, 13.3)
    low = expected(395.0, 13.3)
    assert high["rejection_low"] - high["rejection_high"] > 1
    assert low["rejection_low"] - low["rejection_high"] < -1
    assert high["s11_tone"] == 396 and low["s11_tone"] == 403


def test_uneven_steps(tmp_path):
    path = write_multitone(tmp_path / "filter.txt", step=40e-12, jitter=0.8)
    figures = meas.measure(path)
    known = expected(400.7, 13.3)
    assert figures["insertion_loss_db"] == pytest.approx(known["insertion_loss_db"], abs=0.01)
    lower, upper = known["exact"]
    assert figures["bandwidth_mhz"] == pytest.approx(upper - lower, abs=0.2)


def test_drift_across_windows(tmp_path):
    # the output grows 10% a microsecond: the late window reads about
    # 20 log10(1.1 / 1.075) dB less loss than the early one, give or take
    # the ramp's leakage from the neighbouring tones
    path = write_multitone(tmp_path / "filter.txt", growth_per_s=0.1e6)
    figures = meas.measure(path)
    assert figures["insertion_loss_drift_db"] == pytest.approx(
        -20 * np.log10(1.1 / 1.075), abs=0.04)


@pytest.mark.parametrize("level", [-40.0, -55.0])
def test_image_level(tmp_path, level):
    path = write_multitone(tmp_path / "filter.txt", image_dbc=level)
    assert meas.measure(path)["image_dbc"] == pytest.approx(level, abs=0.1)


def test_image_names_its_tone(tmp_path):
    # one tone's image 20 dB above the rest, at each end of the comb in turn
    comb = sorted(meas.COMB_MHZ)
    in_band = [tone for tone in comb if meas.IN_BAND_MHZ[0] <= tone <= meas.IN_BAND_MHZ[1]]
    for worst in (comb[0], comb[-1]):
        levels = {tone: -60.0 for tone in comb}
        levels[worst] = -40.0
        levels[in_band[0]] = -50.0
        path = write_multitone(tmp_path / "filter.txt", image_dbc=levels)
        figures = meas.measure(path)
        assert figures["image_dbc"] == pytest.approx(-40, abs=0.2)
        assert figures["image_tone_mhz"] == worst
        assert figures["in_band_image_dbc"] == pytest.approx(-50, abs=0.2)
        assert figures[f"image_{worst:g}_dbc"] == pytest.approx(-40, abs=0.2)
        assert figures[f"image_{in_band[-1]:g}_dbc"] == pytest.approx(-60, abs=0.5)


def test_command_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_multitone(tmp_path / "filter.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert meas.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names[:len(meas.FIGURES)] == list(meas.FIGURES)
    assert "image_dbc" in names and "rejection_drift_db" in names
    for line in lines:
        float(line.split(" = ")[1])


# ---------------------------------------------------------------- worst-of picks
def flat_responses():
    tones = np.asarray(meas.TONES_MHZ)
    s21 = np.where(np.abs(tones - 400) < 6, 0.5, 0.05).astype(complex)
    s11 = np.full(tones.size, 0.1, dtype=complex)
    return tones, s21, s11


@pytest.mark.parametrize("worse, better", [(350.0, 449.0), (449.0, 350.0)])
def test_rejection_takes_worse_side(worse, better):
    tones, s21, s11 = flat_responses()
    s21[tones == worse] = 0.5 * 10 ** (-31 / 20)
    s21[tones == better] = 0.5 * 10 ** (-44 / 20)
    figures = meas.figures_from_responses(tones, s21, s11, 0.0)
    assert figures["rejection_db"] == pytest.approx(31, abs=1e-6)


@pytest.mark.parametrize("worst, other", [(396.0, 403.0), (403.0, 396.0)])
def test_s11_takes_worst_in_band_tone(worst, other):
    tones, s21, s11 = flat_responses()
    s11[tones == worst] = 10 ** (-8 / 20)
    s11[tones == other] = 10 ** (-11 / 20)
    s11[tones == 394] = 10 ** (-1 / 20)
    s11[tones == 405] = 10 ** (-1 / 20)
    figures = meas.figures_from_responses(tones, s21, s11, 0.0)
    assert figures["s11_db"] == pytest.approx(-8, abs=1e-6)


# ---------------------------------------------------------------- switch gates
def gate_data(step=5e-12, **widths):
    time = np.arange(0.0, STOP_S + step / 2, step)
    data = {"time": time}
    data.update(gate_columns(time, **widths))
    return data


@pytest.mark.parametrize("twoport", [(0.520e-9, 0.530e-9, 0.525e-9, 0.535e-9),
                                     (0.535e-9, 0.525e-9, 0.530e-9, 0.520e-9)])
def test_gate_widths_and_delay(twoport):
    shunt = (0.531e-9, 0.534e-9, 0.532e-9, 0.533e-9)
    figures = meas.gate_figures(gate_data(twoport_widths=twoport, shunt_widths=shunt),
                                meas.LATE_START_S, meas.LATE_START_S + meas.WINDOW_S)
    for k in range(4):
        assert figures[f"twoport_ph{k}_width_ns"] == pytest.approx(twoport[k] * 1e9, abs=1e-4)
        assert figures[f"shunt_ph{k}_width_ns"] == pytest.approx(shunt[k] * 1e9, abs=1e-4)
    assert figures["twoport_width_spread_ps"] == pytest.approx(15.0, abs=0.1)
    assert figures["shunt_width_spread_ps"] == pytest.approx(3.0, abs=0.1)
    # the rises are 200 ps apart; the falls differ by the widths as well
    assert figures["twoport_delay_ps"] == pytest.approx(200.0, abs=0.1)


def test_gate_delay_is_after_the_shunt_rise():
    data = gate_data(delay=-150e-12)
    figures = meas.gate_figures(data, meas.LATE_START_S, meas.LATE_START_S + meas.WINDOW_S)
    assert figures["twoport_delay_ps"] == pytest.approx(2500.0 - 150.0, abs=0.1)


def test_gate_that_never_switches():
    data = gate_data()
    data[meas.TWOPORT_GATES[2]] = np.zeros(data["time"].size)
    with pytest.raises(MeasurementError, match="gate2.* 0 pulses"):
        meas.gate_figures(data, meas.LATE_START_S, meas.LATE_START_S + meas.WINDOW_S)


def test_missing_gate_column(tmp_path):
    header = meas.COLUMNS + meas.GATE_COLUMNS[:-1]
    path = write_multitone(tmp_path / "filter.txt", header=header)
    with pytest.raises(MeasurementError, match="missing column v\\(xdut.xshunt_in.gate3\\)"):
        meas.measure(path)


# ---------------------------------------------------------------- bad input
def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        meas.measure(tmp_path / "filter.txt")


def test_missing_column(tmp_path):
    header = ("time", "v(src)", "v(rf_out)", "supply_power")
    path = write_multitone(tmp_path / "filter.txt", header=header)
    with pytest.raises(MeasurementError, match=r"missing column v\(rf_in\)"):
        meas.measure(path)


@pytest.mark.parametrize("bad, message", [
    ("1.0e-9 2.0e-3 x.0e-3 1.0e-3 8.0e-3" + " 0.9" * 9, "not numeric"),
    ("1.0e-9 2.0e-3 1.0e-3 8.0e-3", "has 4 fields"),
    ("1.0e-9 2.0e-3 nan 1.0e-3 8.0e-3" + " 0.9" * 9, "NaN"),
])
def test_garbled_line(tmp_path, bad, message):
    path = write_multitone(tmp_path / "filter.txt")
    lines = path.read_text().splitlines()
    lines[5000] = bad
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=message):
        meas.measure(path)


def test_command_fails_without_figures(tmp_path, capsys):
    assert meas.main([str(tmp_path / "filter.txt")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err


def test_too_short(tmp_path):
    path = write_multitone(tmp_path / "filter.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5000]) + "\n")
    with pytest.raises(MeasurementError, match="the window needs"):
        meas.measure(path)


def test_time_going_back(tmp_path):
    path = write_multitone(tmp_path / "filter.txt")
    lines = path.read_text().splitlines()
    lines[3000], lines[3001] = lines[3001], lines[3000]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="does not increase"):
        meas.measure(path)


def test_missing_tone(tmp_path):
    tones = [tone for tone in meas.TONES_MHZ if tone != 403]
    path = write_multitone(tmp_path / "filter.txt", tones_mhz=tones)
    with pytest.raises(MeasurementError, match="403 MHz missing"):
        meas.measure(path)


def test_edge_outside_comb(tmp_path):
    path = write_multitone(tmp_path / "filter.txt", bandwidth_mhz=40)
    with pytest.raises(MeasurementError, match="outside the tones"):
        meas.measure(path)
