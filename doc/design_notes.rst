=====================
Ankaline design notes
=====================

Each note records a design failure met while the circuits were built, with
its cause and the fix. Figures from scratch runs name the circuit that was
run, which was not kept in the project.

1. Bank switches at the coil midpoint
=====================================

The first cap_bank placed each bit switch between its MIM and the T-section
midpoint. The junction and overlap capacitance of all ten bank switches of a
T-section then sat in parallel with L_T, which raised the shunt reactance at
the midpoint from 100 ohm to about 140 ohm. The T-section was no longer a
100 ohm inverter, and the ladder lost 14 to 16 dB in a scratch transient of
the three sections with pulse-source phases.

The switches now sit on the outer side of each bit capacitor. Their junctions
load the 50 ohm ports and the two-port nodes a and b, where a few hundred
femtofarads are small beside the N-path capacitance. The .ac bench of one
T-section between 50 and 200 ohm (``make block-tsection``, schematic, tt)
gives 0.68 dB of loss at its best code, 13, with the bank as drawn. An
earlier .ac run gave 2.1 dB with the switches at the midpoint. That figure
and the 14 to 16 dB of the ladder come from scratch decks of a bank that
was not kept, and are not reproducible.

2. Bank switch width
====================

At 20 um a unit the bank lost more in the switch junctions than it saved in
channel resistance. Scratch .ac runs of one T-section gave 0.98 dB at 20 um
a unit and 0.65 dB at 7 um. Those decks were not kept, and the two figures
are not reproducible. The bank uses 10 um a unit, which keeps the on-state
resistance of the most significant bit near 6 ohm. At 10 um the kept bench
(``make block-tsection``, schematic, tt) gives 0.68 dB at the best code,
and 0.11 dB with ideal 3.98 pF capacitors and the same coil, which is the
share of the coil's Q of 100.

3. Four-path loss in the ladder
===============================

The three N-path sections lose far more together than apart. In scratch
transients with pulse-source phases, the one-port section between 50 ohm
ports lost 1.1 dB and the two-port section between 200 ohm ports lost
2.9 dB. Those decks were not kept, and the two figures are not
reproducible. The kept transient of the ladder with ideal switches (5 and
10 ohm), ideal capacitors, coils with a Q of 100, 0.51 ns phases and one
tone at 401 MHz (``make block-ladder``) loses 7.37 dB. The CLC T-sections,
unlike a quarter-wave line, present a low impedance to each N-path node at
3f0, 5f0 and 7f0, so the harmonic currents of the staircase path voltages
flow freely. This is the upper end of finding R4.

A scratch run with the two-port switch width doubled to 150 um changed the
loss by less than 0.2 dB (not reproducible). Rotating the two-port phases
by a whole quarter or half period only renames the paths and changes
nothing. A delay of part of a quarter period does matter: the same ladder
with the two-port phases 312 ps after the shunt phases loses 5.65 dB
(``make block-ladder``). The loss is set by the harmonic terminations and
by the sections' relative timing.

4. Phase decoder timing
=======================

The first decoder of clkgen waited for the previous phase through an
inverter, so the gap between neighbouring phases was 213 ps and each phase
only 250 ps wide at typical. Each phase is now a NAND4 of the previous
phase's NAND output, one of two matched clock phases, the divider state and
run, followed by an inverter. The previous phase's NAND ends it directly.

Phase widths then alternated between 0.43 and 0.65 ns, because the phase
ends were timed by latch outputs whose rising and falling delays differ by
about 100 ps. The phases are now timed from the matched clocks pclk and
pclk_b, and the latches are clocked after them, so the divider state only
selects which half period a phase falls in. A residual 10 ps of width skew
came from the input buffer and was removed by trimming its P/N sizes.

5. Gap between phases
=====================

