=============================
Ankaline design review record
=============================

1. Findings
===========

The plan was reviewed against the specification before any circuit was
designed, by readers who had no part in it. Each finding below was worked as
a concrete case. The table gives the failing case, its severity, the fix now
in the design, and the bench or row that covers it. Rows marked *waits* name
a part that is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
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
     - Equations (1) and (5) of the reference as printed give 6 dB for the
       two-port alone and diverge for ideal switches.
     - Blocks model agreement and noise
     - C_2port = N C2 / 2 = Ls / Z0\ :sup:`2`, and each section's harmonic
       loss from the network's admittance at 3f0, 5f0 and 7f0.
     - Model unit test and ``model_agreement``: *waits* for the model.
       The noise bench uses the N C / 2 equivalent now.
   * - R4
     - The four-path loss was budgeted at 3 dB and at 5.9 dB.
     - Eats most of the loss margin
     - The budget carries the range; the transistor run settles it.
     - ``insertion_loss`` at every corner. ``model_agreement``: *waits*.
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
     - ``trim_loss`` and ``input_match`` at the trimmed code: *waits* for
       the model.
   * - R8
     - Bias resistors on the off bank bits traded loss against settling.
     - Eats a third of the loss margin
     - No bias network. At the -15 dBm pilot no off bit turns on.
     - ``insertion_loss`` with the bank as drawn. ``calibrate`` margin at
       the 16 to 15 step.
   * - R9
     - A 12 MHz Butterworth has only -11 dB S11 at 396 and 404 MHz.
     - Eats the input match margin
     - Design bandwidth 14 MHz.
     - ``input_match`` and ``bandwidth``, every corner.
   * - R10
     - A fallback code hid a failed model.
     - Lets a failing row pass
     - The filter bench fails when a block run or the model fails.
     - A test that breaks the model's output: *waits* for the model.
       Until then the code is written in the bench and listed as pending.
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
     - ``trim_loss``: *waits* for the model.
   * - R13
     - The comparator runs on transistors only at typical. At ss, -20 C and
       1.62 V the follower output can sit below the latch's working range.
     - Blocks calibration at a slow corner
     - The model bench runs preamplifier, detector and comparator together
       at every corner with two neighbouring-code amplitudes in both
       orders, fails on a wrong or missing decision, and passes the
       measured offset to the model.
     - *waits* for the model bench.
   * - R14
     - Far from the notch the preamplifier clips, both held voltages are
       equal, the two orders disagree, and the climb stops at its start.
     - Blocks calibration from a far start code
     - Before the first agreed decision a tie steps on in one direction,
       reversing at the end codes, and the decision limit is raised.
     - ``calibrate``. The logic bench climbs from every start code:
       *waits*.

2. Checks that held
===================

The synthesis values, the T-sections as 100 ohm inverters, the DC bias of
every node in normal operation, the rejection and power budgets, the tone
plan with its S21 and S11 definitions, and the start-up of the
divide-by-two were recomputed and hold.
