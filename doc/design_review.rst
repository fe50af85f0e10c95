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
design names its run. The review of the first lane and of the revised plan
added DR9 to DR21, and the review of the lane with its logic flow added DR22
to DR30. Their failing cases are that review's runs and its worked cases on
the revised plan. DR23 to DR29 belong to later parts, and each says whether
it is built. The review of the fourth landing added DR31 to DR42. Their
failing cases are that review's short decks on the slicers and the clock
path at ss_cold, its own statistical eye, its Icarus testbenches of the FIFO
and the PRBS checker, and its reading of the RTL. DR31 to DR38 and DR42
belong to the margin and read-eye parts of the plan (section 8, items 6 and
7), which are not built yet.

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
       word clocks are constrained at 0.6667 ns in ``flow/constraint.sdc``,
       with the FIFO crossings bounded by one word period, and the flow
       routes the lean logic with no violation (design note 12.7). The
       FIFO's own margin against a drifting word clock is DR39's.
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
       residual. This trim was replaced by the 8-bit trim of DR18.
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
     - The ``blocks`` and ``lane`` runs print their CPU seconds. The two
       circuit faults rerun the ``ctle`` bench (about 17 CPU s in all) and
       the ``tap1`` bench (17 to 28 CPU s a corner in single-bench runs on
       a patched copy, design note 10.4), which took the place of the
       ``blocks`` bench (967 CPU s of block runs over four corners in the
       release run of 2026-12-21), the logic fault the ``logic`` bench
       (design notes section 10). The datasheet, section 9, records CI's
       CPU time. The layout's fault (``flow_word_clock_period``) is caught
       after the floorplan, before routing (design note 12.8).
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
   * - DR9
     - From the pad to the summer output the first lane's DC gain was -17 dB
       at ss_cold, with the summer tails in triode under a CTLE output
       common mode of 0.40 to 0.51 V, so the long channel's eye at the
       summer was 29 to 30 mV at the slow corners.
     - Breaks eye_height_slow
     - The CTLE's input divider goes 0.75 towards vdd, the follower's sink
       and the summer tails run from their own low-density bias, the
       common-gate stage carries a 300 ohm load, and the summer gains about
       1.7. Pad to summer DC gain -5.99 dB at ss_cold, least Vds less Vdsat
       65.7 mV over every tail at both swing ends (``ctle`` bench, design
       note 4.7).
     - Row ``eye_height_slow`` (bench ``lane`` at ss_hot and ss_cold); the
       ``ctle`` bench prints ``frontend_gain_dc_db`` and each tail's
       ``sat_margin_*`` at both ends of the swing.
   * - DR10
     - The top CTLE code left post-cursor 1 at 3.5 mV and post-cursor 2 at
       -2.6 mV at ss_cold, so sign-sign LMS adapted h1 to 1 or 2 codes and
       boost did the DFE's work.
     - Degrades margin and hides the technique
     - The CTLE code is chosen on the eye after the DFE as built (tap signs,
       steps, ranges and settled tap-1 fraction) with crosstalk and the
       stated noise. h1 now adapts to 4 to 9 codes. Post-cursor 2 stays
       negative (-1 to -4.5 mV), so tap-2 adapts to 0; a signed tap-2 would
       add at most about 6 mV of eye and was not built (design note 4.11).
     - The ``blocks`` and ``lane`` benches print ``dfe_on_eye_mv``,
       ``dfe_off_eye_mv``, ``tap1_mv``, ``post1_mv``, ``tap2_mv`` and
       ``post2_mv``.
   * - DR11
     - Only ``vrefn`` carried a wire load among the nets between blocks,
       and the error slicer had no ``wirefactor``, so doubling the wire
       loads moved the eye by at most 0.6 mV.
     - The wire-load rows measured less than they claimed
     - Every net of the doubled path in the slice top (summer outputs,
       decisions, the tap-1 crossing wires, ``e_even``) carries
       ``cwire*wirefactor``, every other net between blocks ``cwire``, and
       the error slicer's nets ``cwire*wirefactor`` (design note 6.15).
     - Rows ``prbs_long_wire2x`` and ``eye_height_wire2x`` (bench ``lane``
       at ``wirefactor`` 2) and ``tap1_settle_wire2x`` (bench ``tap1`` at
       ``wirefactor`` 2, slow corners). ``make wire-margins`` measures every
       margin at both wire loads and writes ``doc/wire_margins.rst``.
   * - DR12
     - The strobe receiver converted one side only and clk180 was clk0
       inverted, so a one-sigma shift on its one-fin replica moved the
       clk0-to-clk180 spacing by 13.6 ps, and no draw touched the clock
       path.
     - PRBS errors and eye width on silicon
     - A current-mode first stage of 512 fins a side, a second stage fed
       from both of its outputs, and the strobe receiver and delay line in
       the lane's mismatch draw. Over 20 draws at tt the spacing still lies
       outside +-3 ps of half a period on 8 draws (worst 6.24 ps, design
       note 6.14), so this budget of the plan is not met.
     - ``make clock-spacing`` (outside CI, 20 draws, recorded in design
       note 6.14); every lane run carries the drawn clock path. The missed
       spacing is on the open list.
   * - DR13
     - With the strobe idle the converter sat at its trip point with a gain
       of 320 V/V, so noise could clock the slicers, divider and
       deserialiser before the strobe started.
     - Undefined start-up and burst behaviour
     - The enable ``wck_en`` turns the receiver's tail off and parks every
       clock node at a rail; the logic raises it before calibration.
     - The ``blocks`` bench's idle deck (both pads at VDD with seeded noise,
       ``wck_en`` low) and project rows ``idle_strobe_edges`` (0 edges) and
       ``idle_strobe_supply`` (at most 100 uA); logic case
       ``strobe_stopped``.
   * - DR14
     - With other fixed draws the lane stopped in its block stage, because a
       fixed pad shift of +-100 mV was only about +-14 mV at the summer.
     - Breaks prbs_long on silicon
     - Every pad shift of the block stage is sized from the measured swing,
       gain and trim searches (``benches/sizing.py``, design note 3.12), and
       a second fixed draw runs the lane at ss_cold. The eye width's spread
       over draws came from a threshold not referred to the summer's level
       (design note 3.16), now mended.
     - Project row ``prbs_long_draw2`` (bench ``lane_draw2``); ``make
       draws`` (outside CI, four more draws and PRBS15, design note 3.14).
   * - DR15
     - A 10 mV supply step moved every clk0 edge by about 2.6 ps, and the
       estimate assumed no supply term.
     - Sampling phase error against a small margin
     - The estimate assumes 5 mV rms of supply noise and adds the clock
       path's measured sensitivity times that noise to its jitter (design
       note 6.13).
     - The ``blocks`` bench prints ``clock_ps_per_mv``,
       ``supply_noise_mv_rms`` and ``supply_jitter_ps_rms``.
   * - DR16
     - Closing the calibration switch on a line that sat at VDD moves VREF by
       about 167 mV with a 72 ns time constant, so the first search step
       decides during the transient.
     - Calibration time-outs on healthy slices
     - A settling wait of 750 controller cycles (1 us) after the switch
       closes and after the termination returns, in the logic and the
       model.
     - Logic case ``line_at_vdd``; with both waits cut to 10 cycles on a copy
       its slices raise ``cal_timeout`` (``rtl/README.rst``).
   * - DR17
     - With 1.6 to 1.9 mV of noise against a trim step of 2 to 3.7 mV, a
       strict opposite-sides rule refused about 4 % of error slicers.
     - Time-outs on healthy slices
     - A trim is also accepted when a count of the final pair lies within
       three binomial sigmas of half, in the logic and the model.
     - Logic cases ``noise_seeds`` and ``noise_more_seeds``.
   * - DR18
     - The plan sized the trim for a 20 mV sigma while the first lane
       measured 30 to 35 mV, and the front end's new gain amplifies the
       CTLE's and summer's offsets.
     - Breaks offset_residual
     - An 8-bit trim (centre 128) with the data slicers' trim pair at 40
       fins and the error slicer's precharge doubled. The least data-slicer
       range is 160 mV, 5.25 times the worst raw sigma, with steps of 1.27
       to 1.70 mV (design notes 8.4 and 8.5).
     - Bench ``offset`` at every corner and project rows
       ``offset_trim_step``, ``offset_trim_range`` and
       ``offset_trims_at_range_end``.
   * - DR19
     - A stage that takes the whole pad swing, sized at the mean input, has
       its tail at about -0.03 V when the gate falls to 0.296 V at ss_cold.
     - Linearity, offset and eye height
     - The divider towards vdd lifts the gate's low end to about 0.39 V at
       ss_cold, and the sink runs at about 3 uA a fin with its own bias, so
       its Vdsat is near 0.1 V.
     - The ``ctle`` bench's saturation margins at both swing ends and its
       gain ratios at the two ends.
   * - DR20
     - At the first lane's measured costs the revised plan's CI came to
       12,450 to 14,400 CPU s.
     - Risks CI's time limit on two cores
     - The offset bench puts the three slicers of a draw in one deck, the
       lane's time step is set by process from the start, the block runs'
       clock decks are shorter, and the block decks run under KLU or find
       their operating points by source stepping (design notes section 13).
       The offset bench at ss_cold (443 CPU s) and the block runs (189 to
       267 CPU s) stay over the plan's 400 and 150 CPU s, and the logic's
       flow, at 3,014 CPU s to global routing against 900, is kept out of
       CI until it routes.
     - ``time`` around ``.ci/run`` on a clean clone: 7,592 CPU s, 23.4
       minutes on 8 cores, in the closing run of 2026-12-20 before
       ``lane_short`` and the circuit faults, and 12,759 CPU s, 41.5 minutes
       with them (commit 3696dcc), and 10,574 CPU s, 33.2 minutes after
       the cuts of design notes section 13 (commit f5c5684, 2026-12-21),
       with the logic's flow left out, and 11,274 CPU s, 44.7 minutes with
       the lean logic's flow and its planted fault (commit 93714f9,
       2026-12-21), inside the plan's budget of about 18,000 CPU s on that
       machine; the wall time stays open. Every bench prints its CPU
       seconds.
   * - DR21
     - ``short_mode`` set before ``start`` turned the error slicer off
       through calibration, and a code written during adaptation left its
       loop open.
     - False time-outs
     - ``short_mode`` is a stored level that acts only in mission. The
       first fix held a code written during training until mission; the
       lean logic refuses it instead and sets a sticky status bit (DR30).
     - Logic cases ``writes_during_training`` and ``code_write_refused``.
       Bench ``lane_short`` writes ``short_mode`` in mission after the
       RTL's training on the short channel and drives the transistor slice
       with the lane's ports.
   * - DR22
     - One training engine a slice, each with its own phase machine,
       counters and code histories, and an asynchronous reset on every
       register, synthesised to 48,225 ASAP7 cells with 7,317 flip-flops
       and 5,779 tie cells. Pin access alone took 2,215 CPU s and the
       detailed router outgrew the machine's memory, so no layout routed.
     - Blocks the flow rows and the layout fault
     - One sequencer for the lane and one shared end-of-step unit,
       per-slice state only, synchronous reset outside the reset
       synchronisers and the FIFOs' write-side control, convergence with
       no stored history, at most 20,000 cells, 4,000 flip-flops and 200
       tie cells after the floorplan, and the flow within 3,500 CPU s and
       10 GB on the review's machine.
     - Bench ``flow`` in ``signoff/havrix.toml`` prints ``cells``,
       ``flip_flops``, ``tie_cells``, ``core_area_um2``, ``cpu_s`` and
       ``peak_memory_gb`` beside the eight flow rows, and the project rows
       ``flow_cells`` and ``flow_tie_cells`` hold the cell budgets. In the
       release run of 2026-12-21 09:48 UTC the lean logic gave 19,077
       cells, 3,143 flip-flops and 107 tie cells after the floorplan,
       routed with no violation and met every flow row in 5,981 CPU s and
       8.47 GB.
   * - DR23
     - At ff the data slicer's clock edge moves the summer output by about
       15 mV before the integration nodes split, inside the sampling
       aperture where the tap-1 bench, the model's settled fraction and
       the lane's eye are read.
     - Decisions near the threshold flip, and the ff figures are not what
       the slicer sees
     - Each slicer has a cascoded preamplifier between the summer and its
       StrongARM, which takes the kick, and the clock capacitors are gone
       (design notes 5.7 to 5.9).
     - The project row ``tap1_kick`` (at most 5 mV at every corner) on the
       tap1 bench, which reads the summer at the start of integration
       (design note 3.22), met with 1.15 to 2.36 mV (design note 5.7).
       ``make draws`` over eight draws at every corner (doc/draws.rst,
       tree 728dfd3): 33 runs without a stop or an error.
       The CI run of commit 31c5d4d then gave 16 errors in short-channel
       mode at ss_cold. The data slicer's threshold follows its clock
       edge, and the block runs' trim searches had used a slower one;
       they now clock the slicers through the delay line (design notes
       11.4 and 11.5).
   * - DR24
     - The strobe receiver's tail gate is fed through a device with 0.24 V
       of drive at ss_cold, so the first clock edge comes 1.07 ns after
       ``wck_en``.
     - Late start at the cold end
     - The tail gate takes nbias through an slvt PMOS of 8 fins with
       ``en_b`` on its gate. A local mirror was tried and not taken,
       because its tail current followed the supply and the clock path's
       supply sensitivity rose (design notes 6.20 and 6.21).
     - Project row ``clock_start`` (at most 0.6 ns at every corner) on the
       blocks bench's two strobe starts: 0.180 to 0.379 ns at the four
       corners and 0.326 ns at ss with 0.735 V and 0 C (design note 6.24).
   * - DR25
     - The parked divider's nodes float to 0.21 to 0.42 V at ff with
       0.665 V and 105 C, and each start picks one of four word phases.
     - Idle current and a word phase that training does not set
     - The divider takes ``wck_en`` and holds q1 and q2 at ground while it
       is low, so every node sits at a rail (design note 6.23).
     - Project rows ``idle_strobe_edges`` and ``idle_strobe_supply`` at
       every corner, and at the crossed corner in a ``signoff sim`` run of
       the blocks bench with ``--at`` (0 edges, 41.1 uA), and
       ``word_phase_restart`` (no start with another word phase) on the
       blocks bench's two strobe starts at every corner (design note 6.24).
   * - DR26
     - The tap-1 bench drives each summer from its own ideal source and
       clocks, not the slice's shared CTLE output and clock drivers.
     - The tap-1 row can pass while the slice is slower
     - Built. The tap1 bench drives the pad and times tap-1 on the slice's
       own CTLE output, summers, slicers, wire capacitors and the delay
       line's clock drivers, and reads each summer 10 ps before its clock's
       50 % crossing (design note 3.22).
     - The rows ``tap1_settle``, ``tap1_settle_wire2x`` and
       ``tap1_settle_typical_fast`` on the new bench, met at every corner on
       2026-12-21 (25.4 to 37.0 ps with the first slicers, 20.4 to 28.7 ps
       with the preamplifiers), beside the old bench's figures (design notes
       3.22 and 5.7).
   * - DR27
     - On other mismatch draws 11 to 15 of 24 to 30 error bits disagree
       with the check's level, which is taken far from the lane's trim
       code.
     - The error slicer is unchecked on every draw but one
     - The error slicer's threshold is searched on the summer output at the
       lane's own trim and level codes, and each error bit is checked
       against it (design note 3.20).
     - Project rows ``eout_bit_order`` and ``eout_checked`` on every lane
       run, and ``eout_bit_order_draw2`` and ``eout_checked_draw2`` at
       ss_cold. On 2026-12-21 no error bit disagreed in the lane at tt
       (0 of 29) or at the second draw at ss_cold (0 of 31).
       ``make draws`` prints the eout figures of every draw: on tree
       728dfd3 1 to 6 error bits disagree on seven runs of draws 4, 5
       and 6, on the open list (design note 11.6).
   * - DR28
     - Mismatch draws follow netlist order, so a device added to one cell
       moves every later draw.
     - Design fixes are refused for the wrong reason
     - Each device's draw is keyed by the seed and its instance path
       through SHA-256 (design note 3.19).
     - Unit tests in ``tests/test_benches.py`` (an added device moves no
       other draw, the sigma, both copies of a cell). ``make draws`` runs
       the lane over eight draws at every corner, recorded in
       doc/draws.rst (2026-12-21, tree 728dfd3); its misses are on the
       open list.
   * - DR29
     - About twenty unregulated CMOS stages give the clock path 0.14 to
       0.52 ps/mV, and the clk0-to-clk180 spacing is off by up to 6.24 ps
       over 20 draws.
     - The lane would not hold 1e-12 at the slow corners
     - Beyond the specification, after DR22 to DR28.
     - Not covered yet. The stretch timing-margin row, missed and printed.
   * - DR30
     - The revised logic's per-slice state came to about 26,000 cells
       against a first budget of 16,000, tie cells appear only at the
       floorplan's tie-fanout repair, refusing every write during training
       refused ``pattern_ready``, and a convergence rule that counts
       reversals never converges a code held at a range end.
     - False time-outs and a budget that fails by construction
     - One shared end-of-step unit, 20,000 cells and 200 tie cells counted
       after the floorplan, only code writes refused, ``start`` and
       ``pattern_ready`` always taken, ``short_mode`` acting only in
       mission, and convergence as a 2-LSB band kept for 16 steps with a
       step held at a range end counting as kept.
     - Bench ``flow``'s cell, tie-cell, CPU and memory figures. Logic
       cases ``code_write_refused``, ``retrain_from_short_mode`` and
       ``h2_held_at_zero``, and the reset test with every output known.
   * - DR31
     - The cascode gates sit at a fixed 0.87 VDD, so at ss_cold the
       preamplifier pair has about 0.09 V across it at the summer's common
       mode. The data slicer's preamplifier gives 0.95 to 1.80 and the error
       slicer's about 1.06 against 1.7 to 2.3 in the cell, and the latch's
       offset reaches the summer multiplied.
     - Raw offset spread and every threshold term behind the preamplifier
       enlarged
     - The cascode bias follows the summer's common mode through a replica,
       for a gain of at least 2 at the trained tap codes at every corner.
     - Not built (the plan, section 8, item 6). A slicer deck printing the
       least preamplifier gain at the trained codes, held as a row at every
       corner.
   * - DR32
     - With one latch NMOS shifted by 21 mV at ss_cold the threshold at the
       summer is -109.5, -72.6 and -41.7 mV for clock edges of 10, 24 and
       50 ps, and ``err_en`` changes clk0's load. Trims found with the
       bench clock's 37 ps edge missed on the delay line's 8.6 ps edge.
     - A trim holds only at the clock edge it was found with
     - The gain of DR31, the latch sized with it, and clk0's edge the same
       in both modes.
     - Not built (the plan, section 8, item 6). Rows for the threshold move
       over ±2 ps around the lane's own edge with a one-sigma latch draw,
       and for clk0's edge with ``err_en`` high and low, at every corner.
   * - DR33
     - At ss_cold the data slicer's threshold moves by 10.4 mV with its
       previous decision at a 10 ps edge (17.2 mV at 0.544 V), and the
       error slicer's by 9.2 mV.
     - A data-dependent threshold that neither the trim nor the model sees
     - The gain of DR31 and a harder reset of the latch, the rest carried
       by the model as a decision-dependent offset.
     - Not built (the plan, section 8, item 6). A row for the move with the
       previous decision (at most 3 mV at a 10 ps edge) at every corner,
       and the eout figures of every draw in ``make draws``.
   * - DR34
     - The error slicer's level code 26 reaches about 58 mV at a common mode
       of 0.4365 V and 74 mV at 0.49 V at ss_cold, since the preamplifier's
       gain falls with the common mode.
     - The adapted level and taps follow the tap codes
     - DR31's gain, with the level step measured at the trained tap codes.
     - Not built (the plan, section 8, item 6). The gap between the block
       runs' and the lane's error-slicer thresholds printed by the lane
       bench, and the eout figures of every draw.
   * - DR35
     - The odd half's dummy error slicer draws about 171 uA and clocks its
       StrongARM, about 0.01 pJ/b of 0.3555 pJ/b at tt.
     - Minor, energy
     - Only the dummy's preamplifier input pair is kept to load the odd
       summer, and its StrongARM is parked.
     - Not built (the plan, section 8, item 6). Energy per bit at tt and the
       tap-1 figures of both halves.
   * - DR36
     - At ss_cold the model's margin is 0.099 UI with 2.54 ps rms of jitter,
       most of it the clock path's 0.497 ps/mV times 5 mV rms of supply
       noise. Without the supply term it is 0.201 UI.
     - Stretch timing margin missed at both slow corners
     - The clock path from the strobe pads to the slicer clocks at 0.2
       ps/mV or less at every corner.
     - Not built (the plan, section 8, item 6). A row for the clock path's
       ps/mV at every corner, and the stretch timing-margin row.
   * - DR37
     - Windows judged per half measure the same because of tap-1, a binary
       search over 2.3 UI of delay joins two eyes and puts ``dly`` outside
       both, the read-eye phase and a second adaptation take training to
       33 to 41 us, and the slicer and trained-point rows as first written
       cannot be met by a correct design.
     - New rows that a correct design or search would fail
     - Both halves judged together, the passing run that holds the start
       kept and its edges bracketed, 28 steps within phase budgets, the
       gain and latch sized together, and the trained point held within
       0.08 UI of each half's eye centre.
     - Not built (the plan, section 8, items 6 and 7). The read-eye logic
       cases of the plan, section 7, the training rows from ``wck_en`` to
       mission, and the slicer and trained-point rows at every corner.
   * - DR38
     - The estimate's threshold is in the slicer's coordinates while the
       eye is in summer volts (12.3 mV off centre at ss_cold), its jitter
       is cut at 5 sigma, and the crosstalk records carry the victim's
       tail.
     - The stretch row's figure is wrong in both directions
     - The threshold in the lane bench's coordinates, the jitter taken to
       at least 8 sigma with no renormalisation, and crosstalk records free
       of the victim's tail.
     - Not built (the plan, section 8, item 6). Unit tests of the threshold,
       the jitter weights (a wall at 6 sigma gives 0.5 Q(6)) and a silent
       aggressor, and the stretch row at every corner.
   * - DR39
     - The read side started at half full, so the write side saw 7 of 8
       entries. With 150 ps on each pointer crossing, a word-clock move of
       700 ps after lock dropped one pair at 6 of 20 phases with nothing
       flagged.
     - Silent loss of every later bit
     - The read side starts at two pairs stored, and a write into a full
       FIFO sets a sticky overflow bit that raises the slice's flag.
       ``start`` walks the read pointer back to the two-pair start.
     - Logic cases ``fifo_word_clock_drift`` (transport delays of 150 to
       600 ps on the pointer crossings, ±700 ps of drift after lock, no
       pair dropped in 36 runs, where a copy of the old FIFO dropped one in
       24) and ``fifo_overflow_flagged`` (the flag in each phase, and the
       recovery after ``start``), design notes 15.1 and 15.4.
   * - DR40
     - Once locked, the PRBS checker never seeded again: one bit removed
       after lock left ``prbs_lock`` high while the count saturated at
       65,535.
     - A slipped bit reads as a dead link
     - The checker drops lock and seeds again after 8 cycles in a row with
       at least 3 of 16 bits wrong, and sets a sticky relock bit. A
       majority never meets a slip, because any 16 bits of PRBS7 hold 3 to
       11 ones.
     - Logic case ``prbs_bit_slip_relock`` (65 errors for a slipped bit, 65
       for a lost pair, bound 81), design note 15.2.
   * - DR41
     - The trim search has no redundant step, so one count misjudged near
       half can end it on a one-sided pair, which the rule refused: 0.12 to
       0.44 % of healthy data slicers and up to 0.48 % of error slicers.
     - 3 to 10 % of lanes lose a slice to ``cal_timeout``
     - A one-sided final pair moves one code toward half and counts again,
       at most three times, and is refused at a range end or after the
       third move, so that a trim of the wrong polarity cannot hold the
       lane. The bound departs from the plan's refusal only at a range end,
       at a refusal probability of at most 4.1e-7 a healthy slicer.
     - Logic cases ``trim_search_sweep`` (0 of 6,656 searches refused,
       bound 2, against 16 with the old rule), ``trim_recorded_one_sided``,
       ``trim_walk_kept_codes`` and ``timeout_trim_walk_bound``, design
       note 15.3.
   * - DR42
     - ``adapt_done`` and the unit's convergence state are cleared only by
       ``start``, no settling wait follows a ``dly`` step, and the checker
       runs only in mission with a count shared with the ones count.
     - A read-eye phase or second adaptation would do nothing or measure
       the wrong code
     - Every code change is followed by a settling wait that flushes the
       FIFO, a second adaptation clears ``adapt_done``, the convergence
       state and the votes, and the checker counts errors in training.
     - Not built (the plan, section 8, item 7). The read-eye and
       second-adaptation logic cases, one of which must move a code.
   * - DR43
     - A line held by the DRAM in calibration drags VREF through
       ``cal_short`` and moves every trim.
     - Residual offset over its limit
     - The DRAM leaves the line undriven until ``cal_done``
       (datasheet, section 4.1).
     - Not simulated; a requirement on the DRAM.