The gap is a race between two gates, and its width moves with the NAND
pull-down. Scratch runs with NMOS widths of 4, 5 and 6 um gave 38, 20 and
10 ps at ff_cold, and are not reproducible. The decoder uses 4.5 um. The
table below gives the gap at the 0.4 V switch threshold and the phase
widths at half supply from the first cut's phases bench
(``signoff sim signoff/ankaline.toml phases --corner CORNER``, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gap (ps)
     - Phase widths (ns)
   * - tt
     - 85.5
     - 0.503 to 0.507
   * - ff_cold
     - 52.2
     - 0.538 to 0.550
   * - ss_hot
     - 137.2
     - 0.436 to 0.461
   * - ss_cold
     - 150.8
     - 0.433 to 0.445

6. Driver rise time
===================

With a 45 to 60 um final PMOS the driver's rise at the switch gates took 66
to 77 ps. The final stage is now 78 um of PMOS against 22 um of NMOS, which
gives 60 ps at typical. The drivers draw about 4.6 mW of their own at
typical, against the 2.6 mW first budgeted, for 8.9 mW with the switch
gates and clkgen in the phases bench.

7. Measurement edges in the clock benches
=========================================

Three faults in the first phase measurements were found and mended. An edge
at the very end of the run was counted but could not be found by a
measure, so edges are now counted up to 0.5 ns before the end and every
measure is bounded. Trigger and target measures that began mid-edge gave
negative times, so each edge is now found from its half-supply crossing.
Intermediate measures printed name = value lines that signoff collects as
figures, so they are now written to /dev/null. Later, with the decoder of
note 20 at 6.5 um, a rising edge at ss_hot crossed the threshold between
the last point before the 10 ns window and the first inside it: the count
took it and the measures, which start at 10 ns, did not, so the bench
failed. A step is now counted only when both its points lie in the window,
in the phases and startup benches.

8. Four-path interaction narrows the band
=========================================

The first run of the whole filter at typical, with the synthesis values
C1 = 114 pF and C2 = 57 pF at code 16, gave a bandwidth of 7.65 MHz against
the 14 MHz then intended, and 9.08 dB of loss (``signoff sim`` of the filter
bench, schematic). The interaction of the three sections through the
T-sections at the clock harmonics narrows the band, where switch resistance
had been expected to widen it. C1 and C2 were first cut to 0.6 of their
synthesis values, which gave about 12 MHz in a scratch transient of the
ladder with pulse-source phases (not reproducible), and were then set to
0.8 from filter runs (note 9).

A harmonic analysis of the ladder with ideal switches was then used to
rank further changes, and it ranked Z0 = 70.7 ohm about 1 dB better than
100 ohm. That analysis truncated the clock harmonics and left out the noise
the switches fold from the load, and its ranking was wrong. The periodic
time-domain model that replaced it agrees with the ideal-switch ladder
transient within 0.001 dB on four cases (``make test``). With 5 and 10 ohm
switches and 0.51 ns phases at 401 MHz, Z0 = 70.7 ohm (coil 28.1 nH, C2
rescaled to 90 pF) loses 7.56 dB against 7.37 dB at 100 ohm, so Z0 stays
at 100 ohm. The same old analysis gave 30 to 33 dB of rejection for a
14 MHz band, 1.1 dB of loss for 1 pF at nodes a and b, and 0.14 dB less
loss for each 10% of common C_T code. Those figures are not reproducible.
The filter bench gives 30.8 dB of rejection at typical (note 9), well below
the 41 to 44 dB first budgeted, because the lowered C1 and C2 make the
skirts shallower than a linear sixth order.

9. Loss, rejection and bandwidth at the corners
===============================================

In-band loss, rejection at 350 and 450 MHz and bandwidth pull against each
other in this ladder. Larger path capacitors narrow the band and raise the
rejection but add loss. A longer gap between phases lowers the loss but
also the rejection. The table below gives the four recorded attempts, each
from ``signoff sim signoff/ankaline.toml filter`` on the schematic at the
code written in the filter bench. Loss, bandwidth, rejection and worst
S11 from 396 to 404 MHz are given at each corner that was run.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - Loss (dB)
     - Bandwidth (MHz)
     - Rejection (dB)
     - S11 (dB)
   * - A. Synthesis C1 and C2, code 16, 0.54 ns phases
     - tt
     - 9.08
     - 7.65
     - 35.6
     - -7.7
   * - B. C1 and C2 at 0.6, code 12
     - tt
     - 8.85
     - 12.4
     - 27.7
     - -14.3
   * -
     - ss_hot
     - 8.31
     - 10.4
     - 27.9
     - -10.2
   * - C. C1 and C2 at 0.7, code 15
     - tt
     - 9.05
     - 10.7
     - 31.0
     - -10.3
   * -
     - ss_hot
     - 8.52
     - 9.25
     - 30.2
     - -7.8
   * -
     - ss_cold
     - 8.30
     - 9.19
     - 30.5
     - -7.6
   * -
     - ff_cold
     - 9.66
     - 12.9
     - 30.3
     - -15.2
   * - D. C1 and C2 at 0.8, code 15, 0.51 ns phases
     - tt
     - 8.39
     - 9.18
     - 30.8
     - -9.6
   * -
     - ss_hot
     - 7.98
     - 7.85
     - 29.9
     - -7.7
   * -
     - ss_cold
     - 7.70
     - 7.76
     - 29.8
     - -7.5
   * -
     - ff_cold
     - 8.92
     - 11.15
     - 31.1
     - -13.7

Attempt D is the design. It meets every filter row at typical. At the slow
corners the high MIM capacitance and the narrower phases take the bandwidth
below 8 MHz and the rejection below 30 dB. Both misses stand in
``signoff/pending``. The loss is lowest at the slow corners, where the
phases are narrowest (0.45 ns), and highest at ff_cold, where they are
widest (0.54 ns). The phase width was set by weakening the second PMOS of
the phase driver to 4.5 um, which delays each rising edge. Scratch
transients of the ladder with pulse-source phases ranked the candidates
before each run; at typical they agreed with the filter bench within
0.1 dB of loss and 0.2 dB of rejection.

Every figure above is taken at the code written in the bench. The trimmed
code will differ from corner to corner once the model picks it, and the
corner figures are to be taken again then.

10. Preamplifier gain
=====================

A resistor-loaded common-source stage with 3.2 pF of coupling stayed near a
gain of 14, held down by the transistor's output resistance and the loss of
the coupling divider. A PMOS mirror now carries about 70% of the 1 mA, which
lets the poly load rise to 4 kohm, and the coupling is 7.2 pF. The kept
bench (``make block-preamp``, preamp schematic alone, .ac at 400 MHz, tt)
gives a small-signal gain of 18.0 from the open-circuit voltage of a 25 ohm
source, and 18.4 from the input node. The gain of 14 of the first stage and
the 17.2 at ss, 1.62 V and -20 C come from scratch transients that were not
kept, and are not reproducible.

11. Comparator offset
=====================

With the PMOS input pair fully on from the start of each decision, the
StrongARM had no integration gain, and latch mismatch set an offset of
about 8 mV (one sigma over eight seeds, a scratch deck that was not kept,
not reproducible). A weak tail, 0.3 um latch devices and equal inverters
ahead of the SR latch bring it down. The kept bench (``make
block-strongarm``, strongarm schematic alone, 40 ns clock, 0.4 V common
mode, tt with the kit's mismatch on, seeds 1 to 8) gives an offset of
3.49 mV one sigma, with a mean of 0.69 mV, in steps of 0.5 mV. The input
pair is PMOS because the held detector level sits between 35 and 470 mV at
ss, 1.62 V and -20 C, where an NMOS pair would not decide. That range
comes from a scratch run and is not reproducible.

12. Calibration bench and logic
===============================

The d_cosim wrapper first raised its outputs with delays of its own, which
ngspice rejects once the analog step has passed them. Every output now moves
on an edge of the 25 MHz system clock. Resuming a stopped transient after an
``alter`` failed to converge, so the start codes of the two climbs reach
the wrapper through a file and the circuit is never altered. XSPICE cuts the
truncation tolerance to 1 by default, so the deck sets ``xtrtol=7``. The
time step is held at 50 ps, because at 100 ps trapezoidal integration moved
the notch about 0.2 code low.

With one cycle of settling before each hold, the up climb at ss, 1.62 V and
-20 C stopped one code early with a 2 mV margin. Each hold now waits two
cycles. In that one run, made before the last wire load was added to the
preamplifier, the smallest margin was 9.4 mV, about three times the typical
comparator offset. It is not a CI row, and finding R6 is thin at that
corner.

13. Calibrate bench cost
========================

The calibrate bench held its time step to 50 ps (note 12), a limit that
bound almost every step. One run at typical took 85,677 transient time
points for 4.19 µs of simulated time, and CI makes six such runs.

Trapezoidal integration with a step h makes every inductor and capacitor
respond at (2/h)tan(ωh/2) instead of ω. At 400 MHz the circuit therefore
sees a frequency 0.13% high at 50 ps and 0.82% high at 125 ps, and the notch
moves about half a code for each percent (scratch runs). The deck now sets the pilot to
atan(π·400 MHz·h)/(πh), which is 396.76 MHz at 125 ps, so that the circuit
answers as at 400 MHz, and the step limit is 125 ps. The sweep and the
climbs keep their timing. The bench prints the count that ngspice's
``rusage tranpoints`` reports as time_points.

The table below compares the first cut with the new bench and with a
scratch copy of the new deck run at 50 ps in plain ngspice (not kept). All
runs are of the schematic at typical.

.. list-table::
   :header-rows: 1

   * - Run
     - Step
     - Pilot (MHz)
     - Time points
     - Notch (codes)
     - Smallest margin (mV)
     - Lowest node a (mV)
   * - First cut with the count added, ``signoff sim signoff/ankaline.toml calibrate --corner tt`` at commit 0d1a26f
     - 50 ps
     - 400.00
     - 85,677
     - 11.241
     - 48.1
     - -243
   * - Scratch copy of the new deck
     - 50 ps
     - 399.47
     - 85,643
     - 11.272
     - 38.9
     - -245
   * - New bench, ``signoff sim signoff/ankaline.toml calibrate --corner tt --samples 0`` at commit 382b612
     - 125 ps
     - 396.76
     - 36,843
     - 11.306
     - 37.4
     - -293

The count fell to 43%. Every run made three correct decisions and both
climbs stopped on code 11. The first cut's smallest margin of 48 mV came
from its warp, which put the notch lower between codes 11 and 12. The two
pre-warped runs differ by at most 4.8 mV in any margin, which is about the
spread of one code held several times within one run (code 12 at 321.0,
322.3 and 323.4 mV in the 50 ps copy). Scratch sweeps stopped at 855 ns put
the notch at 11.289, 11.272, 11.317, 11.306 and 11.294 codes at 25, 50, 100,
125 and 150 ps, a scatter of the pilot's phase at each code step with no
trend in the step.

Because the pilot is no longer locked to the 25 MHz clock, the code steps
meet it at other phases. The 50 ps copy driven at 396.76 MHz gave -293.3 mV
at node a, so the lower figure of the new bench comes from that phase and
not from the step. The lowest node a voltage is a sampled worst case that
moves by about 50 mV with the pilot's phase.

The new bench took 3 min 10 s of wall time and 2 min 28 s of processor time
at typical, with the eight-core machine loaded to about 8. The first cut's
deck, rerun in a scratch copy beside one other run at the same load, took
4 min 44 s and 3 min 55 s, so the time per point rose at the longer step.
No run was made on an idle machine. With two mismatch samples
(``signoff sim -j 2 signoff/ankaline.toml calibrate --corner tt --samples 2``,
since ``--samples 1`` is refused) the new bench gave three correct
decisions, final_code_error 0, smallest margins of 37.4 and 38.2 mV and
36,846 and 36,836 time points. The first-cut run of the table, which also
ran the five samples, gave 50.6 and 46.9 mV in the same two samples.

14. Filter bench tone plan and cost
===================================

The first cut's comb sat at 400 ± (k + 0.5) MHz, so each tone lay on the
four-path image (800 MHz - f) of another, and 350 and 450 MHz were each
other's images. The comb now sits on a 1 MHz grid with even offsets below
400 MHz and odd offsets above (384 to 398 and 401 to 415 MHz), and the upper
stop-band tone is 449 MHz, one megahertz nearer the band than the
specification's 450 MHz, so the rejection read there is slightly low. No
tone lies on another's image or on a multiple of 400 MHz, and filter.py
prints the worst comb image at the output as image_dbc. The window is 1 µs.
filter.py integrates each tone exactly through the simulator's own points,
taken as straight lines, so no resampling grid aliases the switching
products onto the bins. Because the comb has 2 MHz steps on either side of
the centre, the -3 dB points are taken on a parabola in dB through three
tones, which reads the known sixth-order Butterworth of the tests within
0.2 MHz of its true bandwidth.

The run was first 1.5 µs long: 0.5 µs of settling, then the 1 µs window,
with a second window 0.25 µs earlier for the drift of each figure. At
typical the count of transient time points fell from about 161,000 (the
first cut's deck, 32,158 points in its first 0.5 µs, scaled to its 2.5 µs)
to 92,790, which is 58% rather than half. The two-port delay chain (note
16) adds edges that the step must follow. Since every figure moved by
less than 0.05 dB and 0.03 MHz between the two windows, the run is now
1.25 µs: 0.25 µs of settling, the window from 0.25 µs, and the drift
window from 0.125 µs. That gave 70,581 points at typical on the extracted
core (note 19), 44% of the first cut's, with every drift within 0.05 dB
and 0.03 MHz. A 20 ps step limit instead of 40 ps gave
100,030 points and moved the loss by 0.04 dB, the bandwidth by 0.03 MHz
and the rejection by 0.1 dB (scratch runs of the filter bench at code 15,
schematic). Loosening reltol from 1e-3 to 2e-3 cut the count by a quarter
but moved the loss by 0.13 dB and the rejection drift to 0.65 dB, so it was
not kept.

15. Corner crossings
====================

Each block's shortest bench was run once at three crossings of the
specification's ranges: ff_hot_low (ff, 1.62 V, 85 C), ss_low_passives (ss,
1.62 V, 85 C, resistors and capacitors low) and ff_high_passives (ff,
1.98 V, -20 C, resistors and capacitors high). Slow and cold is the CI
corner ss_cold and is not repeated. The runs are ``make
crossings``, which calls ``signoff sim crossings/crossings.toml BENCH
--corner CORNER`` for every bench and crossing, on the schematics with
estimated wire loads. The phases, startup and calibrate benches are the CI
decks. The T-section, preamplifier and StrongARM benches run from copies of
the block decks in the crossings folder, without their own models,
temperature, supply and mismatch switch, because signoff supplies these at
each corner and refuses a deck that sets its own temperature. The T-section
copy drives its code bits from the supply rather than from a fixed 1.8 V.
In a scratch configuration with a tt corner (not kept), the preamplifier
and StrongARM copies gave the block figures exactly, and the T-section copy
gave 0.6786 dB against 0.6792 dB, with the wire loads that signoff adds to
cap_bank as the only difference found in the netlists.

The table below gives the main figures of each run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ff_hot_low
     - ss_low_passives
     - ff_high_passives
   * - phases
     - Overlap (ps)
     - 0
     - 0
     - 0
   * -
     - Gap (ps)
     - 84.4
     - 135.4
     - 52.4
   * -
     - Phase widths (ns)
     - 0.504 to 0.509
     - 0.440 to 0.465
     - 0.539 to 0.551
   * -
     - Two-port delay, rising (ps)
     - 282
     - 401
     - 212
   * -
     - Power (mW)
     - 7.73
     - 7.47
     - 11.42
   * - startup
     - Supply at 90% to four running phases (ns)
     - 7.86
     - 8.12
     - 7.02
   * - calibrate
     - Correct decisions
     - 3
     - 3
     - 2
   * -
     - Smallest margin (mV)
     - 21.8
     - 25.7
     - 14.1
   * -
     - Notch position (codes) and best code
     - 11.88, 12
     - 14.11, 14
     - 9.51, 10
   * -
     - Final code error
     - 0
     - 0
     - 1
   * -
     - Lowest node a (mV)
     - -286
     - -261
     - -285
   * - tsection_ac
     - Best code
     - 13
     - 15
     - 11
   * -
     - Loss at the best code (dB)
     - 0.733
     - 0.787
     - 0.558
   * - preamp_gain
     - Gain from the source (from the input node)
     - 15.8 (16.1)
     - 15.1 (15.4)
     - 20.7 (21.1)
   * - strongarm_offset
     - Offset and hysteresis (mV)
     - 0, 0.25
     - 0, 0.25
     - 0, 0.25

Every run completed. The calibrate bench misses what its rows require at
the CI corners at ff_high_passives. It makes 2 correct decisions against 3,
and both climbs stop on code 9 while the sweep's best code is 10, so the
final code error is 1 against 0. The sweep's amplitudes at codes 9 and 10
are 14.29 and 14.16 mV (read from that run's sweep with
``ankaline_meas.calibrate.sweep_levels``), and the notch lies at 9.51 codes,
almost midway between them. The miss stands in ``signoff/pending``. Every
other run meets the same rows as at the CI corners: no phase overlap,
start-up within 20 ns, three correct decisions and no final code error.

The StrongARM runs carry no mismatch, because signoff switches the kit's
mismatch off outside its sample runs. The bench's ramp moves 0.5 mV a
clock, so the systematic offset reads 0 at every crossing. The result shows
only that the comparator decides once on each ramp at each crossing. The
T-section loss with ideal capacitors stays at 0.108 dB, because the coil
model has no corner. The whole target took 6 min 49 s of wall time with
the eight-core machine loaded to about 6, most of it the three calibrate
runs in their own lane.

16. Two-port delay and phase width
==================================

With every section switching on the same instants the four-path sections
trade harmonic currents through the CLC T-sections, and the first cut lost
8.39 dB with 30.8 dB of rejection at typical. The two-port section now
switches later than the shunt sections: each of its phases passes a
six-inverter chain (phase_delay, one per phase, in the top cell). The chain
first gave 282 ps at typical, 403 to 416 ps at the slow corners and 214 ps
at ff_cold (phases bench). The switched-ladder model of npath.py, with the
slow corners' phase width and switch resistance, showed the bandwidth and
rejection falling off steeply beyond about 0.4 ns of delay (10.0 MHz and
33.1 dB at 0.40 ns, 8.75 MHz and 31.4 dB at 0.45 ns, against 10.25 MHz and
33.7 dB at 0.30 ns), while the fast corner hardly moved between 0.15 and
0.30 ns. The chain's inverters were therefore widened, which gives 253 ps
at typical, 355 to 362 ps at the slow corners and 190 ps at ff_cold.

The phase width was the other lever. It is set by the decoder's race and
the drivers' weak pull-up (note 5), so it scales with the corner: 0.44 ns
at the slow corners, 0.505 ns at typical and 0.54 ns at ff_cold. The slow
corners would gain rejection and bandwidth from wider phases, and ff_cold
would lose less with narrower ones. Three attempts were made, each with
scratch netlists in ``signoff sim`` of the phases and filter benches on the
schematic:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Widths tt / ss_cold / ff_cold (ns)
     - Filter result
   * - A. Two-port delay only, first-cut driver
     - 0.505 / 0.44 / 0.54
     - tt code 15: 8.58 dB, 10.8 MHz, 37.1 dB. ss_cold code 13: 7.28 dB,
       8.14 MHz, 32.8 dB. ff_cold code 19: 9.47 dB, 13.1 MHz, 35.4 dB
   * - B. Driver pull-up narrowed from 4.5 to 3.2 um
     - 0.47 / 0.39 / 0.51
     - tt code 16: 8.71 dB, 10.8 MHz, 37.1 dB. ss_cold code 13: 7.18 dB,
       8.14 MHz, 32.7 dB. ff_cold code 19: 9.32 dB, 13.0 MHz, 36.2 dB
   * - C. An RC delay (res_high_po and a MIM unit) ahead of the decoder's
       previous-phase input
     - 0.37 / 0.25 / 0.44 with the smallest RC
     - Not run: the gap grew with the corner as a gate race does, since the
       kit's res and cap corners move with the transistor corners (high
       poly is 325 ohm/sq, 277 to 370 between the low and high corners)

The narrower driver gained about 0.1 dB and was not kept. No delay on this
die is free of the corner: the only reference that is, the 800 MHz clock,
fixes the window at 625 ps, and a width set within it needs a delay. The
width therefore stayed the first cut's here, with the code (note 18)
carrying the balance between the corners, until note 20 shortened the
decoder's gap at every corner.

17. Stop-band tones and settling
================================

The first cut's 350 MHz tone moved 0.46 dB between the first and second
microsecond of its window. With the new tone plan at -30 dBm a tone, the
drift of the rejection between the two windows of the filter bench was
-0.97 to +0.48 dB at ff_cold and -0.65 dB at typical with reltol loosened,
but below 0.01 dB for the in-band loss, and it changed sign from run to
run. The stop-band tones leave the filter 45 to 50 dB down, near 0.1 mV,
where the transient's own error (reltol 1e-3 of a multitone several
hundred millivolts high) is of the same order. The 350 and 449 MHz tones
now are -20 dBm, 10 dB above the comb, and the rejection drift fell to
0.09 dB or less in the runs of notes 19 and 20. The in-band figures moved
by 0.02 dB and 0.1 MHz or less between the windows in those runs, so the
21 kohm bias of nodes a and b was left as it is.

