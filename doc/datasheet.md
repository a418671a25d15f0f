# Ankaline datasheet

## 1. Description

Ankaline is an all-passive sixth-order N-path bandpass filter centred at
400 MHz, drawn in SKY130 to sit between the antenna port and the LNA of a
wearable and implant telemetry receiver in place of an off-chip SAW part.
Two four-path one-port N-path sections shunt the 50 ohm ports. A four-path
two-port N-path section sits between two CLC T-sections, which act as
lumped quarter-wave lines and turn it into a series resonator ("Design of
All-Passive Higher-Order CMOS N-Path Filters", Section II). A divide-by-two
clock generator makes four 25% phases at 400 MHz from an 800 MHz clock,
and the two-port section switches about an eighth of a period after the
shunt sections. The T-sections' capacitors are 5-bit banks, trimmed at
start-up by calibration logic that hill-climbs the code against a 400 MHz
pilot while every filter switch is open.

The filter needs no bias current in the signal path. Its power is the
clock generator and the switch drivers, 12.4 mW at typical.

## 2. Pins

The analog top cell is `ankaline` (`spice/ankaline.spice`), and the logic
is `ankaline_cal` (`rtl/ankaline_cal.sv`), which drives the top's logic
inputs. Every logic input of the top passes through a buffer
(`logic_buffer`) and switches at half the supply.

| Pin | Direction | Level | Function |
|---|---|---|---|
| rf_in | analog | 0 V DC, 50 ohm | Filter input, and the pilot's input during calibration |
| rf_out | analog | 0 V DC, 50 ohm | Filter output |
| clk_in | input | 0 to vdd, 800 MHz, 50% ± 2% duty | Clock of the four phases |
| run | input | CMOS | High: the phases run and the filter passes signal |
| code0 to code4 | input | CMOS | Bank code of both T-sections, code4 the most significant |
| det_enable | input | CMOS | Powers the preamplifier and detector |
| sample_a, sample_b | input | CMOS | High: the detector's two hold capacitors track |
| cmp_clk | input | CMOS | Rising edge fires the comparator |
| swap | input | CMOS | Exchanges the comparator's inputs |
| cmp_out | output | CMOS | Comparator decision, det_a above det_b when swap is low |
| vdd, vss | supply | 1.62 to 1.98 V | Supply and ground |

The logic's own pins are these:

| Pin | Direction | Function |
|---|---|---|
| clk | input | 25 MHz system clock |
| rst_n | input | Asynchronous reset, active low; code 16, run high |
| start | input | A rising edge starts a calibration |
| start_code[4:0] | input | Code the climb starts from |
| cmp_out | input | From the top's cmp_out |
| code[4:0], run, det_enable, sample_a, sample_b, cmp_clk, swap | output | To the top's pins of the same names |
| busy, done | output | High during a climb, and after it |

## 3. Modes

Three modes are set by run, det_enable and the clock, as the table shows.

| Mode | run | det_enable | clk_in | Supply (tt) |
|---|---|---|---|---|
| Run | high | low | 800 MHz | 12.4 mW |
| Calibration | low | high | stopped or running | the front end only |
| Power-down | low | low | stopped low | 0.15 µA |

In calibration every filter switch is open, so the input T-section's series
resonance shows as a notch in the pilot's level at rf_in. The power-down
current is a transient's mean at typical on the schematics
(`make block-power-down`); the calibration mode's supply was not measured.

## 4. Calibration

The logic climbs from start_code towards the code at which the pilot's
level at rf_in is smallest, then adds the product constant TRIM_OFFSET
(-3) and raises run. The pilot must be -15 dBm (112.5 mV peak open circuit
from 50 ohm) at 400 MHz. Each decision takes eight cycles of the 25 MHz
clock (320 ns):

| Cycles | State | What happens |
|---|---|---|
| 2 | TRACK_A | Both hold capacitors track the current code |
| 2 | TRACK_B | The code steps to the neighbour; det_a holds the current code's level |
| 1 | HOLD_B | det_b holds the neighbour's level |
| 1 | FIRE_DIRECT | The comparator fires, det_a against det_b |
| 1 | RESET_SWAPPED | The comparator's inputs are swapped |
| 1 | FIRE_SWAPPED | The comparator fires again |

Two firings that agree are a decision: the climb steps to the neighbour if
its level is the smaller, and otherwise looks once at the other side before
it stops. Two firings that disagree are a tie, within the comparator's
offset. Before the first agreed decision a tie steps on, turning round at
code 0 and 31, so that a start where the preamplifier clips keeps moving.
After 80 decisions the climb stops where it is. Twenty wake cycles
(800 ns) precede the first decision. From power-up the detector starts
near 1 V while the preamplifier's input coupling charges to its bias, and
it comes within 0.1 mV of its level 360 to 650 ns after det_enable rises
at the four corners (model bench), so the first level is held 880 ns
after the rise. A climb from three codes off the notch makes four or five
decisions and takes 2.1 to 2.4 µs. On the transistors at typical both
climbs of the calibrate bench, each started after det_enable had been low
for 1 µs as at power-up, ended on the notch code with every decision
correct (`climb.png`).

The calibrated code is the notch less three codes. The T-sections are
synthesised with their parasitics (the banks' coil-side capacitance, the
two-port nodes' loads) so that at every corner this code and both its
neighbours hold every filter row on the model within 0.5 dB of the
lowest-loss code that does, and the bank's fixed part places the notch
within a quarter code of a code and five codes or more from either end of
the range (`code_table.png`).

## 5. Performance

The table gives every row of the specification at the four corners:
tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C) and
ff_cold (1.98 V, -20 C), the slow corners with high and the fast one with
low resistors and capacitors. *Extracted* is the two-port core as drawn
and extracted (capacitance only) with every other cell as its schematic,
*schematic* is every cell as its schematic, and *model* is the
real-number model with its parameters from block runs on the extracted
view at the same corner. Every figure comes from the CI run of commit
39c5bc4 on a clean clone. The filter runs at the code the calibration
logic reaches on the model at that corner.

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

## 6. Noise and linearity

The noise figure is an estimate, since ngspice has no periodic noise
analysis. The noise bench builds each section's linear time-invariant
equivalent from the model's parameters at the corner and the calibrated
code, scales its harmonic-loss elements so that the equivalent loses
what the model loses there, and runs `.noise` at 400 MHz with every lossy
element at the corner's temperature. The four-path folding excess over
that equivalent comes from a periodic time-domain analysis of the ladder
with ideal switches. The estimate leaves out the switches' channel noise
while they turn on and off, clock and driver jitter, noise coupled through
the gates, and the bank switches beyond their thermal share. It follows
the model's loss, which lies within 0.2 dB of the transistor filter's.

The out-of-band IIP3 is the model's. Two tones at 50 and 100 MHz (or 100
and 200 MHz) above 400 MHz put a third-order product on 400 MHz. The
model takes each blocker's whole voltage at a switched node across the
closed switch, which bounds the swing from above, takes the cubic term of
the switch's DC current against its node voltage from a block run, and
adds the four switched nodes' products in magnitude at rf_out. No
transient of two blockers was run on transistors.

