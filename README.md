# Ankaline

Ankaline is a self-calibrating, all-passive sixth-order N-path bandpass
filter centred at 400 MHz, drawn in SKY130 for the receiver of a wearable and
implant telemetry chip, where it replaces the off-chip SAW part ahead of the
LNA. It turns the third-order Butterworth low-pass into a shunt, series and
shunt resonator. The shunt resonators are four-path one-port N-path sections
at the two 50 ohm ports. The series resonator is a four-path two-port N-path
section between two CLC T-sections, which act as lumped quarter-wave lines
and invert its shunt response into a series one ("Design of All-Passive
Higher-Order CMOS N-Path Filters", Section II). A divide-by-two TSPC clock
generator makes four 25% phases at 400 MHz from an 800 MHz clock. At
start-up, calibration logic trims a 5-bit capacitor code of the T-sections
against a 400 MHz pilot.

## 1. Block diagram

```
        rf_in                                                             rf_out
 50 ohm ──┬──[C_T bank]──┬──[C_T bank]──┬──[ two-port ]──┬──[C_T bank]──┬──[C_T bank]──┬── 50 ohm
          │            coil             a                b            coil            │
    [one-port]           │                                              │        [one-port]
          │             gnd                                            gnd            │
  [preamp]─[envelope detector]─[StrongARM]──▶ ankaline_cal ──▶ code[4:0], run
 clk_in 800 MHz ──▶ [clkgen: TSPC ÷2, four 25% phases] ──▶ phase drivers of each section
```

The leaf cells are xschem schematics in `xschem/`. The coil, the T-section
and the top cell `ankaline` are SPICE in `spice/`. The calibration logic is
SystemVerilog in `rtl/`, and the measurement code is the Python package
`python/ankaline_meas`.

| Cell | Contents |
|---|---|
| clkgen | Input buffer, master-slave TSPC divide-by-two, NAND4 phase decoder with a gap between phases |
| phase_driver | Four-stage tapered inverter chain for one phase of one section |
| shunt_section | Four 150 um NMOS switches to four MIM path capacitors, with four drivers |
| twoport | Four paths of an input switch, a MIM path capacitor and an output switch, with drivers and bias resistors |
| cap_bank | Fixed MIM plus five binary MIM bits with NMOS switches and gate buffers |
| preamp | AC-coupled common-source stage, off when disabled |
| envelope_detector | NMOS source follower with two sample switches and hold capacitors |
| strongarm | StrongARM latch with SR output and input swap |
| logic_buffer | Buffer for each logic signal entering the analog top |

## 2. Results at typical

The table below gives the figures at the typical corner (tt, 1.8 V,
27 C). Each comes from `signoff sim signoff/ankaline.toml BENCH --corner tt`
on the schematics, with estimated wire loads and no layout. The filter bench
runs at code 15, written in the bench, until the model picks the trimmed
code. The noise figure is an estimate: `.noise` of each section's linear
equivalent, with the switch resistance from a transistor run, plus the
four-path folding excess from a harmonic analysis, since ngspice has no
periodic noise analysis.

| Figure | Bench | At tt | Limit |
|---|---|---|---|
| In-band insertion loss | filter | 8.39 dB | at most 9 dB |
| -3 dB bandwidth | filter | 9.18 MHz | 8 to 18 MHz |
| Passband centre | filter | 400.6 MHz | 396 to 404 MHz |
| Rejection at 350 and 450 MHz | filter | 30.8 dB | at least 30 dB |
| Worst in-band S11 | filter | -9.6 dB | at most -7 dB |
| Supply power | filter | 8.87 mW | at most 15 mW |
| Noise figure estimate | noise | 8.0 dB | at most 12 dB (9 dB stretch) |
| Supply at 90% to four running phases | startup | 7.8 ns | at most 20 ns |
| Overlap of neighbouring phases | phases | 0 ps (gap 86 ps) | at most 0 ps |
| Correct climb decisions from the best code plus and minus three | calibrate | 3 (smallest margin 48 mV, 47 to 51 mV in five mismatch samples) | at least 3 |
| Lowest voltage at node a during calibration | calibrate | -243 mV | none |
At the slow corners (ss, 1.62 V, -20 and 85 C) the bandwidth (7.8 MHz) and
the rejection (29.8 to 29.9 dB) fall short. These rows, and every part not
yet built, stand in `signoff/pending`. doc/design_notes.rst records the
attempts and the trade between loss, rejection and bandwidth.

## 3. Commands

Two commands do all the set-up on a fresh machine of this kind, which
already carries the EDA tools (ngspice, xschem, Icarus Verilog and signoff)
and the SKY130 kit under `$PDK_ROOT`. They install the Debian and PyPI
packages the project uses (make, patch, numpy, pytest).

| Command | What it does |
|---|---|
| `bash tools/run.sh filter` | Netlists every cell and runs the filter bench at the typical corner, printing its figures (about 20 minutes on one core) |
| `bash tools/run.sh test` | Netlists every cell and runs the tests of the measurement code |

## 4. Sign-off

The project is judged by `signoff`, a sign-off command that the project
needs and that the machine provides. CI (`.ci/run`) builds everything from
source, runs the tests, then runs `signoff run` whole on each configuration
in `signoff/`. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`,
which CI prints, with its measured figure and its reason.

The locked rows of the specification are in `signoff/ankaline.limits.toml`,
a copy of the lock. The benches, cells, own rows and planted faults are in
`signoff/ankaline.toml`.

A whole CI run on a clean clone took 2013 s (34 minutes) on eight cores,
most of it the four filter transients, which run side by side. The runs add
up to about 3.3 hours of one core, so two cores would need about 100
minutes. That estimate was not run.