18. Code at each corner and the trim offset
===========================================

The filter bench takes its code as the chip does: the notch with every
switch open, plus the product's trim offset (TRIM_OFFSET in
rtl/ankaline_cal.sv, trim_offset in benches/filter.sp, and a test that
holds them equal). The bench finds the notch by a small-signal .ac sweep of
all 32 codes at 400 MHz before its transient, which takes a few seconds.
The chip's own sweep is a transient with a -15 dBm pilot. On the same
schematic the calibrate bench put the notch at 11.31 codes and the .ac
sweep at 11.50, so the two agree on the code only while the notch is more
than about 0.2 code from the middle between two codes.

The table below gives the filter at forced codes on the schematic (scratch
copies of the filter bench at commit 11f5636 less the stop-band change,
before the two-port core was extracted; the notch was at 11.50 at typical,
8.98 at ss_cold, 8.88 at ss_hot and 14.97 at ff_cold).

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Loss (dB)
     - Bandwidth (MHz)
     - Rejection (dB)
     - S11 (dB)
   * - tt, 9
     - 7.10
     - 11.56
     - 29.5
     - -12.4
   * - tt, 11
     - 7.47
     - 10.97
     - 33.7
     - -13.6
   * - tt, 13
     - 7.98
     - 10.74
     - 35.8
     - -12.1
   * - tt, 17
     - 8.93
     - 10.97
     - 36.1
     - -9.9
   * - tt, 19
     - 9.36
     - 11.25
     - 35.7
     - -9.3
   * - ss_cold, 9
     - 6.51
     - 8.21
     - 31.5
     - -15.8
   * - ss_cold, 11
     - 6.80
     - 8.07
     - 32.6
     - -11.2
   * - ss_hot, 8
     - 6.99
     - 8.48
     - 30.5
     - -16.3
   * - ss_hot, 9
     - 7.09
     - 8.29
     - 31.8
     - -14.9
   * - ff_cold, 15
     - 8.36
     - 12.93
     - 35.1
     - -13.4
   * - ff_cold, 17
     - 8.89
     - 12.82
     - 37.7
     - -12.6

The loss keeps falling towards low codes, about 0.23 dB a code at
typical, while the rejection peaks near code 15 and falls below 30 dB at
code 9. Moving the bank's fixed part would only renumber this curve, so no
interior lowest-loss code exists to take. The offset is one constant for
every corner, so it is chosen from the typical runs with the slow corners'
slope in view. With the extracted core and the decoder of note 20 the notch
lies at 11.07 codes at typical, where code 11 gives 8.01 dB and 34.3 dB,
and at 8.41 and 8.58 codes at ss_hot and ss_cold. An offset of -1 would
take about 0.23 dB off the loss at typical and at ff_cold, the corner with
the least loss margin, but move ss_hot from code 8 to code 7, which by the
table's slope of about 1.3 dB a code puts its rejection (30.9 dB at code 8)
below 30 dB. An offset of +1 would cost 0.23 dB of loss everywhere and take
ff_cold (8.68 dB) within 0.1 dB of its row. TRIM_OFFSET is therefore 0.

19. Drawn two-port core
=======================

The layout described here was redrawn (note 30), and the rejection it cost
was traced to its drivers' delay (note 31).

``layout/twoport.tcl`` draws twoport with its four phase drivers in Magic:
25 equal 30 x 30 um cap_mim_m3_1 units for each path's C2, the four
arrays in a common-centroid pattern inside a ring of dummy units, each
path's two 75 um switches beside its array, the drivers at the centre with
gate routes of equal length, and nodes a and b as short, wide metal. The
cell is 202,666 um² (``signoff run signoff/twoport.toml``, which also
runs DRC in KLayout and Magic, LVS and the extraction, and passes). The
extraction is of capacitance only. Summed from the extracted netlist of
the filter run at typical:

.. list-table::
   :header-rows: 1

   * - Node
     - Extracted capacitance
   * - a, b
     - 95 fF each: 18.7 fF to vss, 17.1 to 17.7 fF to each of the four
       path nodes, 1.7 fF to each switch gate
   * - Each path node
     - 2.02 to 2.04 pF: 1.21 to 1.25 pF to vss, 0.17 to 0.30 pF to each
       other path

The twoport bench (the core alone between 200 ohm terminations with ideal
25% phases) loses 3.13, 3.38, 3.57 and 2.83 dB at tt, ss_cold, ss_hot and
ff_cold on the extracted core, against 3.16, 3.35, 3.45 and 2.85 dB on
the schematic (``signoff sim signoff/twoport.toml twoport`` with and
without ``--schematic``). On its own the drawn core therefore costs at
most 0.12 dB. The capacitance at nodes a and b is a tenth of the 1 pF that
note 8 priced at about 1.1 dB.

In the whole filter the drawn core cost more at the slow corners. With the
first 282 ps delay chain, code 11 at typical went from 7.47 dB, 10.97 MHz
and 33.7 dB on the schematic to 7.59 dB, 10.73 MHz and 33.9 dB on the
extracted core, and code 8 at ss_hot from 6.99 dB, 8.48 MHz and 30.5 dB to
7.16 dB, 7.95 MHz and 28.4 dB (filter runs at commit 11f5636; the
schematic runs had the -30 dBm stop-band tones of note 17, so their
rejection is good to about 0.5 dB). The path-to-path coupling, up to
0.7% of C2, mixes neighbouring paths and softens the selectivity, and the
1.2 pF to vss on each path adds 2.7% to C2. With the 253 ps chain the
extracted filter gave the table below (``signoff sim -j 4
signoff/ankaline.toml filter --corner tt,ss_cold,ss_hot,ff_cold`` on
commit 64e17ab with the 1.25 µs run of note 14).

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Loss (dB)
     - Bandwidth (MHz)
     - Rejection (dB)
     - S11 (dB)
     - Power (mW)
   * - tt, 11
     - 7.58
     - 10.71
     - 33.6
     - -13.2
     - 9.72
   * - ss_cold, 9
     - 6.61
     - 7.93
     - 30.4
     - -14.6
     - 7.53
   * - ss_hot, 8
     - 7.00
     - 8.05
     - 29.6
     - -17.6
     - 7.80
   * - ff_cold, 14
     - 8.39
     - 13.02
     - 34.8
     - -13.4
     - 11.97

