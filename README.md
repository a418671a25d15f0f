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
SystemVerilog in `rtl/`, with its OpenROAD flow script in `flow/`. The
real-number model of the filter and its front end is
`model/ankaline_model.sv`, whose parameters come from the block decks in
`benches/model`. The measurement code is the Python package
`python/ankaline_meas`.

| Cell | Contents |
|---|---|
| clkgen | Input buffer, master-slave TSPC divide-by-two, NAND4 phase decoder with a gap between phases |
| phase_driver | Four-stage tapered inverter chain for one phase of the two-port section |
| shunt_driver | The same chain 1.5 times as wide, for one phase of a one-port section |
| phase_delay | Four-inverter chain that, with the drawn core's drivers, starts each two-port phase about an eighth of the period after the shunt phases |
| shunt_section | Four 225 um NMOS switches to four MIM path capacitors of 58 units, with four drivers |
| twoport | Four paths of an input switch, a MIM path capacitor of 29 units and an output switch, with drivers and bias resistors; also drawn in Magic with a grounded shield between paths (`layout/twoport.tcl`, `doc/twoport_layout.png`) |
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
the reset code 16: the notch plus TRIM_OFFSET (-3).

Every figure below comes from the CI run of commit 39c5bc4 on a clean
clone (`signoff run` of `signoff/ankaline.toml` and `signoff/twoport.toml`,
whose run folders were read for the per-corner values); the calibrate
figures are its nominal run and five fixed-seed mismatch samples.

| Row | Limit | Bench, view | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| Calibrated code (notch code) | none | model, extracted blocks | 17 (20) | 13 (16) | 13 (16) | 22 (25) |
| In-band insertion loss | at most 9 dB | filter, extracted | 7.07 dB | 6.27 dB | 6.85 dB | 7.61 dB |
| -3 dB bandwidth | 8 to 18 MHz | filter, extracted | 14.27 MHz | 12.28 MHz | 11.97 MHz | 16.50 MHz |
| Passband centre | 396 to 404 MHz | filter, extracted | 402.03 MHz | 402.02 MHz | 401.74 MHz | 402.41 MHz |
| Rejection at 350 and 449 MHz, worse side | at least 30 dB | filter, extracted | 33.7 dB | 33.3 dB | 32.3 dB | 34.4 dB |
| Worst S11, 396 to 404 MHz | at most -7 dB | filter, extracted | -11.6 dB | -10.8 dB | -10.9 dB | -12.8 dB |
| Supply power | at most 15 mW, at tt | filter, extracted | 12.43 mW | 9.63 mW | 9.96 mW | 15.34 mW |
| Model loss against transistors, same code | at most 1 dB | filter and model | 0.14 dB (6.94 against 7.07) | 0.14 dB (6.13 against 6.27) | 0.16 dB (6.69 against 6.85) | 0.18 dB (7.79 against 7.61) |
| Supply at 90% to four running phases | at most 20 ns | startup, schematic | 7.81 ns | 7.49 ns | 8.05 ns | 6.99 ns |
| Noise figure estimate | at most 12 dB (9 dB stretch), tt and ss | noise, model blocks | 6.97 dB | 5.63 dB | 7.20 dB | not a row |
| Correct climb decisions | at least 3, at tt | calibrate, extracted | 3 (smallest margin 10.1 mV) | not a row | not a row | not a row |
| The same in five mismatch samples | at least 3, at tt | calibrate, extracted | 3 in each (smallest margins 9.70 to 10.15 mV) | not a row | not a row | not a row |
| Trim loss gap (best code) | at most 0.5 dB | model | 0.21 dB (15) | 0.04 dB (11) | 0.03 dB (11) | 0.29 dB (20) |
| Out-of-band IIP3, tones at 50 and 100 MHz offset (stretch) | at least 10 dBm | model | 17.5 dBm | 14.2 dBm | 15.8 dBm | 16.5 dBm |
| Out-of-band IIP3, tones at 100 and 200 MHz offset (stretch) | at least 10 dBm | model | 19.5 dBm | 14.9 dBm | 16.4 dBm | 20.9 dBm |
| Logic bench failures | 0 | logic, RTL on the model | 0 (no corner) | | | |
| Unknown outputs after reset | 0 | logic, RTL | 0 (no corner) | | | |
| Routing, DRC and antenna violations | 0 | flow, sky130hd | 0 | | | |
| Worst setup and hold slack, slow and fast Liberty, 5% derate | at least 0 ns | flow, sky130hd at 25 MHz | 0.567 ns, 0.091 ns | | | |