## 7. Integration

- Coils: each T-section needs one coil of 28 nH to ground with a Q of
  100 at 400 MHz (`spice/coil.spice`), outside the chip. The filter's
  figures assume that value; the bank trims the coil's tolerance together
  with the chip's capacitance.
- Clocks: 800 MHz at clk_in with edges near 50 ps from a 50 ohm source.
  A duty error becomes a skew between the four phases: at 48% and 52%
  duty the worst comb image at typical is -20.2 and -19.1 dBc against
  -40.7 dBc at 50% (`make filter-duty` and the CI run of commit 742578e,
  extracted core, before the filter deck moved to KLU). The image grows
  about in proportion to the duty error, so an image below -30 dBc needs
  a duty within about 0.6% of 50% (a linear estimate from those runs, not
  simulated). The logic needs 25 MHz.
- Pilot: -15 dBm at 400 MHz into rf_in during calibration, from the
  receiver's 50 ohm port. A larger pilot turns on the open two-port
  switches and clamps the notch (design-review finding R5).
- Supply: 1.62 to 1.98 V, -20 to 85 C.
- Ports: rf_in and rf_out sit at 0 V DC. A source or load with a DC path
  elsewhere needs a coupling capacitor.
- Kit: every deck and script finds the SKY130 kit under `$PDK_ROOT`
  (sky130A).

## 8. Plots

`make plots` draws these from the folders of the last whole `signoff run`
(`SIGNOFF_RUN`, default `build/signoff/ankaline/spec`), and `make png` the
layout.

| File | What it shows |
|---|---|
| `filter_corners.png` | S21 and S11 at each tone of the filter bench, at the four corners, extracted core at the calibrated code |
| `code_table.png` | The model at every code and corner: the pilot level at rf_in with the switches open, the loss in operation with the codes that hold every filter row, the best code and the calibrated code marked, and the worse rejection |
| `climb.png` | The calibrate bench at typical on transistors: the code sweep, then climbs from three codes above and below the notch, each started after det_enable has been low for 1 µs |
| `twoport_layout.png` | The drawn two-port core with its drivers |

![S21 and S11 at the four corners](filter_corners.png)

![Model code table at the four corners](code_table.png)

![Calibration at typical](climb.png)

![Two-port core layout](twoport_layout.png)

The plots above were drawn by `make plots SIGNOFF_RUN=...` from the CI run
of commit 39c5bc4 on a clean clone; the layout view by `make png` at that commit.