The bandwidth at ss_cold and the rejection at ss_hot missed their rows;
note 20 takes them up.

20. Phase width at the slow corners
===================================

The phases end with a gap that one NAND of the decoder races (note 5), so
the gap grows with the gate delay and the slow corners get the narrowest
phases. Narrow phases cost rejection and bandwidth (note 16 and "Ladder
timing study: the ideal-element limit of the four-path ladder",
Results), which is where the extracted filter missed at ss_cold and
ss_hot (note 19). A stronger pull-down in the decoder's four-transistor
stack shortens the gap at every corner, by the most where it is longest.
This is the fourth attempt at the slow corners after A to C of note 16.
The phases bench (``signoff sim signoff/ankaline.toml phases``, schematic)
gave these gaps at the 0.4 V switch threshold and widths at half supply:

.. list-table::
   :header-rows: 1

   * - Stack NMOS
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - 4.5 um (before)
     - 85 ps, 0.505 to 0.510 ns
     - 149 ps, 0.436 to 0.448 ns
     - 136 ps, 0.440 to 0.465 ns
     - 52 ps, 0.539 to 0.551 ns
   * - 6 um (kept)
     - 62 ps, 0.527 to 0.532 ns
     - 118 ps, 0.468 to 0.478 ns
     - 103 ps, 0.473 to 0.497 ns
     - 36 ps, 0.555 to 0.566 ns
   * - 6.5 um
     - 57 ps, 0.532 to 0.538 ns
     - 110 ps, 0.476 to 0.485 ns
     - 94 ps, 0.481 to 0.506 ns
     - 33 ps, 0.558 to 0.569 ns
   * - 8 um
     - not run
     - 91 ps, 0.493 to 0.502 ns
     - not run
     - 25 ps, 0.566 to 0.578 ns

The two-port phases follow: 0.525 ns wide at typical with 6 um against
0.503 ns before, with the delay unchanged at 253 ps. The filter on the
extracted core at the notch code (``signoff sim -j 4 signoff/ankaline.toml
filter --corner tt,ss_cold,ss_hot,ff_cold``; the 6.5 and 8 um runs in
scratch copies of the project that differ from the kept design only in
that width) gave loss, bandwidth and rejection:

.. list-table::
   :header-rows: 1

   * - Stack NMOS
     - tt, code 11
     - ss_cold, code 9
     - ss_hot, code 8
     - ff_cold, code 14
   * - 4.5 um (note 19)
     - 7.58 dB, 10.71 MHz, 33.6 dB
     - 6.61 dB, 7.93 MHz, 30.4 dB
     - 7.00 dB, 8.05 MHz, 29.6 dB
     - 8.39 dB, 13.02 MHz, 34.8 dB
   * - 6 um (kept)
     - 8.01 dB, 10.90 MHz, 34.3 dB
     - 7.03 dB, 8.19 MHz, 31.3 dB
     - 7.46 dB, 8.36 MHz, 30.9 dB
     - 8.68 dB, 13.08 MHz, 34.8 dB
   * - 6.5 um
     - 8.18 dB, 10.93 MHz, 34.7 dB
     - 7.21 dB, 8.21 MHz, 31.7 dB
     - 7.61 dB, 8.45 MHz, 30.8 dB
     - stopped before it ended
   * - 8 um
     - 8.39 dB, 10.97 MHz, 34.9 dB
     - 7.57 dB, 8.50 MHz, 32.8 dB
     - 7.92 dB, 8.70 MHz, 31.6 dB
     - 8.93 dB, 13.29 MHz, 34.5 dB

With 6 um every filter row is met at every corner, with the least margin
0.19 MHz of bandwidth at ss_cold, 0.9 dB of rejection at ss_hot and
0.32 dB of loss at ff_cold. 8 um leaves 0.07 dB of loss at ff_cold, and
6.5 um bought no bandwidth at ss_cold and no rejection at ss_hot for
0.17 dB more loss at typical, so 6 um is kept. The phases bench still
finds no overlap at any corner; the gap at ff_cold is 36 ps. S11 stays
between -13.0 and -15.7 dB and the power rises by 0.05 to 0.11 mW.

The filter also prints the worst comb image at 800 MHz - f. At ss_hot the
phases alternate between 0.497 ns for phases 0 and 2, whose NANDs take
pclk_b, and 0.473 ns for phases 1 and 3, which take pclk (the cause was not
traced further), and the image rises to -21.8 dBc against -25.3 dBc before; it is -31.9,
-25.8 and -32.9 dBc at tt, ss_cold and ff_cold. The specification has no
row on it.

21. Mismatch at typical
=======================

``make filter-mismatch`` (``signoff sim -j 3 signoff/ankaline.toml filter
--corner tt --samples 3``, extracted core, the design of note 20) ran the
filter at typical with three fixed-seed mismatch samples. No sample failed
a row. Beside the nominal run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Three samples
   * - Notch (codes), code
     - 11.074, 11
     - 11.071 to 11.075, 11
   * - Loss (dB)
     - 8.01
     - 7.95 to 8.04
   * - Bandwidth (MHz)
     - 10.90
     - 10.76 to 10.85
   * - Rejection (dB)
     - 34.3
     - 34.2 to 34.4
   * - S11 (dB)
     - -13.0
     - -13.2 to -12.9
   * - Worst comb image (dBc)
     - -31.9
     - -31.8 to -30.2

The loss spread is 0.09 dB and the worst image rises by 1.6 dB. The path
and bank capacitors of the schematics are single instances with m (50
units for each C1 path, 25 for each schematic C2 path, 1 to 16 for the
bank bits). The kit's cap_mim_m3_1 model draws its mismatch once an
instance, but divides it by the square root of the instance's area times
its multiplier, so one draw gives the whole array the spread of that many
independent units, which is what a path's total capacitance has. Repeating
the instances would therefore not change these figures, and they were not
repeated. The drawn two-port core has each unit as its own instance. What
one draw cannot show is a spread inside an array; for paths that are each
a parallel array that matters only through the total. The images come
mainly from the timing: the nominal run's -31.9 dBc is already near the
samples', and at ss_hot the phases' alternating widths (note 20) give
-21.8 dBc with no mismatch at all.

On the schematics, the kept design gave 8.33 dB, 10.97 MHz and 35.5 dB at
tt (code 12, notch 11.50), 6.99 dB, 8.95 MHz and 34.5 dB at ss_cold (code
9, notch 8.98), 7.53 dB, 8.89 MHz and 33.5 dB at ss_hot (code 9) and
8.89 dB, 13.21 MHz and 35.6 dB at ff_cold (code 15), with S11 from -12.6
to -13.5 dB (``signoff sim -j 4 --schematic signoff/ankaline.toml filter
--corner tt,ss_cold,ss_hot,ff_cold``). The extracted core puts the notch
about 0.4 code lower, so most corners run one code apart in the two
views. At ss_cold, where both take code 9, the drawn core costs 0.76 MHz
of bandwidth and 3.2 dB of rejection. Three scratch copies of that run's
extracted netlist, each with one group of capacitances taken out, gave:

.. list-table::
   :header-rows: 1

   * - ss_cold, code 9, extracted
     - Loss (dB)
     - Bandwidth (MHz)
     - Rejection (dB)
   * - As extracted
     - 7.03
     - 8.19
     - 31.3
   * - Without the six path-to-path capacitances
     - 7.07
     - 8.27
     - 31.1
   * - Without the four path-to-vss capacitances
     - 7.05
     - 8.25
     - 31.2
   * - Without every capacitance at nodes a and b (notch 8.96)
     - 6.99
     - 8.20
     - 31.8

None of the three groups accounts for the cost, so it lies in what the
scratch runs left in place: the drawn switches and drivers (the extracted
devices' junction areas and the drivers' own wiring, which slows the gate
edges) were not separated further. That is where a later layout pass
should look first; the margins at ss_cold (0.19 MHz) and ss_hot (0.9 dB)
hang on it.

22. Real-number model
=====================

``model/ankaline_model.sv`` holds the ladder at the harmonics of the clock.
Each path's capacitor is reached from its ports through the switch
conductance of the path, taken as constant over short segments of one clock
period, and is solved exactly between the segment edges for node voltages
at (1 + 4k) f0 plus the signal offset, k from -6 to 6. The current each
port draws at each of those harmonics, per volt at each, is the path's
conversion matrix. The four paths of a section add up to four times one
path's matrix, since every pair of harmonics in the set differs by a
multiple of four. The linear network (terminations, banks, coils, node
loads) is diagonal in harmonics, and one complex solve of the node
equations gives the node voltages. With the switches open only the
fundamental is kept, which is the notch that the pilot sees.

The parameters come from five block decks in ``benches/model``, run at the
bench's corner on the cells that signoff hands the bench (the two-port core
extracted, the rest schematic):

.. list-table::
   :header-rows: 1

   * - Deck
     - What it gives the model
   * - ac.sp
     - The bank's Y-parameters at 400 MHz for each code (series Rs and Cs,
       shunt loads on either side), the coil, each section's node admittance
       with every path open, the path capacitance from the admittance with
       path 0 closed, and the preamplifier's input admittance enabled and
       disabled
   * - switch_dc.sp
     - Each switch's DC current against node voltage, and its conductance
       against gate voltage with 30 mV across it, from a 1 µs gate ramp
   * - switching.sp
     - Each section's path 0 gate voltage over one period, from clkgen, the
       two-port delays and the drivers as built, which the gate curve turns
       into conductance against time
   * - front_end.sp
     - Preamplifier, detector and comparator together: the held level at
       each of the 32 codes' pilot amplitudes (the detector transfer), and
       the notch code against its closer neighbour fired direct and swapped,
       in both orders
   * - offset.sp
     - The comparator's offset from a slow ramp about the detector's level
       at the notch

``python/ankaline_meas/model.py`` runs the decks, writes the parameter file
and runs the model in Icarus with ``rtl/ankaline_cal.sv`` climbing on it
(``benches/model_climb.sv``). The model bench takes about 2.5 minutes of
one core at each corner. The filter bench runs the same block decks and
the climb from code 16 before its transient, about 2 minutes, and fails
when any of them fails (finding R10, ``tests/test_model.py``).

