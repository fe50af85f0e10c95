=================================
Havrix design review findings
=================================

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below is a fault shown by a worked case, with its severity, the
fix taken into the design and the test or run that covers it. A case that is
covered by a part not built yet says so. A second reading of the plan added
the cases R2.1 and R2.2, which were found by reading alone and are entered
here as they held for the plan. The figures in the failing cases are the
review's worked cases on the plan, not runs of this design; a figure of this
design names its run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 28 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ss_hot the first plan's tap-1 loop summed to 79 ps against 70 ps,
       and the even summer carried the error slicer as well as its data
       slicer, so it settled slower than the odd one and an h1 adapted on
       the even half over-corrected the odd half.
     - Breaks tap1_settle
     - Summer time constant of at most 5.5 ps at tt with the even half's
       loads, a single-stage SR latch driven by both StrongARM outputs, and
       a clocked dummy of the error slicer on the odd summer (a second
       error_slicer instance in the slice).
     - Bench ``tap1`` measures both halves at ss_hot and ss_cold and prints
       the worse; the model reads the settled tap-1 fraction per half from
       the same deck in the ``blocks`` and ``lane`` runs.
   * - DR2
     - With no noise every trim code gives a count of ones of zero or all,
       so a final check for half fails every good slicer, while a
       calibration that times out still finishes inside the 40 us rows.
     - Blocks training and makes the time rows dishonest
     - A trim is accepted when the counts at the final code and its
       neighbour lie on opposite sides of half, a search that ends at a range
       end with a one-sided count raises ``cal_timeout``, the model has
       seeded noise at its decisions, and a training time is printed only
       when no time-out flag is set.
     - Model tests with and without noise, the cannot-succeed case (offset
       beyond the trim range) whose time figure is left out, and a trim
       polarity fault. Logic bench cases ``noise_seeds``,
       ``timeout_offset_beyond_range`` and ``timeout_trim_polarity``.
   * - DR3
     - Each slice's word clock has its own phase, so a core clock divided
       from one slice samples other slices' words mid-change, and cycle
       limits counted on a strobe-derived clock hang when the strobe stops.
     - Blocks the byte lane
     - Logic on the controller clock, a Gray-pointer FIFO per slice, word
       clocks constrained at 0.6667 ns.
     - Logic bench cases ``random_word_phases`` and ``strobe_stopped``; the
       word-clock constraint belongs to the flow, not built yet.
   * - DR4
     - The first trim spanned only the slicer input pair's sigma, about 2.9
       sigma of the whole drawn chain, and a capacitive trim loses reach at
       ss_cold.
     - Breaks offset_residual
     - A 7-bit trim on a pair of its own tail, driven from an R-2R ladder
       that spans 0.40 VDD, sized by a one-device-at-a-time scan of the whole
       drawn chain (CTLE, summer, slicer). At tt it reaches about +-143 mV
       in steps of 2.2 mV on a data slicer (the scan's undrawn slice), about
       4.3 times the raw sigma of 32.9 mV that the offset bench gives at tt
       in the whole sign-off run closing 2026-12-20 (schematic); the error
       slicer's trim pair is 1.5 times larger, and that run's largest step,
       the error slicer's, is 3.2 to 3.7 mV over the corners. The plan's
       step of 2 mV or less is not kept: the residual row is met with the
       larger step (7.36 mV worst, ss_hot), and the step sets the smallest
       residual.
     - Bench ``offset`` at every corner prints the raw sigma, the raw
       maximum and the count of trims at a range end beside the residual.
   * - DR5
     - With the termination on and the line idle, the calibration short
       carries the termination current, and the switch drop is trimmed as
       if it were slicer offset.
     - Breaks offset_residual
     - Calibration with the termination off and the driver idle, so the pad
       settles to VREF through the CTLE's switch with no DC current.
     - Bench ``offset`` trims in that state and measures the residual
       through the real input path, switch open, pad driven from 50 ohm
       near VREF.
   * - DR6
     - On a run of zeros at ss the pad settles at 0.296 V, and a
       degenerated pair with current sources clips only on that side.
     - Degrades margin, risks model_agreement
     - Every stack checked at both ends of the received swing, the CTLE
       kept linear over it, and the model's pulse response built from
       pulses of both polarities.
     - Bench ``ctle`` prints the boost at both ends of the swing; the
       ``blocks`` and ``lane`` runs give the model rise and fall pulses.
   * - DR7
     - With rscale and cscale at 0.85 the degeneration zero and pole move
       up, so a top code of 6 dB at tt gives about 5 dB at ff.
     - Breaks ctle_boost_max
     - Top code placed for at least 6 dB at every corner, about 7 dB at tt,
       and the lowest code checked at ff and ss_hot.
     - Bench ``ctle`` at all four corners.
   * - DR8
     - The first CPU table left out the planted faults and repeated block
       measurements in every lane run, near 110 minutes on two cores.
     - Risks the CI time limit
     - Lane benches measure only what the model reads, in short decks;
       faults aim at short benches.
     - The ``blocks`` and ``lane`` runs print their CPU seconds.
   * - R2.1
     - The plan did not say which data bit the one error bit of a word
       belongs to. A deserialiser that returns the newest even bit's error,
       read by logic that assumes the first even bit, correlates each error
       with unrelated bits, so h1 and h2 get no drive. No bench compared eout
       with its bit.
     - Leaves the taps untrained on silicon
     - The word order is fixed: dout0 is the oldest bit, even bits sit on even
       indices, and eout is the error of the even bit in dout6, with the same
       latency, so d[n], d[n-1] and d[n-2] are dout6, dout5 and dout4 of the
       same word. The model's adaptation reads exactly that word.
     - The ``lane`` bench compares every eout with the sign of the even
       summer's output less the level at that bit's own clock instant and
       prints ``eout_mismatches``, held at zero by a row of the project's own
       configuration.
   * - R2.2
     - Adaptation could start on an idle line. With the termination on, every
       decision is one, so L, h1 and h2 rise together and then dither, which
       the completion rule takes for convergence, and adapt_done is raised
       with meaningless taps.
     - Reports a false training result
     - After calibration the sequencer holds until the controller asserts
       pattern-ready, with a time-out, and adaptation is accepted only while
       the received data shows PRBS7 activity (shares of ones and of
       transitions near half). Otherwise a flag is raised and no training time
       is given.
     - Model tests of an idle line and of a late pattern, and logic bench
       cases ``pattern_late`` and ``pattern_never``.
