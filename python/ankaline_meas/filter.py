# ============================================================================
# filter.py
# Filter figures from the multitone transient
# ============================================================================

import sys

import numpy as np

from .command import run
from .wrdata import MeasurementError, read_wrdata

# ---------------------------------------------------------------- tone plan
# Even offsets below the centre and odd ones above, so that no tone lies on
# another's four-path image at 2 x 400 MHz - f. 449 MHz stands in for
# 450 MHz, whose image is the 350 MHz tone.
CENTRE_MHZ      = 400.0
CLOCK_MHZ       = 400.0
COMB_MHZ        = tuple([CENTRE_MHZ - offset for offset in range(16, 0, -2)]
                        + [CENTRE_MHZ + offset for offset in range(1, 16, 2)])
REJECTION_MHZ   = (350.0, 449.0)
TONES_MHZ       = tuple(sorted(COMB_MHZ + REJECTION_MHZ))
IN_BAND_MHZ     = (396.0, 404.0)

# Bins beside the comb that hold no tone and no tone's image. What the
# transient leaves there is its floor, against which a skirt tone's image
# is read.
EMPTY_MHZ       = tuple(float(bin) for bin in list(range(370, 384)) + list(range(417, 431)))

# ---------------------------------------------------------------- windows
WINDOW_S        = 1e-6
LATE_START_S    = 0.25e-6
EARLY_START_S   = 0.125e-6
EDGE_DROP_DB    = 3.0
MISSING_TONE    = 0.1
COLUMNS         = ("time", "v(src)", "v(rf_in)", "v(rf_out)", "supply_power")
TWOPORT_GATES   = tuple(f"v(xdut.xtwoport.gate{k})" for k in range(4))
SHUNT_GATES     = tuple(f"v(xdut.xshunt_in.gate{k})" for k in range(4))
GATE_COLUMNS    = ("v(vdd)",) + TWOPORT_GATES + SHUNT_GATES
FIGURES         = ("insertion_loss_db", "bandwidth_mhz", "centre_mhz",
                   "rejection_db", "s11_db", "power_mw")
DRIFTS          = ("insertion_loss_db", "bandwidth_mhz", "centre_mhz",
                   "rejection_db", "s11_db")


# ---------------------------------------------------------------- fourier integral
def clip(time, values, start, stop):
    """The piecewise-linear waveform between start and stop, ends interpolated."""
    if time.size < 2:
        raise MeasurementError(f"only {time.size} samples")
    if np.any(np.diff(time) <= 0):
        worst = int(np.argmin(np.diff(time)))
        raise MeasurementError(f"time does not increase at t = {time[worst]:.6e} s")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(
            f"samples span {time[0] * 1e6:.4f} to {time[-1] * 1e6:.4f} us, "
            f"the window needs {start * 1e6:g} to {stop * 1e6:g} us")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def phasors(time, values, tones_mhz):
    """Complex amplitude of each tone, integrated exactly through every segment.

    The waveform is taken as linear between the simulator's points, so no
    resampling grid aliases the switching products onto the bins read.
    """
    span = time[-1] - time[0]
    start = time[:-1] - time[0]
    step = np.diff(time)
    slope = np.diff(values) / step
    result = []
    for tone in tones_mhz:
        omega = 2e6 * np.pi * tone
        turn = np.exp(-1j * omega * step)
        # integral of (v0 + slope s) exp(-j w s) over each segment
        flat = (1.0 - turn) / (1j * omega)
        ramp = (turn * (1.0 + 1j * omega * step) - 1.0) / omega**2
        segments = np.exp(-1j * omega * start) * (values[:-1] * flat + slope * ramp)
        result.append(2.0 * np.sum(segments) / span)
    return np.asarray(result)


def mean(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time))
                 / (time[-1] - time[0]))


# ---------------------------------------------------------------- figures
def centre_level_db(tones_mhz, level_db):
    """Level at 400 MHz, linear in dB between the two nearest comb tones."""
    below = int(np.flatnonzero(tones_mhz < CENTRE_MHZ)[-1])
    above = below + 1
    fraction = (CENTRE_MHZ - tones_mhz[below]) / (tones_mhz[above] - tones_mhz[below])
    return level_db[below] + fraction * (level_db[above] - level_db[below])