Tests (``tests/test_model.py``) hold the model to known answers: ideal four
paths between 50 ohm ends lose 1.821 dB against sinc\ :sup:`2`\ (π/4),
1.824 dB; 64 paths lose 0.007 dB; a 2 and a 5 ohm switch agree within
0.02 dB with the tank equivalent at f0 (the switch in series with the
harmonic shunt (R0/2 + Ron)/(1/sinc\ :sup:`2` - 1)); and the ideal-switch
ladder of ``benches/blocks/ladder_ideal.sp`` at 401 MHz gives 7.18 dB in the
model against 7.37 dB in the transient with every section on the same
instants, and 5.70 against 5.65 dB with the two-port 312 ps later.

The harmonic set is cut at 25 f0. With switches of 5 ohm and more, as
built (5.9 ohm shunt and 10 ohm two-port switches at typical), six
harmonics on each side came within 0.07 dB of the exact periodic solution
of ``npath.py`` in scratch runs. With 0.5 ohm switches and phases without
a gap the cut does not converge (23.9 dB at sixteen harmonics against
9.31 dB exact), because the charge shared at each hand-over drives the
harmonics that the cut holds at 0 V. The single-section tests carry the
terminations inside the paths instead, which is exact there.

In CI the model's loss at the calibrated code came within 0.17 dB of the
transistor filter's at every corner (7.84 against 8.01 dB at typical,
6.87 against 7.03, 7.40 against 7.46 and 8.83 against 8.68 dB at ss_cold,
ss_hot and ff_cold). At typical and code 5 the model gave 6.69 dB,
32.2 dB of rejection and -8.2 dB of S11, where a forced-code run of the
filter gave 6.90 dB, 15.4 MHz, 32.0 dB and -9.3 dB (note 23).

Two earlier versions took the conductance from the current of a path
held at a small voltage in the transient: first paths 0 and 2 at +30 and
-30 mV in one run, read half a period apart, then path 0 at +30 and
-30 mV in two runs. Neither cancelled the gate-edge currents exactly (the
drawn paths differ, and the two runs took different time steps), and the
residue, up to 0.7 mS where the switch is open, acted as an overlap
between paths. At ff_cold it moved the model's loss at code 14 between
8.93 and 9.55 dB with the open threshold, and between runs (scratch runs
of the model on the same block-run files). The gate curve has no such
residue: from the same decks at typical and ff_cold the model gave
7.86 dB at code 11 and 8.85 dB at code 14, against 8.01 and 8.68 dB for
the transistor filter in CI of commit 5876963. The gate curve first came
from a DC sweep, which needed gmin stepping at every point at ff_cold
(three minutes of the model bench's run in CI); a 1 µs ramp of the gate
gives the same loss to 0.001 dB in eight seconds.

The model leaves out the capacitance between paths and from paths to the
substrate in the drawn core, a spread between the four paths (one path's
waveform stands for all four), the change of switch resistance with the
signal, and the charge that the gate edges inject. The out-of-band IIP3
takes the whole blocker at each switched node across its closed switch,
which bounds the swing from above, fits the cubic term of the block run's
switch current over +-0.2 V, and adds the products of the four switched
nodes in magnitude.

23. Trimmed code and the lowest-loss code
=========================================

Superseded by notes 26, 27 and 31, which define the best code over every
filter row and re-synthesise the T-sections so that one trim offset holds.

The model bench takes the best code as the lowest-loss code among those at
which the model's filter meets the rejection and input-match rows (at
least 30 dB at 350 and 450 MHz, at most -7 dB from 396 to 404 MHz). The
loss alone keeps falling below the notch (note 18), then turns up
steeply a few codes further down. At each corner (``make model-cases``,
the model bench at the four corners side by side; loss and rejection in
dB):

.. list-table::
   :header-rows: 1

   * - Corner
     - Notch code: loss, rejection
     - Best code: loss, rejection, S11
     - Gap (dB)
   * - tt
     - 11: 7.84, 34.4
     - 5: 6.69, 32.2, -8.2
     - 1.15
   * - ss_hot
     - 8: 7.40, 31.1
     - 8
     - 0.00
   * - ss_cold
     - 9: 6.87, 31.7
     - 8: 6.77, 30.9, -13.7
     - 0.10
   * - ff_cold
     - 14: 8.83, 34.3
     - 6: 6.38, 38.1, -11.1
     - 2.44

Between the notch and the lowest-loss code the rejection dips below 30 dB
at typical (codes 6 to 9), at the slow corners (codes 5 to 7) and at
ff_cold (codes 8 to 11), and rises again below them. The filter on
transistors at typical and code 5 (a forced-code run of the filter bench,
``signoff sim signoff/ankaline.toml filter --corner tt --at code=5``, with
the deck of commit 1e02f15) met every filter row: 6.90 dB, 15.4 MHz
centred at 403.1 MHz, 32.0 dB and -9.3 dB of S11, 1.1 dB less loss than at
the notch code. The model's reading there is therefore not an artefact of
the model. The distance from the notch to the best code is 6, 0, 1 and 8
codes at the four corners, so no single trim offset puts every corner
within 0.5 dB. The attempts, from the same model runs:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst gap (dB)
     - Outcome
   * - TRIM_OFFSET 0 (the design)
     - 2.44 at ff_cold
     - Every filter row met on transistors
   * - TRIM_OFFSET -1 and -2
     - 2.18 and 1.92 at ff_cold
     - The model's rejection at ss_hot falls to 29.8 and 28.7 dB
   * - TRIM_OFFSET -6, the typical best
     - 1.20 at ss_hot
     - The model's S11 is -6.0 dB at ss_hot and -6.7 dB at ss_cold, and
       its rejection 25.8 dB at ff_cold
   * - A climb on the pilot at rf_in with the switches running
     - not reached
     - The model's level at rf_in against code has its extremes at codes 3,
       6 and 10 at typical and 5 at ff_cold, not at the lowest-loss code,
       so a hill-climb on it cannot find that code (scratch runs of the
       model's network, with the switch waveform of note 22's first
       version)

The trim_loss row therefore stays open in ``signoff/pending`` with these
attempts. A calibration that finds the lowest-loss code itself needs an
observable that peaks there, such as the pilot's level at rf_out with the
switches running, which the front end does not reach today. TRIM_OFFSET
stays 0, which keeps every filter row met at every corner.

24. Front end at every corner
=============================

The model bench fires the transistor front end on the notch code and its
closer neighbour in both orders at every corner (own row front_end: four
correct firings). Each order first holds the first code's level for four
settling times: in a climb the detector comes from a neighbouring code,
while straight after the transfer sweep it comes from the largest level
and a falling level settles slowest. Without that hold the first order at
ss_cold and ss_hot held det_a 30 mV high and fired wrongly (a scratch run).
With it every corner fires correctly; the held difference is smallest at
ss_cold, 4.4 mV, where the notch lies near the middle between codes 8 and
9 (pilot amplitudes 16.9 and 16.4 mV), and the nominal comparator offset
is 0 mV within the ramp's 0.4 mV step.

25. Calibration followed by the filter
======================================

``make recovery`` runs one transient at typical on the schematics (the
two-port core as its schematic, plain ngspice with the kit's tt section,
27 C, 1.8 V): the logic in d_cosim climbs from code 14 with the -15 dBm
pilot and the clock held low, and when it raises run the source hands over
to the filter bench's multitone and the 800 MHz clock starts. The climb
read 14, 15, 14, 13, 12, 11, 10, 11 and ended on code 11, the notch, with
run rising at 1.970 µs. Over the 1 µs window from 0.25 µs after that the
filter gave 8.08 dB of loss, 11.13 MHz of bandwidth centred at
401.27 MHz, 34.1 dB of rejection, -13.0 dB of S11 and 9.17 mW, every drift
figure within 0.02 dB or 0.01 MHz, in 13.5 minutes of one core. The
wrdata file needs twelve digits here, because ngspice takes steps under
10 fs once the clock starts and eight digits printed two of them as one
instant.

26. Best code over every filter row
===================================

The model bench took the best code as the lowest-loss code at which the
model met the rejection and input-match rows only (note 23). At ff_cold
that named code 6, which is 19.3 MHz wide and centred at 403.0 MHz, so the
trim gap of 2.44 dB was measured against a code the product may not use
(design-review finding R26). The best code is now the lowest-loss code at
which the model holds every filter row: rejection at least 30 dB at 350
and at 450 MHz, S11 at most -7 dB from 396 to 404 MHz, a -3 dB bandwidth of
8 to 18 MHz and a centre of 396 to 404 MHz.

For this the model's Icarus run solves the ladder at every code on a 2 MHz
grid from 384 to 416 MHz (the filter bench's tone spacing) and at 350 and
450 MHz, and writes
``code_table.txt`` into the bench's run folder: loss, both rejections,
worst S11, bandwidth, centre, the pilot amplitude with the switches open,
the held detector level, and the code that a climb from that start code
ends on. ``python/ankaline_meas/model.py`` reads the table, picks the best
code, and prints the trim gap (the worst over the climbs from every start
code), the window about the calibrated code (own row trim_window) and the
notch position between codes (own row notch_position). A band edge beyond
the grid leaves a bandwidth over 36 MHz, which fails the row.

The switched ladder was solved by Gaussian elimination of the whole
78-unknown system. It is now folded at the two coil nodes, which carry no
section, and solved along the chain rf_in, a, b, rf_out with one 13 by 13
inverse for each node. The figures agree with the old solve to the last
printed digit, and a solve takes about 0.09 s in Icarus against 0.12 s.
A 1 MHz grid (33 section computations and 1056 solves) took 104 s at tt
and brought CI to 1822 s, because the model bench also runs in the
bank-bit fault at every corner. The 2 MHz grid (19 section computations
and 608 solves) takes 64 s and gives the same best, calibrated and window
codes at the four corners, with bandwidth margins within 0.03 MHz of the
1 MHz grid's (``signoff sim signoff/ankaline.toml model``, both grids on
the design of commit 8ddea7f).

The tables of the parameter files in ``tests/cases`` (the blocks of
commit d43de4a) give the same best codes as before at tt, ss_hot and
ss_cold (5, 8 and 8), and code 12 at ff_cold with a gap of 0.53 dB in place
of 2.44 dB.

27. The calibrated code
=======================

The calibration stays on the notch with the phases stopped (design-review
findings R32 and R35). At the d43de4a design the notch lay 0 to 6 codes
above the best code, a different distance at each corner, so no trim offset
held the trim gap (note 23). The T-sections were re-synthesised with their
parasitics, with the one-port switches, the coil, the path capacitors and
the bank's fixed part as levers, so that one offset puts the calibrated
code and both its neighbours on codes that hold every filter row within
0.5 dB of the best code at every corner.

