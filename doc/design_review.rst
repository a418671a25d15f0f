=============================
Ankaline design review record
=============================

1. Findings
===========

Each finding below is a failing case of the Ankaline design, worked as a
concrete case. R1 to R14 were raised before and during the first cut,
R15 to R25 against the first cut on transistors, and R26 to R35 against
the corners, the layout and the model. The table gives the
failing case, its severity, the fix, and the test or run that covers it.
Rows marked *waits* name a part that is not built yet and stands in
``signoff/pending``. Rows marked *pending* have their fix planned and not
yet in the design.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Two edge-triggered TSPC flip-flops in a Johnson ring on one 800 MHz
       edge step through four states, so the phases ran at 200 MHz.
     - Blocks every filter row
     - Master-slave divide-by-two whose two latches give I and Q at
       400 MHz, decoded into four 25% phases.
     - ``startup`` prints each period and width, every corner.
       ``passband_centre_typical``.
   * - R2
     - AND-decoded phases with 40 ps edges overlap for about 25 ps at each
       hand-over. Charge sharing costs 2.7 dB, and 20 ps of skew makes it
       7.5 dB.
     - Blocks insertion loss
     - A gap between neighbouring phases, matched polarities and matched
       driver routes.
     - ``phases.overlap_ps`` at most 0 ps (own row ``phase_overlap``),
       every corner. ``insertion_loss`` at typical.
   * - R3
     - Equations (1) and (5) of "Design of All-Passive Higher-Order CMOS
       N-Path Filters" as printed give 6 dB for the two-port alone and
       diverge for ideal switches.
     - Blocks model agreement and noise
     - C_2port = N C2 / 2 = Ls / Z0\ :sup:`2`, and each section's harmonic
       loss from the network's admittance at 3f0, 5f0 and 7f0.
     - ``make test`` (``tests/test_model.py``): the real-number model gives
       1.821 dB for ideal four paths between 50 ohm ends and 0.007 dB for
       64 paths. ``model_agreement`` at every corner (design note 22). The
       noise estimate's switched model gives sinc\ :sup:`2`\ (π/4) too.
   * - R4
     - The four-path loss was budgeted at 3 dB and at 5.9 dB.
     - Eats most of the loss margin
     - The budget carries the range; the transistor run settles it.
     - ``insertion_loss`` and ``model_agreement`` at every corner.
   * - R5
     - A -5 dBm pilot swung node a by 0.67 V and turned on open two-port
       switches.
     - Blocks calibration
     - A -15 dBm pilot and a preamplifier ahead of the detector. The
       reference best code comes from a pilot-level transient.
     - ``calibrate`` prints the lowest voltage at node a and the best
       code from the transient.
   * - R6
     - A notch half a code off a code leaves the last decision no margin.
     - Blocks calibration
     - The fixed bank capacitance places the typical notch within a
       quarter code of a code.
     - ``calibrate`` prints the notch position and every decision margin.
   * - R7
     - Node capacitance moves the notch 2 to 5 codes below the best code
       of the filter.
     - Eats trim loss and S11 margins
     - The model prints the notch code and the best code, and the logic
       adds one fixed trim offset (see R12).
     - The model bench prints the notch, best and trimmed codes at every
       corner; ``input_match`` at the trimmed code. ``trim_loss`` is not
       met: the lowest-loss code lies 1 to 8 codes below the notch,
       differently at each corner (design note 23, ``signoff/pending``).
   * - R8
     - Bias resistors on the off bank bits traded loss against settling.
     - Eats a third of the loss margin
     - No bias network. At the -15 dBm pilot no off bit turns on.
     - ``insertion_loss`` with the bank as drawn. ``calibrate`` prints the
       lowest voltage at node a during calibration at typical. No climb
       makes the 16 to 15 step, where every bit toggles, so no bench covers
       that step.
   * - R9
     - A 12 MHz Butterworth has only -11 dB S11 at 396 and 404 MHz.
     - Eats the input match margin
     - No separate design bandwidth. C1 and C2 were set from filter runs
       at 0.8 of their synthesis values (design notes, note 9), which give
       9.18 MHz and -9.6 dB of S11 at typical.
     - ``input_match`` and ``bandwidth``, every corner, on the extracted
       core: met at every corner since design note 20 (8.19 MHz at
       ss_cold the least).
   * - R10
     - A fallback code hid a failed model.
     - Lets a failing row pass
     - The filter bench fails when a block run or the model fails.
     - The filter bench runs the model's block decks and the logic's climb
       on the model before its transient, takes the code the climb ends
       on, and exits non-zero when any of them fails.
       ``tests/test_model.py`` cuts the model's output short and sees the
       filter bench fail before its transient.
   * - R11
     - Faults planted on the filter bench double the CI time.
     - Minor
     - Faults aim at the startup, calibrate, model and noise benches.
     - CI wall time in the README.
   * - R12
     - A trim offset computed at each corner makes the trim loss gap zero by
       construction, while a chip that cannot know its corner uses the
       typical offset and ends codes away from its best.
     - Lets a failing row pass
     - One trim offset, chosen at typical, is a product constant used
       unchanged at every corner by the model, the logic bench and the
       filter bench. The best code is still found at each corner.
     - ``TRIM_OFFSET`` lives in ``rtl/ankaline_cal.sv`` alone. The model
       bench and the logic bench read it from the logic, and the filter
       bench runs at the code the logic's climb ends on (``make test``,
       ``tests/test_trim.py``). ``trim_loss`` is not met (R7).
   * - R13
     - The comparator runs on transistors only at typical. At ss, -20 C and
       1.62 V the follower output can sit below the latch's working range.
     - Blocks calibration at a slow corner
     - The model bench runs preamplifier, detector and comparator together
       at every corner with two neighbouring-code amplitudes in both
       orders, fails on a wrong or missing decision, and passes the
       measured offset to the model.
     - Own row ``front_end``: four correct firings at every corner, the
       smallest held difference 4.4 mV at ss_cold (design note 24).
   * - R14
     - Far from the notch the preamplifier clips, both held voltages are
       equal, the two orders disagree, and the climb stops at its start.
     - Blocks calibration from a far start code
     - Before the first agreed decision a tie steps on in one direction,
       reversing at the end codes, and the decision limit is raised.
     - ``calibrate``. The logic bench climbs from every start code at the
       four corners' model parameters, with the detector clipped and the
       codes mirrored so that climbs turn round at both end codes
       (``logic.failures``).
   * - R15
     - The filter bench's tones at 400 ± (k + 0.5) MHz sit on each
       other's images at 800 MHz - f. One phase 10 ps late puts an image at
       -37.5 dBc ("Ladder timing study: the ideal-element limit of the
       four-path ladder", Results).
     - Blurs every filter row by about 0.1 dB
     - A tone plan with no tone on another's image, on a 1 MHz grid with a
       1 µs window, the worst image printed as a figure, and tones read by
       an exact Fourier integral rather than a uniform resampling.
     - ``make test``: no tone on another's image, a known image read at
       its level, and a tone read through uneven steps
       (``tests/test_filter.py``). ``filter`` prints ``image_dbc`` at every
       corner (design notes 14 and 19).
   * - R16
     - At typical the 350 MHz tone moved 0.46 dB between the first and the
       second microsecond of the filter window. Nodes a and b are held by
       21 kohm against about 180 pF of path capacitance.
     - Makes the slow-corner rejection misses unreadable
     - Remove the slow time constant (the bias network or the bench's
       initial state) and print each figure's drift across the window.
     - ``filter`` prints a ``_drift_`` figure for each row between windows
       0.125 µs apart, within 0.09 dB and 0.1 MHz at every corner; the
       stop-band tones at -20 dBm removed the rejection's drift, which
       came from the transient's error, and the bias was kept (design
       note 17). ``make test`` reads a known drift.
   * - R17
     - The harmonic-transfer noise model ranked Z0 = 70.7 ohm 1 dB better,
       where an ideal-switch transient gives it 0.19 dB worse. It gave
       8.97 dB of ladder loss beside a noise estimate of 8.0 dB, although a
       passive ladder's noise figure is at least its available loss. It
       truncated the clock harmonics, left out what the switches fold from
       the load's noise, and took full-width phases.
     - Lets a wrong noise figure pass
     - The switched ladder is solved exactly in the time domain between
       switching instants, with the phase width and the two-port delay as
       inputs, and counts the load's folded noise. The noise bench prints
       ``ladder_loss_db`` and ``available_loss_db`` beside ``nf_db``, fails
       when ``nf_db`` is below what a passive ladder of that available loss
       makes at the corner's temperature, 1 + (L - 1) T / 290 K (at -20 C
       that is below L itself), and names the noise it leaves out.
     - ``make test``: the noise model against ``benches/blocks/ladder_ideal.sp``
       in ngspice for the first cut, the two-port 312 ps later, Z0 =
       70.7 ohm, and 312 ps with 0.45 ns phases, each within 0.05 dB
       (7.370, 5.649, 7.560 and 4.773 dB at 401 MHz from both). Noise
       figure equal to the available loss at 290 K, and the cold bound
       in both directions. ``noise`` at typical gives 6.22 dB against
       6.13 dB of available loss (schematic, 0.53 ns phases, 253 ps
       delay), while the transistor filter loses 8.01 dB there, so the
       estimate is low (README, Section 2). The real-number model against
       the same transient within 0.3 dB, with the two-port on the shunt
       instants and 312 ps later (``tests/test_model.py``).
   * - R18
     - Documents contradicted the record: the rejection budget and the
       synthesis values were said to hold, R9 named a 14 MHz design
       bandwidth, R8 claimed cover from a step that no climb makes, design
       note 5 gave gaps and widths that the phases bench does not, a test
       labelled values as a typical run that the bench never used, and
       documents cited a plan the project does not hold.
     - Misleads every later decision
     - Each corrected. Section 2 below gives the budgets against the first
       cut. Documents cite "Design of All-Passive Higher-Order CMOS N-Path
       Filters" or the project's own documents.
     - ``phases`` at all four corners for design note 5. The noise test's
       values are those of ``noise`` at typical.
   * - R19
     - Design notes 1, 2, 3, 8, 10 and 11 quoted figures from decks that
       were not kept.
     - Figures cannot be checked
     - Block benches under ``benches/blocks`` with make targets behind the
       figures that still matter. Every other scratch figure is marked as
       not reproducible in its note.
     - ``make blocks`` (``block-tsection``, ``block-preamp``,
       ``block-strongarm``, ``block-ladder``), run once on the schematics
       at typical.
   * - R20
     - On an eight-core machine loaded to about 10, CI ended failing after
       3680 s: the filter passed its 60-minute time-out at two corners and
       calibrate its 30-minute one at four.
     - Fails CI
     - Cut the cost (tone plan, step limits, the climbs' share) so that
       every bench stays under half its time-out at that load and CI
       within 30 minutes idle, never by longer time-outs.
     - ``calibrate`` and ``filter`` print ``time_points``: 36,843 against
       85,677 (43%) and 71,966 against about 161,000 (45%) at typical
       (design notes 13, 14 and 20, README). CI wall time in the README.
   * - R21
     - Turning the worse climb into the better, argmin into argmax, or
       dropping the start-code check leaves every calibrate test passing,
       and a climb that reaches the best code and steps off still scores 3.
     - Lets a failing row pass
     - A known-answer test of the calibrate figures in both orders, and a
       row that the climb ends on the notch code.
     - ``make test``: the calibrate figures from two climbs in both orders,
       a climb that steps off the best code, a notch near the top code,
       and missing or garbled files (``tests/test_calibrate.py``). Row
       ``calibration_end`` (``final_code_error`` at most 0) at typical.
   * - R22
     - ``bash tools/run.sh filter`` printed the figures and exited non-zero,
       because ``model_agreement`` is not measured until the model exists.
     - The main command fails
     - ``tools/run.sh`` exits 0 when the bench printed its figures and
       every unmet row stands in ``signoff/pending``, which it names, and
       non-zero when the bench printed no figures or an unmet row is not
       pending. ``make filter`` does the same.
     - ``bash tools/run.sh bench phases`` on a scratch copy of the project
       with two extra rows: exit 1 with neither pending, 1 with one,
       0 with both, and 1 with a deck that does not run.
   * - R23
     - The climbs end at code 11, the notch. At code 11 and typical the
       filter gave 27.8 dB of rejection against 30.8 dB at code 15, which
       the bench is written with.
     - Blocks the rejection row at the trimmed code
     - One trim offset chosen at typical (R12), every filter row taken at
       the notch plus that offset at every corner, and a design whose
       rejection does not hang on one code.
     - ``filter`` prints ``notch_position``, ``notch_code`` and ``code``
       (the notch plus ``TRIM_OFFSET``, 0) at every corner; ``make test``
       holds the bench's offset equal to the logic's (``tests/test_trim.py``).
       Codes at typical and the slow corners in design notes 18 and 20.
   * - R24
     - All three sections switch on the same instants with 0.51 ns phases.
       With ideal switches a two-port delay of 78 to 312 ps lowers the
       loss by 1.5 to 1.8 dB. On transistors, narrowed phases vary from
       0.27 to 0.45 ns across the corners when set by a weakened gate.
     - Costs loss and rejection margin
     - A two-port delay near an eighth of the period and narrower phases,
       with a width and a delay that do not scale with the corner as a
       gate race does, then a rebalance. The phases bench covers each
       section's overlap, width and delay at every corner.
     - ``phases`` prints the overlap, each phase's width, the two-port
       delay and width at every corner (design notes 16 and 20); the filter
       rows at every corner on the extracted core.
   * - R25
     - No leaf schematic has a wire. clkgen has 378 net labels, so the
       topology cannot be read.
     - Minor
     - Wires on each signal path, labels for supplies, phases and buses,
       and netlists unchanged but for net names.
     - Every leaf schematic redrawn with wires. netgen matched each new
       netlist with the old one, nine byte for byte; strongarm's two inner
       NAND nodes are now net1 and net2. The phases and startup figures and
       the two-port core's LVS were the same before and after.
   * - R26
     - The model bench's best code met rejection and S11 only. At ff_cold
       it named code 6, 19.3 MHz wide and centred at 403.0 MHz, and the
       trim gap of 2.44 dB was taken against a code the product may not
       use.
     - Misjudges trim_loss
     - The best code holds every filter row on the model: both
       rejections, S11, bandwidth 8 to 18 MHz and centre 396 to
       404 MHz. The bench keeps the table of every code.
     - ``tests/test_model.py`` (known-answer tables with unequal values on
       either side, a lowest-loss code that misses only the bandwidth,
       garbled tables); the model bench's ``code_table.txt`` at every
       corner; ``make plots`` draws it (design note 26).
   * - R27
     - Alternate phases differ in width at the slow corners (0.497 and
       0.473 ns at ss_hot), so the worst comb image is -21.8 dBc there.
     - Eats rejection and image margin
     - The cause lay in the clock path, not the latches: the latch clock
       buffer loaded pclk_b only, and the input buffer and splitter
       skewed the two clock falls. A load copy on pclk and a resized input
       buffer and splitter bring the four widths within 3.4 ps (design
       note 29). The last miss, -29.3 dBc at ss_hot, was the transient's
       floor at the image bin of a skirt tone 21.6 dB down, so the outer
       comb tones are at -20 dBm (design note 33).
     - Own rows phase_width_spread (phases bench) and comb_image (filter
       bench, image_dbc at most -30 dBc) at every corner; the filter
       bench prints every comb tone's image, the empty-bin floor and the
       drawn core's gate widths. The filter at 48% and 52% clock duty
       (``make filter-duty``) gave -21.0 and -19.5 dBc, so the duty range
       cannot hold the image row.
   * - R28
     - The drawn core coupled its paths by 0.17 to 0.30 pF, which cost
       about 2 dB of rejection at ss_hot.
     - Eats rejection margin
     - Each path's routes over its own units and grounded shields
       between neighbouring paths, at most 50 fF between path nodes.
     - ``make coupling`` prints the largest path-to-path capacitance of
       the extraction (21 fF). The rejection that the drawn core cost came
       from its drivers' 100 ps of extra two-port delay, now taken out of
       phase_delay (design notes 30 and 31); rejection at every corner on
       the extracted core (filter bench).
   * - R29
     - The notch was not the filter's best code: the best code lay 6, 0,
       1 and 2 codes below it at tt, ss_hot, ss_cold and ff_cold.
     - Blocks trim_loss
     - Re-synthesis with the parasitics: 28 nH coil, 225 um one-port
       switches, path capacitors of 58 and 29 units, the bank's fixed part
       at 28.3 um, a four-inverter phase delay, and a trim offset of -3
       (design notes 27 and 31).
     - trim_loss at every corner (model bench).
   * - R30
     - The noise estimate's ladder lost 6.18 dB at typical where the
       transistor filter lost 8.01 dB, and the estimate was 6.22 dB.
     - Understates noise_figure
     - The linear equivalent is built from the model's parameter file at
       the calibrated code and carries the model's loss at that code.
     - The noise bench prints its ladder loss beside the model's and
       fails when the estimate falls below its own available loss at the
       corner's temperature; ``tests/test_noise.py`` (design note 28).
   * - R31
     - The best code sat one code from a rejection miss at every corner,
       so a tie or a one-code error broke the rejection row.
     - Eats rejection margin
     - A window of three codes about the calibrated code, each holding
       every row within 0.5 dB of the best, and the notch within a
       quarter code of a code.
     - Own rows trim_window and notch_position (model bench) at every
       corner; rejection at every corner on transistors (filter bench).
   * - R32
     - A climb on the running filter's level at rf_out must resolve 0.23
       to 0.32 mV near its peak, and the pilot lies on its own image.
     - Would block calibration
     - Held: the calibration stays on the notch with the phases stopped.
     - Not applicable while it does.
   * - R33
     - Start codes far from the notch clip the preamplifier, so the two
       codes of a decision tie.
     - Would stop a climb early
     - Held: ties step on before the first agreed decision, turning at
       codes 0 and 31.
     - The logic bench and calibration_model climb from every start code.
   * - R34
     - The second band narrows below 8 MHz at the slow corners with C2
       fixed.
     - Would block the second band
     - Part of C2 switched by the band pin, or at least 9.7 MHz at the
       slow corners in the 400 MHz band.
     - Not applicable until the second band is built; the 400 MHz band
       now gives 12.3 MHz at ss_hot (filter bench, schematic core).
   * - R35
     - Six transistor calibrate runs of the running filter would cost 260
       to 430 core-minutes against CI's 240.
     - Would break CI's budget
     - Held: the transistor calibrate bench stays on stopped phases.
     - CI time in the README.
   * - R42
     - The first det_a hold after power-up read 10 to 516 mV high; a climb
       from the notch less three ended four codes low.
     - Breaks calibration
     - A 20-cycle wake.
     - Power-up calibrate climbs; front_end_wake; note 34.

2. Budgets against the first cut
================================

The table below sets the first budgets against the first cut on
transistors. Each figure of the first cut comes from the bench named beside
it, run on the schematic with ``signoff sim signoff/ankaline.toml BENCH``
or the make target given. The filter figures are at code 15 and are listed
in design note 9 and in "Ankaline", Section 2 (Results at typical).

.. list-table::
   :header-rows: 1

   * - Item
     - First budget
     - First cut
     - Held
   * - Rejection at 350 and 450 MHz
     - 41 to 44 dB
     - 30.8 dB at tt, 29.8 to 29.9 dB at ss (``filter``)
     - No
   * - Path capacitors C1 and C2
     - Synthesis values (114 and 57 pF)
     - 0.8 of synthesis, 91 and 45 pF (design note 9)
     - No
   * - Driver power
     - 2.6 mW
     - About 4.6 mW (design note 6), 8.85 mW for the whole phases bench
       at tt (``phases``)
     - No, within the 15 mW row
   * - Start-up of the divide-by-two
     - Four running phases within 20 ns (the specification's row)
     - 7.8 ns at tt (``startup``)
     - Yes
   * - T-sections
     - 100 ohm inverters
     - 0.68 dB between 50 and 200 ohm at the best code, 0.11 dB of it the
       coil (``make block-tsection``, typical)
     - Yes

The tone plan did not hold (R15). The DC bias of every node in normal
operation has no bench of its own and was not rerun.