The project's own rows:

| Row | Limit | Bench, view | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| Overlap of neighbouring phases | at most 0 ps | phases, schematic | 0 ps | 0 ps | 0 ps | 0 ps |
| Spread of the four phase widths | at most 5 ps | phases, schematic | 3.4 ps | 1.2 ps | 2.6 ps | 2.8 ps |
| Worst comb image at 800 MHz - f | at most -30 dBc | filter, extracted | -40.4 dBc | -36.2 dBc | -41.9 dBc | -39.4 dBc |
| Climb end against the notch code | at most 0 codes, at tt | calibrate, extracted | 0 | not a row | not a row | not a row |
| Model climbs from every start code, end against the notch plus the offset | at most 0 codes | model | 0 | 0 | 0 | 0 |
| Calibrated code and both neighbours off a filter row or over 0.5 dB above the best | at most 0 | model | 0 | 0 | 0 | 0 |
| Notch distance from the nearest code | at most 0.25 codes | model | 0.06 | 0.05 | 0.22 | 0.15 |
| Front end fired on the notch code and its neighbour, both orders | at least 4 correct | model bench, extracted blocks | 4 (held difference 11.7 mV) | 4 (9.6 mV) | 4 (5.1 mV) | 4 (9.6 mV) |
| Held level's error after the wake, model climbs (time to within 0.1 mV) | at most 1 mV | model bench, extracted blocks | 0 mV (490 ns) | 0 mV (620 ns) | 0 mV (650 ns) | 0 mV (360 ns) |
| Two-port core loss between 200 ohm terminations | at most 4.5 dB | twoport (`signoff/twoport.toml`), extracted | 3.16 dB | 3.41 dB | 3.60 dB | 2.84 dB |
| Largest capacitance between two path nodes of the drawn core | at most 50 fF, not a sign-off row | `make coupling` at commit 28494a2, extraction | 21.4 fF (no corner) | | | |

The noise figure is an estimate: `.noise` of each section's linear
equivalent built from the model's parameters at the corner and the
calibrated code, with its harmonic-loss elements scaled so that it loses
what the model loses there, plus the four-path folding excess of a
periodic time-domain analysis of the ladder with ideal switches, since
ngspice has no periodic noise analysis. It leaves out the switches'
channel noise while they turn on and off, clock and driver jitter, noise
coupled through the gates, and the bank switches beyond their thermal
share (design note 28). At the calibrated code the estimate is 6.97,
7.20 and 5.63 dB at tt, ss_hot and ss_cold, beside the equivalent's
available loss of 6.84, 6.59 and 6.04 dB and the transistor filter's
insertion loss of 7.07, 6.85 and 6.27 dB. It follows the model, which
loses 0.14 to 0.16 dB less than the transistors there, so at typical it
lies 0.11 dB under the filter's insertion loss; at -20 C a passive
filter's noise figure lies below its loss, since its lossy elements are
colder than 290 K.

The model, its block decks and its tests are in design notes 22 to 24,
its code table and the best code over every filter row in note 26, and
the re-synthesis that puts the calibrated code within 0.5 dB of the best
code at every corner in notes 27 and 31. The calibration followed by the
filter (`make recovery`) is note 25, whose run predates the re-synthesis
and was not repeated; so were the three filter runs at typical with
mismatch (`make filter-mismatch`, note 21, 7.95 to 8.04 dB on the earlier
design). The transistor calibrate bench's smallest decision margin fell
from 61.3 to 10.1 mV at typical, because the notch is shallower with the
28 nH coil (note 27): about three times the comparator's offset sigma.
Each of its climbs starts as at power-up, after det_enable has been low
for 1 µs, and the logic waits 20 cycles (800 ns) for the front end to
wake before its first decision, so a climb from three codes off the notch
takes 2.1 to 2.4 µs (note 34).
Every leaf schematic is drawn with wires on its signal paths. The review
findings and the test or run that covers each are in
`doc/design_review.rst`, and the datasheet is `doc/datasheet.md`.