The search ran on the model first, by editing the coil, the one-port
switch conductance and the path capacitors in the parameter files of
``tests/cases`` (the blocks of d43de4a) and running the model at the four
corners on each (scratch runs, not kept). The table gives the trim offsets
that held the window at all four corners and the thinnest margin among
them.

.. list-table::
   :header-rows: 1

   * - Parameter-file change
     - Offsets holding every corner
     - Thinnest window margin
   * - None
     - none
     - (no corner pair agrees)
   * - 28 nH, one-port conductance x2, C1 and C2 x1.15
     - -4, -3
     - 0.6 MHz of bandwidth at ff_cold
   * - The same with conductance x1.5 and 0.15 pF more at rf_in and rf_out
     - -3
     - 0.4 dB of rejection at ss_cold
   * - 28 nH, conductance x2, C1 x1.3, C2 unchanged
     - none
     - codes 14 and 15 below the dip hold every row at ff_cold
   * - 28 nH, conductance x2, C1 x1.15, C2 unchanged
     - -2
     - 0.1 MHz of bandwidth at ff_cold

A smaller coil lowers the inverter, so the notch moves up the code range
and the codes below it that lean on the coil node's resonance (note 23)
fail the rejection row instead of winning on loss. The one-port switches
set the stop band at the slow corners. Larger path capacitors narrow the
fast corner's band, which otherwise breaks the 18 MHz row; C2 must grow with
C1, or the band at ff_cold stays too wide.

The circuits then followed: a 28 nH coil with 0.70 ohm (Q 100), the path
capacitors 1.155 times larger, and one-port switches with a driver of their own
(``shunt_driver``, every stage of ``phase_driver`` scaled by the switch
width, so that its delay and edges match the two-port drivers'). Each
attempt below is the model bench at the four corners on the schematic
core (``signoff sim signoff/ankaline.toml model --schematic``), and the
filter bench where named. These runs drew the path capacitors as 32.4 um
units in the old counts; the design then took 29 and 58 units of 30 um
(1.16 times), which the drawn core's pattern holds without a new pitch.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Notch position (tt, ss_hot, ss_cold, ff_cold)
     - Best code
     - Outcome
   * - 300 um switches, Cfix 25 um, offset 0
     - 22.77, 18.71, 18.87, 27.72
     - 17, 16, 14, 22
     - Offsets -5 and -4 hold; the notch near the middle between codes
       leaves the front end 4.7 to 10.7 mV of held difference
   * - 300 um switches, Cfix 24.7 um, offset -4
     - 22.94, 18.90, 19.06, 27.94
     - 17, 16, 16, 22
     - Gaps 0.17, 0.03, 0.01, 0.32 dB; filter at tt 7.41 dB and
       14.16 mW, at ff_cold 17.24 MHz
   * - 225 um switches, Cfix 24.7 um, offset -4 (kept, then note 31)
     - 22.95, 18.91, 19.06, 27.95
     - 18, 16, 14, 22
     - Gaps 0.09, 0.03, 0.01, 0.31 dB; filter at tt 7.24 dB and
       11.73 mW, at ss_hot 31.6 dB of rejection

The 25 um fixed part put every notch 0.1 to 0.3 codes below a code; 24.7 um
(0.031 pF less) moves all four within 0.1 code of one, which restores the
front end's held difference (own row notch_position, at most 0.25 codes).
The 300 um switches gave 0.5 to 1 dB more rejection margin at the slow
corners but 2.4 mW more than the 225 um ones, and 0.1 to 0.2 dB more loss
from their capacitance at rf_in and rf_out. At 225 um the model's window
about the calibrated code holds every row with at least 0.86 dB and
0.73 MHz of margin (ss_cold's S11 at code 14 and ff_cold's bandwidth at
code 23).

With the shallower slope of the notch at 28 nH (the bank step is about 3%
of C_T at the notch instead of 5.2%), neighbouring codes differ less at
rf_in (about 2 mV against 5 mV at tt), and the transistor calibrate
bench's smallest decision margin falls from 61.3 mV to 12.8 mV at typical
with the 300 um switches, and to 10.3 mV on the final design (9.98 to
10.55 mV over five mismatch samples, CI run of commit 8ddea7f). That is
2.96 times the comparator offset's one sigma (3.49 mV, note 11), just under
the three times the plan asks for; every decision was still correct. A
larger preamplifier gain or a wider bank step at the notch would restore
it, and neither was tried.

28. Noise estimate at the filter's loss
=======================================

The first noise estimate was built on a linear ladder of typed design
values. It lost 6.18 dB at typical where the transistor filter lost
8.01 dB at the same code, and gave 6.22 dB (design-review finding R30). At
290 K a passive filter's noise factor equals its available loss, so the
estimate lay well below what the filter can achieve.

The noise bench is now a command bench. It runs the model's block decks
and calibration at the corner and builds the linear equivalent from the
model's parameter file at the calibrated code: the coil, the bank at that
code, the node and preamplifier loads, the path capacitors as tanks of
N C / 2, and the switch resistance at the peak of the conductance
waveform. Its harmonic-loss shunts are scaled together until its
insertion loss at 400 MHz equals the model's, and ngspice ``.noise`` is
run on it with the source at 290 K and every lossy element at the corner's
temperature. The four-path folding excess is taken against a linear form
fitted to the same loss, so it holds only the switched filter's poorer
output match and the share of harmonic power spent in the 290 K
terminations, and the loss is not counted twice. At 290 K the periodic
analysis of the ideal-switch ladder (``npath.py``) gives a noise figure
equal to its available loss within 1e-4 dB, which fixes the comparison:
the estimate is held against the available loss, not the insertion loss.
The bench fails when the estimate falls below 1 + (L - 1) min(T, 290 K) /
290 K for the equivalent's own available loss L.

On the blocks of commit d43de4a (``signoff sim signoff/ankaline.toml noise``
at commit ae28004, two-port core extracted), the estimate was:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Model loss (dB)
     - Equivalent available loss (dB)
     - Folding excess (dB)
     - Noise figure (dB)
   * - tt
     - 11
     - 7.84
     - 7.82
     - -0.11
     - 7.83
   * - ss_hot
     - 8
     - 7.40
     - 7.39
     - -0.15
     - 8.00
   * - ss_cold
     - 9
     - 6.87
     - 6.87
     - +0.04
     - 6.44

Against the transistor filter's insertion loss at the same code (8.01,
7.46 and 7.03 dB), the estimate was 0.18 dB below at typical, 0.54 dB
above at ss_hot and 0.59 dB below at ss_cold. At typical the model lost
0.17 dB less than the transistors, and the estimate follows the model. At
-20 C the lossy elements are colder than 290 K, so a passive filter's
noise factor is near 1 + (L - 1) 253/290 rather than L, which gives 6.40
to 6.56 dB for the transistor filter's loss. The estimate still leaves
out the switches' channel noise while they turn on and off, clock and
driver jitter, noise coupled through the switch gates, the bank switches
and the preamplifier input beyond their thermal share, and the model's
own loss error against the transistors. In a scratch run a resistor's
``temp`` instance parameter put its noise 27 C above the value given
(``temp=-10.15`` gave 290 K), so the deck sets each element's temperature
with ``dtemp``.

29. Equal phase widths at the corners
====================================

Its filter images and duty runs are superseded by note 33, which traces
the remaining skirt images to the transient's floor and repeats the duty
runs on the present design.

Each phase starts when the previous phase's NAND output rises and ends on
a fall of pclk_b (phases 0 and 2) or pclk (phases 1 and 3). The divider
only selects the half period: in the first cut at ss_hot its outputs
changed 108 to 306 ps after the end of the phase they enable and at least
485 ps before its start, so no latch edge set a phase edge (design-review
finding R27 had traced the alternation to the latches). Alternate phases
differed in width by twice the sum of two errors in the clock path. Both
latches take one latch clock, the inverter M13 and M14 on pclk_b. The
master is clocked through PMOS and the slave through NMOS, but their clock
buffer loaded pclk_b with 20.2 um of gate against 17 um on pclk, so at
ss_hot a phase ended 227 ps after a fall of pclk_b but 220 ps after a fall
of pclk. The input buffer and splitter spaced the two falls 630 and 620 ps
apart.

A copy of the latch clock buffer (M75, M76) now sits on pclk and drives
the gate area of the four latch clock gates (M77, M78) and the same 3 fF
wire estimate as clk. With the loads equal, the input path still left even
phases 8.1 ps narrower than odd ones at tt and ss_cold and 18.4 ps
narrower at ff_cold, but 4.2 ps wider at ss_hot, because a fall of pclk_b
and a fall of pclk pass through different device types, so no single
ratio holds at every corner. The first inverter is now about as large as
its load, so its edges are sharp, the second has the same P to N ratio,
and the splitter is twice as wide, with M2 and M5 fitted over the four
corners.

.. list-table::
   :header-rows: 1

   * - Device
     - Before (um)
     - After (um)
   * - M1, M2
     - 2.4, 1.0
     - 8.16, 3.95
   * - M3, M4
     - 4.5, 2.15
     - 9.0, 4.3
   * - M5, M6
     - 2.2, 1.0
     - 5.06, 2.0
   * - M9, M10
     - 1.0, 2.2
     - 2.0, 4.4

The phases bench prints every phase's width at the shunt and two-port
gates and the spread of the four (own row phase_width_spread, at most
5 ps). With the d43de4a sections (``signoff sim signoff/ankaline.toml
phases``, schematic) the spread fell from 5.12, 25.15, 10.36 and 11.04 ps
to 3.18, 2.71, 1.33 and 2.63 ps at tt, ss_hot, ss_cold and ff_cold, with
the mean widths, the gap and the two-port delay within 0.1 ps, overlap
0 ps, and 0.10 to 0.16 mW more power. The filter bench (extracted core,
d43de4a sections) then gave a worst comb image of -40.6, -35.3, -26.1 and
-39.6 dBc at tt, ss_hot, ss_cold and ff_cold, against -32.9, -21.8 and
-25.8 dBc at tt, ss_hot and ss_cold before. At ss_cold the worst is the
image of the 413 MHz tone, with the widths within 1.33 ps, so it has
another cause, not separated. With the clock at 48% and 52% duty (``make
filter-duty``, typical, d43de4a sections) the image was -21.0 and
-19.5 dBc and the loss 7.96 and 8.00 dB, so the 48 to 52% duty range of
the clock input cannot hold a -30 dBc image. At the crossing ff_hot_low
the spread is 6.3 ps, because i_b falls 66 ps after phase 3's NAND output
rises. The clock generator is not drawn, and no mismatch runs were made.