def edge(tones_mhz, level_db, start, direction, threshold_db):
    """First crossing of threshold from index start, moving by direction.

    The crossing is taken on the parabola in dB through the two tones that
    bracket it and the next tone outwards (inwards at the last tone), since
    the comb has 2 MHz steps on either side.
    """
    index = start
    while 0 <= index + direction < len(tones_mhz):
        inner, outer = index, index + direction
        if level_db[outer] <= threshold_db:
            third = outer + direction
            if not 0 <= third < len(tones_mhz):
                third = inner - direction
            return crossing(tones_mhz[[inner, outer, third]],
                            level_db[[inner, outer, third]], threshold_db)
        index += direction
    side = "lower" if direction < 0 else "upper"
    raise MeasurementError(
        f"{side} -{EDGE_DROP_DB:g} dB point lies outside the tones "
        f"{tones_mhz[0]:g} to {tones_mhz[-1]:g} MHz")


def crossing(frequency, level_db, threshold_db):
    """Where the parabola through three points meets threshold, between the first two."""
    low, high = sorted(frequency[:2])
    linear = frequency[0] + (level_db[0] - threshold_db) / (level_db[0] - level_db[1]) \
        * (frequency[1] - frequency[0])
    curve = np.polyfit(frequency - frequency[0], level_db - threshold_db, 2)
    roots = np.roots(curve) + frequency[0] if curve[0] != 0 else []
    inside = [root.real for root in np.atleast_1d(roots)
              if abs(root.imag) < 1e-9 and low <= root.real <= high]
    if len(inside) != 1:
        return linear
    return inside[0]


