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
| phase_delay | Six-inverter chain that starts each two-port phase about an eighth of the period after the shunt phases |
| shunt_section | Four 150 um NMOS switches to four MIM path capacitors, with four drivers |
| twoport | Four paths of an input switch, a MIM path capacitor and an output switch, with drivers and bias resistors; also drawn in Magic (`layout/twoport.tcl`, `doc/twoport_layout.png`) |
| cap_bank | Fixed MIM plus five binary MIM bits with NMOS switches and gate buffers |
| preamp | AC-coupled common-source stage, off when disabled |
| envelope_detector | NMOS source follower with two sample switches and hold capacitors |
| strongarm | StrongARM latch with SR output and input swap |
| logic_buffer | Buffer for each logic signal entering the analog top |

## 2. Results

The table gives every row of the specification at the four corners of
`signoff/ankaline.limits.toml`: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C),
ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -20 C), the slow corners with
high and the fast one with low resistors and capacitors. The view is
*extracted* where the two-port core is the extracted layout (capacitance
only) and every other cell its schematic, *schematic* where no drawn cell
takes part, and *model* for the real-number model, whose parameters come
from block runs on the extracted view at the same corner. The filter runs
at the code on which the calibration logic's climb on the model ends, from
the reset code 16: the notch plus TRIM_OFFSET (0).

Every figure below comes from the CI run of commit CICOMMIT on a clean
clone (`signoff run` of `signoff/ankaline.toml` and `signoff/twoport.toml`,
whose logs were read for the per-corner values); the calibrate figures are
its nominal run and five fixed-seed mismatch samples.

RESULTS_TABLE

The noise figure is an estimate: `.noise` of each section's linear
equivalent, with the switch resistance from a transistor run, plus the
four-path folding excess of a periodic time-domain analysis of the ladder
with ideal switches, since ngspice has no periodic noise analysis. It
leaves out the switches' channel noise while they turn on and off, clock
and driver jitter, noise coupled through the gates, and the bank
switches. Its ladder loses 6.18 dB at typical where the transistor filter
loses 8.01 dB, and a passive filter's noise figure is at least its
available loss, so the filter's own noise figure at typical is probably
nearer 8 dB than 6.2 dB: still within the 12 dB row and the 9 dB stretch,
but the estimate is low. The out-of-band IIP3 is the model's (design note
22).

### Open rows

One row of the specification is not met. The trim loss (at most 0.5 dB
between the calibrated code and the best code, on the model) misses at tt
and ff_cold, because the lowest-loss code at which rejection and match
still hold lies 1 to 8 codes below the notch, a different distance at each
corner, while the calibration finds the notch. At typical the filter on
transistors loses 6.90 dB at code 5 against 8.01 dB at the notch code 11.
No single trim offset keeps every corner within 0.5 dB without breaking
the input-match row, so `signoff/pending` lists the row with four recorded
attempts and its best figure (design note 23). One case at a corner
crossing, a calibration stopping one code off where the notch sits half a
code from both codes, stays listed there too; it has no three recorded
attempts.

## 3. Commands

Two commands do all the set-up on a fresh machine of this kind, which
already carries the EDA tools (ngspice, xschem, Magic, KLayout, Netgen,
Icarus Verilog, Verilator, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, and signoff) and the SKY130 kit under `$PDK_ROOT`. They
install the Debian and PyPI packages the project uses (make, patch,
iverilog, tcl, numpy, pytest, matplotlib).

| Command | What it does |
|---|---|
| `bash tools/run.sh filter` | Netlists every cell, draws the two-port core, and runs the filter bench at the typical corner on the extracted core, printing its figures (about 10 minutes of one core); it exits 0 when the bench ran and every unmet row stands in `signoff/pending`, which it names |
| `bash tools/run.sh test` | Netlists every cell, draws the core, and runs the tests of the measurement code |

Further make targets, each run once for the figures the design notes
quote:

| Target | What it runs |
|---|---|
| `make filter-mismatch` | The filter at typical with three mismatch samples |
| `make model-cases` | The model bench at the four corners, rewriting the parameter files in `tests/cases` that the logic bench climbs on |
| `make recovery` | One transistor run at typical: a calibration from three codes above the notch, then the filter tones once run rises |
| `make flow` | The calibration logic through OpenROAD-flow-scripts on sky130hd, as the flow bench runs it |
| `make blocks` | The block benches under `benches/blocks`: T-section .ac, preamplifier gain, comparator offset, the ideal-switch ladder and the power-down current |
| `make crossings` | The shortest bench of each block at the corner crossings of `crossings/crossings.toml` (design note 15) |
| `make layout`, `make png` | The Magic layout of twoport, and `doc/twoport_layout.png` from it |
| `make plots` | The datasheet's plots from the folders of the last whole `signoff run` |

## 4. Sign-off

The project is judged by `signoff`, a sign-off command that the project
needs and that the machine provides. CI (`.ci/run`) builds everything from
source, runs the tests, then runs `signoff run` whole on each configuration
in `signoff/`. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`,
which CI prints, with its measured figure and its reason.

`signoff/ankaline.toml` holds the benches, cells, own rows and planted
faults of the filter, and includes the locked rows of the specification,
`signoff/ankaline.limits.toml`. `signoff/twoport.toml` holds the drawn
two-port core alone: DRC in KLayout and Magic, LVS, extraction, its loss
at every corner, and a planted layout fault.

A whole CI run (`env HOME=$(mktemp -d) bash .ci/run`) on a clean clone of
commit 5876963 took 1244 s (21 minutes) on an eight-core machine that ran
nothing else, and ended `SIGNOFF OPEN` for ankaline and `SIGNOFF PASS` for
twoport. The four filter runs took 476 to 958 s each (ff_cold the longest,
against a 60-minute time-out) and the six calibrate runs 167 to 231 s
(30-minute time-out), all side by side. The clone sat outside the project's
usual folder, so its lock check found no lock to compare and reported
itself not applicable. No run was made on a loaded machine.