30. Two-port core without path coupling
=======================================

The first drawn core spread each path's units over the whole capacitor
field in point-symmetric pairs. Every unit row therefore carried all four
metal5 path lines, 2 um wide at a 7.2 um pitch, and each line crossed the
metal4 top contacts of the other three paths' units in its row. The four
metal4 buses ran side by side 1.5 um apart over the full height of the
field. Its extraction gave 0.17 to 0.30 pF between path nodes, up to 0.7%
of C2 (design-review finding R28).

In the redrawn core (``layout/twoport.tcl``) path k owns rows k and 7 - k
of the field on both sides of the core. With 29 units a path each of its
four half-rows holds seven units, so 28 units of every path are symmetric
about both axes and centred on the field. The 29th unit of each path sits
in the inner column on the left, in the path's lower row, so the four odd
units share one column and the paths' centroids differ only in y. Dummy
units ring the rows and columns and fill the unused places of the inner
column, each with its top plate tied to its bottom plate.

Because every row belongs to one path, the shields follow the rows. Each
row has one metal5 line, 3 um wide, joined by via4 only to units of its
own path and to that path's bus, so in the field it passes over dummies
and its own units only. A grounded metal5 line, 1.6 um wide, lies on every
row edge and is tied by via4 to the bottom-plate contacts along it. In the
centre the four metal4 buses (3 um wide, 6.6 um pitch) run the full height
of the rows, with grounded metal4 lines between and beside them that meet
the metal5 shields in via4s at every crossing. The full-height buses keep
the four paths' wiring capacitance equal. The switches, drivers, gate
routes, nodes a and b and the bias resistors are as before.

The table below gives the extracted capacitance between path nodes and
from them to a and b. The first core was read with ``signoff extract`` at
commit d43de4a, the redrawn core with ``make coupling`` (Magic, capacitance
only) at 29 units a path. An earlier run at 25 units gave 19.9 fF at most.

.. list-table::
   :header-rows: 1

   * - Nodes
     - First core (fF)
     - Redrawn core (fF)
   * - path0, path1
     - 303.6
     - 18.3
   * - path1, path2
     - 304.3
     - 18.8
   * - path2, path3
     - 301.7
     - 21.4
   * - path0, path3
     - 243.2
     - 8.0
   * - path0, path2
     - 172.3
     - 8.0
   * - path1, path3
     - 171.8
     - 8.9
   * - each path, a or b
     - 17.1 to 17.7
     - 15.7 to 17.3

The largest remaining values are between paths whose switch rows are
neighbours at the centre, which the redraw left as it was. At 25 units
each path node carried 1.12 pF of wiring, 1.03 pF of it to vss, the four
totals within 6 fF of each other; the first core carried 2.02 to 2.04 pF.

The two-port bench alone hardly sees path coupling. In the filter at
ss_hot the redrawn core at 25 units (commit efd4367, the d43de4a design)
still cost rejection against the schematic at the same code: 30.3 against
31.9 dB at code 8 and 31.2 against 33.5 dB at code 9, with about 0.6 MHz
less bandwidth (``signoff sim signoff/ankaline.toml filter --corner
ss_hot``, with and without ``--schematic``, and the same decks run at the
other code). Path-to-path coupling is therefore not the main cause of the
rejection that the drawn core costs. What the extraction still adds is
about 1 pF to vss on each path node (2.2% of C2), 92 fF on each of a and
b, about 11 fF from each gate to its own path node, and the drivers' own
wiring.

31. The drawn core's phase delay, and the final trim
====================================================

Note 27 chose the design on the schematic core. The model bench on the
drawn core (``signoff sim signoff/ankaline.toml model --corner ss_hot``,
extracted, with the 25 um bank fixed part of note 27 shifted to 24.7 um)
then gave 0.3 dB more loss and 1 to 3 dB less rejection than on the
schematic core, and put the notch 0.4 codes lower. Swapping one line group
of the schematic run's parameter file for the extracted run's at a time
(scratch runs of the model, ss_hot) separated the causes:

.. list-table::
   :header-rows: 1

   * - Taken from the extracted run
     - Loss at codes 14 to 18 (dB)
     - Rejection at codes 14 to 18 (dB)
   * - Nothing (schematic core)
     - 6.93 to 7.07
     - 30.8 to 34.3
   * - Node loads at a and b (0.33 against 0.24 pF)
     - 6.98 to 7.14
     - 30.7 to 34.2
   * - Two-port path capacitance (60.6 against 59.4 pF)
     - 6.94 to 7.07
     - 30.9 to 34.4
   * - Two-port switch waveform
     - 7.19 to 7.50
     - 30.7 to 31.7
   * - The same waveform 100 ps earlier
     - 6.80 to 6.95
     - 31.1 to 34.6

The drawn core's drivers and gate routes delay the two-port phases by
about 100 ps more than the schematic's wire-load estimates at ss_hot (the
switch is on from 458 ps after the shunt switch rises instead of 358 ps,
and 25 ps narrower). That delay, not the coupling between paths (note 30),
is what the drawn core cost in rejection here and in note 19. The node
loads at a and b move the notch by 0.4 codes and change little else.

The fix is in the top, outside the drawn core: ``phase_delay`` has four
inverters instead of six, so that the drawn core's two-port phases start
about as far after the shunt phases as the schematic design intended. The
bank's fixed part went to 24 um (1.17 pF), which puts the drawn core's
notch within 0.11 codes of a code at every corner. The model bench on the
drawn core (commit 43df8a1, four corners) then gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Notch (position)
     - Best code: loss (dB)
     - Offset -4: code, gap, margin
     - Offset -3: code, gap, margin
   * - tt
     - 23 (22.95)
     - 18: 6.85
     - 19, 0.09 dB, 0.4 dB
     - 20, 0.21 dB, 1.8 dB
   * - ss_hot
     - 19 (18.95)
     - 16: 6.86
     - 15, 0.05 dB, 0.9 dB
     - 16, 0.00 dB, 1.6 dB
   * - ss_cold
     - 19 (19.09)
     - 16: 6.27
     - 15, 0.03 dB, 0.7 dB
     - 16, 0.00 dB, 1.6 dB
   * - ff_cold
     - 28 (27.89)
     - 23: 7.54
     - 24, 0.20 dB, 1.0 dB
     - 25, 0.34 dB, 2.4 dB

The margin is the window's smallest row margin in dB (rejection or S11 of
the calibrated code and its two neighbours). With -4 the model's rejection
at the calibrated code is 31.6 to 32.4 dB and its lower neighbour at
typical 30.4 dB; with -3 it is 32.6 to 33.4 dB, for 0.12 dB more loss at
typical and 0.14 dB at ff_cold, where the upper neighbour then lies
0.49 dB above the best code. TRIM_OFFSET is -3.

The phases bench and the start-up bench load the two-port drivers with
the wire-load estimates, not the drawn routes, so their two-port delay is
that of the schematic drivers, not the chip's: with four inverters it is
199 ps at tt and 280 ps at ss_hot, against 257 and 361 ps with six
(``signoff sim signoff/ankaline.toml phases --corner tt,ss_hot``).

32. Corner crossings on the re-synthesised design
=================================================

Note 34 supersedes this note's calibrate figures.

``make crossings`` was run again on commit d147d2b (schematics; the shunt
sections, banks and clock generator as re-synthesised in notes 27, 29 and
31). Every bench ran at ff_hot_low (ff, 1.62 V, 85 C), ss_low_passives (ss,
1.62 V, 85 C, resistors and capacitors low) and ff_high_passives (ff,
1.98 V, -20 C, high). The table gives the figures that bear on a row.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_hot_low
     - ss_low_passives
     - ff_high_passives
   * - calibrate: correct decisions, smallest margin, climb end against the notch
     - 3, 4.9 mV, 0
     - 3, 2.3 mV, 0
     - 3, 28.0 mV, 0
   * - calibrate: notch position
     - 20.82
     - 24.75
     - 17.12
   * - phases: overlap, width spread, two-port delay
     - 0 ps, 6.5 ps, 202 ps
     - 0 ps, 2.6 ps, 280 ps
     - 0 ps, 2.8 ps, 149 ps
   * - startup
     - 7.83 ns
     - 8.05 ns
     - 6.99 ns
   * - preamp_gain
     - 15.8
     - 15.1
     - 20.7
   * - strongarm_offset
     - 0.0 mV
     - 0.0 mV
     - 0.0 mV
   * - tsection_ac: best code, loss
     - 23, 1.11 dB
     - 27, 1.21 dB
     - 19, 0.94 dB

The calibrate case at ff_high_passives, which stopped one code off a notch
half a code from both codes (note 15), now ends on the notch with three
correct decisions: the notch lies at 17.12, within a quarter code of a
code. At ss_low_passives the notch lies at 24.75, a quarter code off, and
the smallest margin is 2.3 mV; the climb still ends on the notch. The
phase width spread at ff_hot_low is 6.5 ps, over the 5 ps of the own row
phase_width_spread, because i_b falls 66 ps after phase 3's NAND output
rises there (note 29); it stands in ``signoff/pending``.

The notch at code 28 at ff_cold then left code 31 three codes away. The
logic bench's clipped variant clips the detector table at the level of the
codes four away from the notch, so that a climb from an end code must meet
a tie; from code 31 it met none and six climbs failed (``signoff sim
signoff/ankaline.toml logic`` on ``make model-cases`` of that design). A
fixed part of 27 um (two bank steps more) still left code 31 one code
beyond the clipped codes at ff_cold, and two climbs failed. The fixed part
is now 28.3 um (1.62 pF, three steps more than 24 um), which puts every
notch five codes or more from either end; the logic bench then passes. The
model bench on the drawn core (``make model-cases``, commit d147d2b):

.. list-table::
   :header-rows: 1

   * - Corner
     - Notch (position)
     - Calibrated code: loss (dB)
     - Best code: loss (dB)
     - Gap (dB)
     - Window margin
   * - tt
     - 20 (19.94)
     - 17: 6.94
     - 15: 6.73
     - 0.21
     - 2.2 dB, 1.7 MHz
   * - ss_hot
     - 16 (15.78)
     - 13: 6.69
     - 11: 6.66
     - 0.03
     - 1.7 dB, 2.1 MHz
   * - ss_cold
     - 16 (15.96)
     - 13: 6.13
     - 11: 6.09
     - 0.04
     - 1.7 dB, 1.8 MHz
   * - ff_cold
     - 25 (24.85)
     - 22: 7.79
     - 20: 7.50
     - 0.29
     - 2.8 dB, 1.2 MHz

