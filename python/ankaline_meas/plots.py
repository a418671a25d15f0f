# ============================================================================
# plots.py
# Datasheet plots from the sign-off run folders
# ============================================================================

import sys
from pathlib import Path

import numpy as np

from .filter import LATE_START_S, TONES_MHZ, WINDOW_S, clip, phasors
from .model import best_code, holding_codes, read_code_table
from .wrdata import MeasurementError, read_wrdata

CORNERS    = ("tt", "ss_hot", "ss_cold", "ff_cold")
RESET_CODE = 16


# ---------------------------------------------------------------- readers
def responses(path):
    """S21 and S11 in dB at each tone of a filter run, over its late window."""
    data = read_wrdata(path, ("time", "v(src)", "v(rf_in)", "v(rf_out)"))
    start, stop = LATE_START_S, LATE_START_S + WINDOW_S
    carried = phasors(*clip(data["time"], data["v(src)"], start, stop), TONES_MHZ)
    rf_in = phasors(*clip(data["time"], data["v(rf_in)"], start, stop), TONES_MHZ)
    rf_out = phasors(*clip(data["time"], data["v(rf_out)"], start, stop), TONES_MHZ)
    s21 = 20 * np.log10(np.abs(2 * rf_out / carried))
    s11 = 20 * np.log10(np.abs(2 * rf_in / carried - 1))
    return np.asarray(TONES_MHZ), s21, s11


def climbs(path):
    """Time, code and held levels of the calibrate bench's climbs."""
    names = ("time", "v(xdut.det_a)", "v(xdut.det_b)") + tuple(f"v(code{bit})" for bit in range(5))
    data = read_wrdata(path, names)
    code = sum((data[f"v(code{bit})"] > 0.9).astype(int) << bit for bit in range(5))
    return data["time"], code, data["v(xdut.det_a)"], data["v(xdut.det_b)"]


# ---------------------------------------------------------------- plots
def plot_filter(run, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for corner in CORNERS:
        tones, s21, s11 = responses(Path(run) / "filter" / corner / "filter.txt")
        upper.plot(tones, s21, marker="o", markersize=3, label=corner)
        lower.plot(tones, s11, marker="o", markersize=3, label=corner)
    upper.set_ylabel("S21 (dB)")
    lower.set_ylabel("S11 (dB)")
    lower.set_xlabel("Frequency (MHz)")
    upper.axhline(-9, color="grey", linestyle=":")
    lower.axhline(-7, color="grey", linestyle=":")
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.grid(alpha=0.3)
    figure.suptitle("Extracted core at the calibrated code, multitone transient", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def plot_codes(run, output):
    """Model code table at each corner: notch sweep, loss and the worse rejection.

    Filled markers are the codes that hold every filter row, the ring the
    best code, the cross the calibrated code (where the climb from the
    reset code ends).
    """
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (notch, loss, rejection) = plt.subplots(3, 1, figsize=(6.4, 8.0), sharex=True)
    for corner in CORNERS:
        folder = Path(run) / "model" / corner
        table = read_code_table(folder / "code_table.txt")
        codes = table["code"]
        held = holding_codes(table)
        worse = np.minimum(table["rejection_350_db"], table["rejection_450_db"])
        line, = loss.plot(codes, table["loss_db"], linewidth=1, label=corner)
        colour = line.get_color()
        loss.plot(codes[held], table["loss_db"][held], "o", markersize=4, color=colour)
        best = best_code(table)
        loss.plot(best, table["loss_db"][best], "o", markersize=10, fillstyle="none", color=colour)
        calibrated = int(table["climb_end"][RESET_CODE])
        loss.plot(calibrated, table["loss_db"][calibrated], "x", markersize=9, color=colour)
        notch.plot(codes, table["notch_mv"], marker="o", markersize=3, color=colour, label=corner)
        rejection.plot(codes, worse, marker="o", markersize=3, color=colour)
    notch.set_ylabel("Pilot at rf_in (mV peak)")
    loss.set_ylabel("Insertion loss (dB)")
    loss.set_ylim(5, 12)
    rejection.set_ylabel("Rejection, worse side (dB)")
    rejection.set_ylim(15, 45)
    rejection.axhline(30, color="grey", linestyle=":")
    rejection.set_xlabel("Bank code")
    notch.legend(fontsize=8)
    for axis in (notch, loss, rejection):
        axis.grid(alpha=0.3)
    figure.suptitle("Model: notch with the switches open, and the filter at every code", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def plot_climb(run, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, code, level_a, level_b = climbs(Path(run) / "calibrate" / "tt" / "climbs.txt")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    upper.step(time * 1e6, code, where="post")
    upper.set_ylabel("Bank code")
    lower.plot(time * 1e6, level_a, label="det_a")
    lower.plot(time * 1e6, level_b, label="det_b")
    lower.set_ylabel("Held level (V)")
    lower.set_xlabel("Time (us)")
    lower.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.grid(alpha=0.3)
    figure.suptitle("Transistors at tt: code sweep, then climbs from three codes above and below,\n"
                    "each woken after 1 us with the front end off", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m ankaline_meas.plots RUN_FOLDER DOC_FOLDER", file=sys.stderr)
        return 2
    run, doc = Path(argv[0]), Path(argv[1])
    try:
        plot_filter(run, doc / "filter_corners.png")
        plot_codes(run, doc / "code_table.png")
        plot_climb(run, doc / "climb.png")
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