def figures_from_responses(tones_mhz, s21, s11, power_w):
    """Filter figures from complex S21 and S11 at each tone."""
    order = np.argsort(tones_mhz)
    tones = np.asarray(tones_mhz, dtype=float)[order]
    s21 = np.asarray(s21)[order]
    s11 = np.asarray(s11)[order]
    absent = [tone for tone in TONES_MHZ if tone not in tones]
    if absent:
        raise MeasurementError(f"no response at {', '.join(f'{t:g}' for t in absent)} MHz")
    with np.errstate(divide="ignore"):
        s21_db = 20.0 * np.log10(np.abs(s21))
        s11_db = 20.0 * np.log10(np.abs(s11))

    # passband edges, on the comb only
    comb = np.isin(tones, COMB_MHZ)
    comb_tones = tones[comb]
    comb_db = s21_db[comb]
    peak = int(np.argmax(s21_db))
    if not comb[peak]:
        raise MeasurementError(f"S21 peaks at {tones[peak]:g} MHz, outside the passband comb")
    peak = int(np.argmax(comb_db))
    threshold = comb_db[peak] - EDGE_DROP_DB
    lower = edge(comb_tones, comb_db, peak, -1, threshold)
    upper = edge(comb_tones, comb_db, peak, +1, threshold)
    centre_db = centre_level_db(comb_tones, comb_db)

    # worse rejection side
    rejection = [centre_db - s21_db[tones == tone][0] for tone in REJECTION_MHZ]

    # worst in-band match
    in_band = (tones >= IN_BAND_MHZ[0]) & (tones <= IN_BAND_MHZ[1])

    figures = {
        "insertion_loss_db": -centre_db,
        "bandwidth_mhz":     upper - lower,
        "centre_mhz":        0.5 * (upper + lower),
        "rejection_db":      min(rejection),
        "s11_db":            float(np.max(s11_db[in_band])),
        "power_mw":          float(power_w) * 1e3,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite ({value})")
    return figures


def image_levels_db(tones_mhz, output, image):
    """Each comb tone's image at 2 x 400 MHz - f against the tone, in dBc."""
    comb = np.isin(tones_mhz, COMB_MHZ)
    ratio = np.abs(image[comb]) / np.abs(output[comb])
    with np.errstate(divide="ignore"):
        return dict(zip(np.asarray(tones_mhz)[comb].tolist(), 20.0 * np.log10(ratio)))


def image_figures(levels):
    """Worst image over the comb and over the in-band tones, with each tone's."""
    tones = sorted(levels)
    worst = max(tones, key=lambda tone: levels[tone])
    in_band = [tone for tone in tones if IN_BAND_MHZ[0] <= tone <= IN_BAND_MHZ[1]]
    if not in_band:
        raise MeasurementError("no comb tone lies in the in-band range")
    figures = {
        "image_dbc":         float(levels[worst]),
        "image_tone_mhz":    float(worst),
        "in_band_image_dbc": float(max(levels[tone] for tone in in_band)),
    }
    for tone in tones:
        figures[f"image_{tone:g}_dbc"] = float(levels[tone])
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite ({value})")
    return figures


# ---------------------------------------------------------------- switch gates
def edges(time, values, level):
    """Rising and falling crossings of level, interpolated between samples."""
    high = values > level
    found = np.flatnonzero(high[1:] != high[:-1])
    fraction = (level - values[found]) / (values[found + 1] - values[found])
    instants = time[found] + fraction * (time[found + 1] - time[found])
    rising = high[found + 1]
    return instants[rising], instants[~rising]


def pulse_widths(rises, falls):
    """Width of every pulse that starts and ends inside the window."""
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.asarray(widths)


def gate_figures(data, start, stop):
    """Width of each switch gate at half the supply, spreads and two-port delay.

    The widths are averaged over the window, and the delay is that of each
    two-port gate's rise after the input one-port gate of the same phase.
    """
    time, supply = clip(data["time"], data["v(vdd)"], start, stop)
    half = 0.5 * mean(time, supply)
    least = int(0.5 * (stop - start) * CLOCK_MHZ * 1e6)
    figures = {}
    timing = {}
    for section, columns in (("twoport", TWOPORT_GATES), ("shunt", SHUNT_GATES)):
        widths = []
        for phase, column in enumerate(columns):
            rises, falls = edges(*clip(data["time"], data[column], start, stop), half)
            pulses = pulse_widths(rises, falls)
            if pulses.size < least:
                raise MeasurementError(
                    f"{column} gives {pulses.size} pulses in the window, fewer than {least}")
            timing[section, phase] = rises
            widths.append(float(np.mean(pulses)))
            figures[f"{section}_ph{phase}_width_ns"] = widths[-1] * 1e9
        figures[f"{section}_width_spread_ps"] = (max(widths) - min(widths)) * 1e12

    period = 1e-6 / CLOCK_MHZ
    delays = []
    for phase in range(4):
        shunt, twoport = timing["shunt", phase], timing["twoport", phase]
        for rise in shunt:
            later = twoport[(twoport > rise) & (twoport < rise + period)]
            if later.size:
                delays.append(later[0] - rise)
    if len(delays) < 4 * least:
        raise MeasurementError(f"only {len(delays)} two-port rises follow a one-port rise")
    figures["twoport_delay_ps"] = float(np.mean(delays)) * 1e12
    return figures


def window_figures(data, start):
    """Figures and worst image from one window of the transient."""
    stop = start + WINDOW_S
    source_time, source = clip(data["time"], data["v(src)"], start, stop)
    carried = phasors(source_time, source, TONES_MHZ)
    strength = np.abs(carried)
    typical = float(np.median(strength))
    if typical <= 0:
        raise MeasurementError("v(src) carries none of the tones")
    for tone, level in zip(TONES_MHZ, strength):
        if level < MISSING_TONE * typical:
            raise MeasurementError(
                f"tone {tone:g} MHz missing from v(src): {level:.3e} V against {typical:.3e} V")

    time, rf_in = clip(data["time"], data["v(rf_in)"], start, stop)
    rf_in = phasors(time, rf_in, TONES_MHZ)
    time, rf_out = clip(data["time"], data["v(rf_out)"], start, stop)
    images_mhz = [2 * CLOCK_MHZ - tone for tone in TONES_MHZ]
    image = phasors(time, rf_out, images_mhz)
    empty = phasors(time, rf_out, EMPTY_MHZ)
    rf_out = phasors(time, rf_out, TONES_MHZ)
    time, power = clip(data["time"], data["supply_power"], start, stop)

    s21 = 2.0 * rf_out / carried
    s11 = 2.0 * rf_in / carried - 1.0
    figures = figures_from_responses(TONES_MHZ, s21, s11, mean(time, power))
    figures["empty_bin_uv"] = float(np.sqrt(np.mean(np.abs(empty) ** 2))) * 1e6
    return figures, image_levels_db(np.asarray(TONES_MHZ), rf_out, image)


def measure(path):
    data = read_wrdata(path, COLUMNS + GATE_COLUMNS)
    figures, images = window_figures(data, LATE_START_S)
    early, _ = window_figures(data, EARLY_START_S)
    for name in DRIFTS:
        stem, unit = name.rsplit("_", 1)
        figures[f"{stem}_drift_{unit}"] = figures[name] - early[name]
    figures.update(image_figures(images))
    figures.update(gate_figures(data, LATE_START_S, LATE_START_S + WINDOW_S))
    return figures


# ---------------------------------------------------------------- command
def main(argv=None):
    return run("filter", argv, "filter.txt", measure)


if __name__ == "__main__":
    sys.exit(main())