The filter bench on the drawn core at these codes (commit d147d2b, one run
a corner) gave 7.08 dB, 14.3 MHz, 33.5 dB of rejection, -11.7 dB of worst
S11 from 396 to 404 MHz and 12.43 mW at tt, 6.83 dB, 12.0 MHz, 32.9 dB
and -10.8 dB at ss_hot, and 6.28 dB, 12.3 MHz, 33.3 dB and -10.8 dB at
ss_cold. Power at typical is 0.43 mW above the 12 mW that the
re-synthesis aimed at. The schematic run of note 27 gave 11.73 mW, before
the clock generator's resized input buffer (note 29) and without the drawn
core's wiring; the two were not separated.


33. Comb image at the skirt and the transient's floor
=====================================================

The comb image row missed at ss_hot (-29.3 dBc on the extracted core at
code 13, commit 5f479d5) with the four phase widths within 3.4 ps. The
filter bench now prints the image of every comb tone and the width of
each switch gate of the drawn core and of the input one-port section from
the same transient. Run at ss_hot on that design (``signoff sim
signoff/ankaline.toml filter --corner ss_hot``), the image against its
own tone grew steadily up the upper skirt, while every in-band tone's
image lay at -49 to -56 dBc:

.. list-table::
   :header-rows: 1

   * - Tone (MHz)
     - S21 (dB)
     - Image (dBc)
     - Level at the image bin (uV)
   * - 384
     - -25.9
     - -31.7
     - 13.1
   * - 411
     - -14.8
     - -41.6
     - 15.2
   * - 413
     - -18.4
     - -33.9
     - 24.3
   * - 415
     - -21.6
     - -29.3
     - 28.4

The bins beside the comb that hold no tone and no image (370 to 383 and
417 to 430 MHz) read 1 to 31 uV at rf_out in the same window, 29.7 and
31.0 uV at 383 and 382 MHz. The image of a skirt tone was therefore the
transient's floor read against a tone 20 dB down. The gates did not set
it: the two-port gates were 0.457 to 0.460 ns wide (spread 2.2 ps) and the
one-port gates 0.488 to 0.490 ns (1.8 ps), with a two-port delay of
375 ps. The phases bench, whose drivers carry wire estimates, gives 0.477
to 0.479 ns and 280 ps there, so the drawn core adds about 95 ps and
narrows its phases by 20 ps, as note 31 found, without unequal widths.

Three variants of the filter deck at ss_hot separated the floor:

- Every tone 6 dB lower (``amp`` 10 mV, the stop-band tones 31.6 mV): the
  empty bins kept 3 to 27 uV and the worst image was -31.7 dBc. The floor
  does not follow the tones, so it is neither a third-order product of
  the comb, which also lands on the image bins, nor an image.
- A comb on offsets of 2 modulo 3 MHz (384 to 417 MHz in 3 MHz steps,
  with 351 and 450 MHz), on which no third-order product can reach an
  image bin: the worst image was -26.2 dBc, that of 417 MHz, whose output
  of 0.60 mV stood against 29.5 uV at its image bin.
- reltol 1e-4 instead of 1e-3: the transient ran past the model driver's
  1200 s limit for one ngspice run, against about 11 minutes at 1e-3, so
  its floor was not read and it was not kept.

The outer comb tones (384 to 390 and 411 to 415 MHz) are now at -20 dBm,
like the stop-band tones of note 17, so that a skirt tone's output stands
about 10 dB further above the floor. At ss_hot (CI run of commit
742578e, extracted core at code 13) the worst image is then -42.8 dBc
(386 MHz), the 415 MHz tone's -48.7 dBc and the in-band worst -50.9 dBc,
with a mean empty-bin level of 8.8 uV (printed as ``empty_bin_uv``).
Loss, bandwidth, centre and S11 moved by 0.03 dB, 0.01 MHz, 0.01 MHz and
0.02 dB, and the rejection by -0.45 dB to 32.5 dB, which is about the
spread of the 350 MHz tone's own reading, whose output is 0.34 mV. The
bench cannot see an image below about -45 dBc on a skirt tone or -50 dBc
in band, so at 50% clock duty it reads only its floor on the nominal
design. What the clock's duty and mismatch do to the image is not
changed by this (design-review findings R36 and R41).

With the clock at 48% and 52% duty (``make filter-duty``, typical,
extracted core at code 17, this bench) the drawn core's gates alternate
0.539 and 0.491 ns (spread 50.8 ps) and 0.486 and 0.544 ns (57.4 ps),
the worst comb image is -20.2 and -19.1 dBc (both at 388 MHz), the
in-band worst -27.2 and -27.0 dBc, and the loss 7.08 and 7.10 dB. Each
phase ends on an edge of clk_in, so alternate widths differ by
(2D - 1) T_in, 25 ps for each percent of duty error, and these images are
real: they stand 20 to 30 dB above the floor. The clock input's
50% ± 2% therefore cannot hold the image row without a duty-cycle
corrector ahead of the divider.

34. Wake from power-up
======================

The calibration logic held det_a two cycles after a wake of four, 240 ns
after det_enable rose. While det_enable is low the preamplifier is off,
its output sits at vdd and its gate is clamped to ground, so after
det_enable rises the input coupling capacitor charges to the bias through
the gate resistor and the detector comes down from near 1 V. The
calibrate bench never saw this, because its sweep held det_enable high up
to the first climb and the second climb started one cycle after the first.
The model's front-end deck waited three more settling times before its
first level, and the model held the settled level at once.

Both benches now start from power-up. The calibrate bench disables the
front end after its sweep, and each climb starts after det_enable has been
low for 1 us (calibrate.py prints ``idle_before_us`` and fails below 1 us).
The model's front-end deck starts with det_enable low, tracks the notch
amplitude from det_enable's rise and reads det_a every 10 ns for 1.6 us,
each read averaged over one pilot period. The model adds that curve, by
the time since det_enable rose, to every level it holds, and prints the
largest error held in its climbs (own row front_end_wake, at most 1 mV).

With the four-cycle wake (``signoff sim`` of the model at the four corners
and of the calibrate bench at tt, on this design with WAKE_CYCLES 4 and a
four-bit counter), the benches show the fault:

.. list-table::
   :header-rows: 1

   * - Model bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Error of the first det_a hold
     - 96.7 mV
     - 427.7 mV
     - 516.1 mV
     - 10.0 mV
   * - Worst model climb end against the notch plus the offset
     - 5 codes
     - 1 code
     - 1 code
     - 0 codes
   * - Code set from the reset code (notch)
     - 12 (20)
     - 12 (16)
     - 12 (16)
     - 22 (25)

On the transistors at typical the climb from code 17 held 0.4352 V for
code 17 and 0.4184 V for code 16, though code 17 has the smaller pilot, so
both firings took 16 as the smaller. The climb stopped on 16 and set code
13, with no correct decision and 4 codes from the calibrated code. The
climb from code 23 made every decision correctly, because there the wake
error points the same way as the notch. Four of the five mismatch samples
missed the calibration row the same way, and the logic bench on the
model's new parameter files counted 309 failures.

The wake is now 20 cycles, with the counter widened to five bits, so the
first hold comes 880 ns after det_enable rises. The model's wake curve
lies within 0.1 mV of the settled level 490, 650, 620 and 360 ns after the
rise at tt, ss_hot, ss_cold and ff_cold (``wake_settled_ns``). On the
transistors at typical the climb from code 17 now holds 0.3422 V for code
17 and 0.4090 V for code 16, both climbs end on the notch code 20 with
every decision correct, and the smallest held difference is 10.13 mV
(9.70 to 10.15 mV in the five mismatch samples). The model's climbs end on
the notch plus the offset from every start code, on codes 17, 13, 13 and
22 as before. A climb from three codes off the notch takes 2.08 us with
four decisions and 2.40 us with five, against 1.44 and 1.76 us before.

Two faults of the new front-end deck were met and mended on the way. The
first curve took its reference from the table's first read, 1 ns before
the envelope's step and at another phase of the pilot than the 10 ns grid,
so at ff_cold the detector's ripple showed as a 0.36 mV error that never
settled. The reads are now averaged over one pilot period. Then a residue
of a few microvolts at the hold (6 uV at tt) broke the exact ties of the
logic bench's clipped tables with no comparator offset, and 133 climbs
failed there. The curve given to the model now ends at zero where it stays
within 0.1 mV.

At the three corner crossings the calibrate bench (``signoff sim
crossings/crossings.toml calibrate``, one run at each, this design) made
three correct decisions with both climbs ending on the notch code at
ff_hot_low, ss_low_passives and ff_high_passives. Its smallest held
differences were 3.60, 0.98 and 25.4 mV, against 4.9, 2.3 and 28.0 mV in
note 32. The wake does not set them: a scratch deck of the front end
alone at ss_low_passives, at 11 and 15 mV of pilot, settled within
0.06 mV by 490 ns. They are the last step into the notch, where the pilot
differs little between two codes. The pilot is not locked to the logic's
clock, so each hold catches the detector's 1 to 3 mV ripple at its own
phase, and the new start times move those phases; that cause was not
separated by a run. The thin margin there is the comparator-offset yield
of design-review finding R37.

The noise bench reads the model's parameter file itself and refused the
new wake key in the first whole CI run of this design. It reads the key
now, and a test reads each file that ``make model-cases`` writes.

The calibrate bench simulates 7.47 us instead of 4.58 us, 64,240 time
points at tt against 36,637. It now runs on KLU, which took 8% less time
for the same figures on the four-cycle design (232 s against 252 s for one
run, two side by side). In that first CI run the six calibrate runs took
303 to 484 s, and the filter's ngspice run at ff_cold passed the model
driver's 1200 s limit. With the twoport configuration niced it took
1112 s for 86,026 time points, and the niced twoport runs then passed
their own time-outs, so that was not kept. The filter deck now runs on
KLU instead. In the CI run of commit 39c5bc4, with both configurations
side by side again, the ff_cold ngspice run took 864 s for 86,009 time
points, and every filter row held. Against the run on Sparse at commit
742578e, loss, rejection and S11 moved by 0.2 dB or less, bandwidth and
centre by 0.08 MHz or less, and the worst comb image, which lies near the
transient's floor (note 33), by up to 1.7 dB, to -40.4, -36.2, -41.9 and
-39.4 dBc at tt, ss_cold, ss_hot and ff_cold.
