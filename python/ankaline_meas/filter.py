# ============================================================================
# filter.py
# Filter figures from the multitone transient
# ============================================================================

import sys

import numpy as np

from .command import run
from .wrdata import MeasurementError, read_wrdata

# ---------------------------------------------------------------- tone plan
CENTRE_MHZ      = 400.0
COMB_MHZ        = tuple(sorted([CENTRE_MHZ - (k + 0.5) for k in range(15)]
                               + [CENTRE_MHZ + (k + 0.5) for k in range(15)]))
REJECTION_MHZ   = (350.0, 450.0)
TONES_MHZ       = tuple(sorted(COMB_MHZ + REJECTION_MHZ))
IN_BAND_MHZ     = (396.0, 404.0)
WINDOW_S        = 2e-6
EDGE_DROP_DB    = 3.0
MISSING_TONE    = 0.1
COLUMNS         = ("time", "v(src)", "v(rf_in)", "v(rf_out)", "supply_power")
FIGURES         = ("insertion_loss_db", "bandwidth_mhz", "centre_mhz",
                   "rejection_db", "s11_db", "power_mw")


# ---------------------------------------------------------------- window
def last_window(time, window=WINDOW_S):
    """Index slice of the last whole window on a uniform time grid."""
    if time.size < 3:
        raise MeasurementError(f"only {time.size} samples")
    # the span gives the step to the printed precision; single steps are
    # only good to a few parts in a thousand
    steps = np.diff(time)
    step = float(time[-1] - time[0]) / (time.size - 1)
    if step <= 0:
        raise MeasurementError("time does not increase")
    if np.max(np.abs(steps - step)) > 0.01 * step:
        worst = int(np.argmax(np.abs(steps - step)))
        raise MeasurementError(
            f"non-uniform time grid: step {steps[worst]:.4e} s at t = {time[worst]:.6e} s "
            f"against {step:.4e} s (linearize before wrdata)")

    count = window / step
    samples = int(round(count))
    if abs(count - samples) > 0.01:
        raise MeasurementError(
            f"a {window * 1e6:g} us window is not a whole number of {step:.4e} s steps")
    if time.size < samples:
        raise MeasurementError(
            f"{time.size} samples, a {window * 1e6:g} us window needs {samples}")
    return slice(time.size - samples, time.size), step


def tone_phasors(signal, step, tones_mhz=TONES_MHZ):
    """Complex amplitude of each tone from its FFT bin (rectangular window)."""
    samples = signal.size
    spectrum = np.fft.rfft(signal) * (2.0 / samples)
    bins = []
    for tone in tones_mhz:
        position = tone * 1e6 * samples * step
        index = int(round(position))
        if abs(position - index) > 1e-3 or index >= spectrum.size:
            raise MeasurementError(f"tone {tone:g} MHz does not lie on a bin of the window")
        bins.append(index)
    return spectrum[bins]


# ---------------------------------------------------------------- figures
def centre_level_db(tones_mhz, level_db):
    """Level at 400 MHz, linear in dB between the two nearest tones."""
    below = level_db[tones_mhz == CENTRE_MHZ - 0.5][0]
    above = level_db[tones_mhz == CENTRE_MHZ + 0.5][0]
    return 0.5 * (below + above)


def edge(tones_mhz, level_db, start, direction, threshold_db):
    """First crossing of threshold from index start, moving by direction."""
    index = start
    while 0 <= index + direction < len(tones_mhz):
        inner, outer = level_db[index], level_db[index + direction]
        if outer <= threshold_db:
            fraction = (inner - threshold_db) / (inner - outer)
            return tones_mhz[index] + fraction * (tones_mhz[index + direction] - tones_mhz[index])
        index += direction
    side = "lower" if direction < 0 else "upper"
    raise MeasurementError(
        f"{side} -{EDGE_DROP_DB:g} dB point lies outside the tones "
        f"{tones_mhz[0]:g} to {tones_mhz[-1]:g} MHz")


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

    centre_db = centre_level_db(tones, s21_db)

    # passband edges, on the 1 MHz comb only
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

    # worse rejection side
    rejection = []
    for tone in REJECTION_MHZ:
        rejection.append(centre_db - s21_db[tones == tone][0])

    # worst in-band match
    in_band = (tones > IN_BAND_MHZ[0]) & (tones < IN_BAND_MHZ[1])

    figures = {
        "insertion_loss_db": -centre_db,
        "bandwidth_mhz":     upper - lower,
        "centre_mhz":        0.5 * (upper + lower),
        "rejection_db":      min(rejection),
        "s11_db":            float(np.max(s11_db[in_band])),
        "power_mw":          float(np.mean(power_w)) * 1e3,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite ({value})")
    return figures


def measure(path):
    data = read_wrdata(path, COLUMNS)
    window, step = last_window(data["time"])

    source = tone_phasors(data["v(src)"][window], step)
    strength = np.abs(source)
    typical = float(np.median(strength))
    if typical <= 0:
        raise MeasurementError("v(src) carries none of the tones")
    for tone, level in zip(TONES_MHZ, strength):
        if level < MISSING_TONE * typical:
            raise MeasurementError(
                f"tone {tone:g} MHz missing from v(src): {level:.3e} V against {typical:.3e} V")

    rf_in = tone_phasors(data["v(rf_in)"][window], step)
    rf_out = tone_phasors(data["v(rf_out)"][window], step)
    s21 = 2.0 * rf_out / source
    s11 = 2.0 * rf_in / source - 1.0
    return figures_from_responses(TONES_MHZ, s21, s11, data["supply_power"][window])


# ---------------------------------------------------------------- command
def main(argv=None):
    return run("filter", argv, "filter.txt", measure)


if __name__ == "__main__":
    sys.exit(main())