The filter bench prints the image of every comb tone, the level of the
empty bins beside the comb (the transient's floor, 6.5, 17.0, 9.4 and
14.6 uV at rf_out at tt, ss_cold, ss_hot and ff_cold), and the width of
each switch gate of the drawn core and of the input one-port section from
the same transient. The comb image that missed at ss_hot before was that
floor read against a skirt tone 20 dB down, so the outer comb tones are
now at -20 dBm, like the stop-band tones (design note 33). The drawn core's gate
widths spread by 5.0, 2.9, 2.4 and 4.5 ps and the one-port gates by 5.2,
2.3, 1.9 and 5.7 ps in the running filter, against 3.4 ps at most on the
phases bench, whose drivers carry wire estimates; no row holds those.

### Open rows

Every row of the specification and every one of the project's own rows
is met at the four corners. At the corner crossing ff_hot_low the phase
width spread is
6.5 ps against the 5 ps of the own row, which stands in `signoff/pending`
with its figure. With the clock at 48% and 52% duty (`make filter-duty`
at commit 742578e, before the filter deck moved to KLU, typical,
extracted core) the comb image is -20.2 and -19.1 dBc, the
in-band worst -27.2 and -27.0 dBc and the loss 7.08 and 7.10 dB (design
note 33), so the image row holds only with a duty much closer to 50% than
the clock input's 2% allows.

## 3. Commands

Two commands do all the set-up on a fresh machine of this kind, which
already carries the EDA tools (ngspice, xschem, Magic, KLayout, Netgen,
Icarus Verilog, Verilator, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, and signoff) and the SKY130 kit under `$PDK_ROOT`. They
install the Debian and PyPI packages the project uses (make, patch,
iverilog, tcl, numpy, pytest, matplotlib).

| Command | What it does |
|---|---|
| `bash tools/run.sh filter` | Netlists every cell, draws the two-port core, and runs the filter bench at the typical corner on the extracted core (the model's block decks and the logic's climb on the model, then the multitone transient at the code the climb reaches), printing its figures (about 12 minutes of one core); it exits 0 when the bench ran and every unmet row stands in `signoff/pending`, which it names |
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
| `make coupling` | Magic's capacitance extraction of the drawn core, with the largest capacitance between any two path nodes (at most 50 fF) |
| `make filter-duty` | The filter at typical with a 48% and a 52% clock duty, side by side |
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
commit 39c5bc4 under `/work` took 1445 s (24 minutes) on an eight-core
machine that ran nothing else, and ended `SIGNOFF PASS` for ankaline and
for twoport, with every planted fault caught and 236 tests passed. The
two configurations run side by side. The four filter runs took 620 to
1051 s each (60-minute time-out), the four model runs 137 to 186 s
(20-minute time-out), the three noise runs 86 to 103 s and the six
calibrate runs 257 to 375 s (30-minute time-out), all side by side with
the twoport configuration's runs; the faults took 312 s. No run was made
on a loaded machine, so whether each bench stays under half its time-out
at a load of 10 was not checked. The filter at ff_cold is the bench
nearest to a limit: its ngspice run took 864 s of the 1200 s that the
model driver allows one ngspice run, so it is not within half of that
limit even on an idle machine, and it passes that limit at a load that
slows it by more than about 1.4 times, which the first cut's runs saw
(1.5 to 2.5 times). A second clean-clone CI run, of commit 8901743
(since 39c5bc4, documents and a refactor of the model bench; its filter
figures at ff_cold, the ones compared, match the tables above), took
1688 s (28 minutes) on the same idle machine. There the filter at
ff_cold took 1259 s and its ngspice run 1020 s of the 1200 s, so the
spread from one run to the next alone takes it to within 15% of that
limit.
