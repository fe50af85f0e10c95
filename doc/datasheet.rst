=====================================
Havrix read-receiver slice datasheet
=====================================

Havrix is the read-receiver slice of a GDDR-style DRAM interface. One slice receives a 12 Gb/s
single-ended NRZ data line and a forwarded 6 GHz strobe on ASAP7 FinFETs at 0.7 V ±5 %, from 0 to
105 °C. The receiver is a half-rate direct-feedback DFE with two taps, whose taps and error level
are adapted by sign-sign LMS after the offset of every slicer has been trimmed. Eight slices form a
byte lane, and the lane's logic trains them on the controller's 750 MHz clock and delivers 16 bits
a slice a cycle. The slice is a pre-layout design of hand-written transistor netlists on the kit's
predictive models. Its channels are the project's own models, and no compliance with a standard is
claimed.

Every measured figure in this datasheet names its run and says whether it comes from the model,
the schematic, the logic or the layout. The tables of sections 4, 6, 8, 9 and 11 between the comments
marked as generated are written by ``make datasheet`` from the committed sign-off record and the
open list, and are not edited by hand.

1 Description
=============

1.1 Slice
---------

The data pad carries 250 fF of pad and ESD load and is terminated to its own supply ``vddterm`` by
a register-coded termination. A pseudo-differential CTLE compares the pad with the reference VREF
and adds a register-set boost. Each half of the DFE has a current-mode summer that adds the CTLE
output to two feedback terms: tap 1 from the latched decision of the other half and tap 2 from its
own, both fed straight into the summer with no retiming. A StrongARM slicer with a one-stage SR
latch and an 8-bit offset trim decides each half. One error slicer on the even half compares the
summer output with an adaptive level, and a clocked dummy of it loads the odd summer, so both
halves see the same load and kickback. A 1:8 deserialiser hands 8 data bits and the error bit to
the logic on a 1.5 GHz word clock.

The forwarded strobe is terminated and converted to CMOS from both of its inputs. A 6-bit
switched-load delay line places the sampling clocks clk0 and clk180, and a divider makes the
3 GHz and 1.5 GHz clocks of the deserialiser. While ``wck_en`` is low the clock path is parked at a
rail and the divider is held in reset, so an idle or absent strobe cannot clock the slicers, the
divider or the deserialiser, and every start of the strobe gives the same word phase.

The blocks of the slice are listed below. Each is one SPICE subcircuit, and ``cells/rx_slice.sp``
joins them.

================  =========================  ====================================================================
Block             Cell                       Function
================  =========================  ====================================================================
Termination       ``cells/termination.sp``   five binary PMOS-switched legs to ``vddterm``, 50 Ω
Reference         ``cells/vref.sp``          6-bit divider, 0.60 to 0.85 VDD
Bias              ``cells/bias.sp``          resistor-referenced NMOS bias
CTLE              ``cells/ctle.sp``          pad against VREF, 3-bit boost, calibration switch
Summer (2)        ``cells/summer.sp``        gain about 1.7, tap-1 (6-bit) and tap-2 (5-bit) DACs
Data slicer (2)   ``cells/slicer.sp``        cascoded preamplifier, StrongARM, one-stage SR latch, 8-bit trim
Error slicer (2)  ``cells/error_slicer.sp``  data slicer with a 6-bit level pair, clock gated by ``err_en``, a dummy on the odd half
Strobe receiver   ``cells/strobe_rx.sp``     50 Ω terminations, differential to CMOS, parked by ``wck_en``
Delay line        ``cells/delay_line.sp``    14 loaded inverter stages, 6-bit code, clk0 and clk180
Divider           ``cells/divider.sp``       3 GHz and 1.5 GHz clocks, reset while ``wck_en`` is low
Deserialiser      ``cells/deserialiser.sp``  1:8 with the error bit, outputs for 10 fF of pin and wire
================  =========================  ====================================================================

1.2 Byte-lane logic
-------------------

The logic in ``rtl/`` is synthesisable SystemVerilog, one module a file, with ``havrix_lane`` as
its top. Each slice's words enter a FIFO in their own word-clock domain, paired into 18 bits (16
data bits and two error bits), through Gray-coded pointers and two-stage synchronisers. The
controller clock reads one pair a cycle, which is the last 2:1 step to 16 bits. A slice's write
side starts only after 16 word clocks, and its read side once two pairs are stored, so a slice
whose strobe is absent stays empty and never returns stale words. A write into a full FIFO is
dropped and sets the slice's sticky ``fifo_overflow`` bit, which in training also stops the slice
with the flag of its phase. ``start`` clears the bit and recentres every FIFO. Its read side steps
its pointer forward, one bit of the Gray code a cycle, until at most two pairs are stored, and then
starts again at two pairs, so a FIFO that overflowed trains from its normal occupancy. The register
block, the lane's sequencer with its shared end-of-step unit and each slice's own codes,
calibration, adaptation and the PRBS7 generator and checker run on the controller clock, and every
cycle limit counts controller cycles, so a stopped strobe ends in a time-out and never a hang.

The crossing's occupancy at its worst phase is given below, from the logic case
``fifo_word_clock_drift`` of the run ``python3 benches/logic.py --out build/logic`` on commit
6021d43 (logic, 36 runs of six seeded starting phases, crossing delays of 150, 300 and 600 ps and a
drift of the word clock's phase by +700 ps and -700 ps after lock). No pair was dropped in any run.

====================  ==========================================  ======================================
Crossing delay        Most entries seen stored by the write side  Least seen stored by the read side
====================  ==========================================  ======================================
150 ps and 300 ps     6 of 8                                      2
600 ps                7 of 8                                      2
====================  ==========================================  ======================================

In the case ``fifo_overflow_flagged`` of the same run, a word clock 3 % fast dropped 7 pairs in
each of three phases. After the ``start`` that followed, the write side saw at most 5 of 8 entries
stored, no pair was dropped, and the PRBS7 checker locked with no error.

In each word ``dout0`` is the oldest bit, even bits sit on even indices, and ``eout`` is the error
sample of the even bit in ``dout6``. Adaptation therefore reads d[n], d[n-1] and d[n-2] as
``dout6``, ``dout5`` and ``dout4`` of one word.

2 Pins
======

2.1 Slice
---------

The pins of ``rx_slice`` are listed below. Every code pin is a static CMOS level written by the
logic on the controller clock, and changes only between phases of training or by a register write
in mission.

=========================  =========  =====  ==================  ===============================================================
Pin                        Direction  Width  Clock domain        Meaning
=========================  =========  =====  ==================  ===============================================================
``dq``                     in         1      12 Gb/s data        data pad, 250 fF
``wckp``, ``wckn``         in         2      6 GHz strobe        forwarded strobe pads, 250 fF each, 50 Ω to ``vddterm``
``odt[4:0]``               in         5      static              termination legs, each on while its bit is low: code 31 is off, code 0 all legs on
``vref_code[5:0]``         in         6      static              reference, rising with the code from 0.60 to 0.85 VDD
``ctle_code[2:0]``         in         3      static              CTLE boost, code 0 lowest, code 7 highest
``cal_short``              in         1      static              high ties the data pad to VREF for offset calibration, with the line undriven
``h1[5:0]``, ``h2[4:0]``   in         11     static              tap-1 and tap-2 weights of both summers
``tap_en``                 in         1      static              high powers the tap DACs
``trim_even[7:0]``         in         8      static              even data slicer trim, centre code 128
``trim_odd[7:0]``          in         8      static              odd data slicer trim, centre code 128
``trim_error[7:0]``        in         8      static              error slicer trim (and its dummy's), centre code 128
``level[5:0]``             in         6      static              error slicer level, rising with the code
``err_en``                 in         1      static              high enables the error slicer and its dummy
``wck_en``                 in         1      static              high enables the strobe receiver, low parks the clock path and resets the divider
``dly[5:0]``               in         6      static              strobe delay, placing clk0 and clk180
``dout[7:0]``              out        8      ``clk_word``        deserialised word, ``dout0`` oldest, even bits on even indices
``eout``                   out        1      ``clk_word``        error sample of the even bit in ``dout6``
``clk_word``               out        1      1.5 GHz             word clock, of unknown phase against the controller clock
``vdd``                    supply     1                          0.7 V ±5 %
``vddterm``                supply     1                          supply of the data and strobe terminations, outside the energy per bit
``vss``                    supply     1                          ground
=========================  =========  =====  ==================  ===============================================================

2.2 Byte-lane logic
-------------------

The ports of ``havrix_lane`` are listed below. A bus of the eight slices is packed with slice 0 in
its lowest bits (``trim_even`` of slice s is bits 8s+7 to 8s). ``TRIM_BITS`` is 8. Every output is
a register, so the static levels to the slices never glitch.

========================================================  =========  =================  ============  ============================================================
Port                                                      Direction  Width              Clock domain  Meaning
========================================================  =========  =================  ============  ============================================================
``clk``                                                   in         1                  own           controller clock, 750 MHz
``rst_n``                                                 in         1                  async         reset, asserted low, released on the clock in every domain
``word_clk``                                              in         8                  own           each slice's word clock, 1.5 GHz
``dout``                                                  in         8 x 8              ``word_clk``  each slice's word
``eout``                                                  in         8                  ``word_clk``  each slice's error bit
``odt``, ``vref_code``, ``ctle_code``, ``dly``            out        5, 6, 3, 6 x 8     ``clk``       register-set codes, odt 31 in calibration, ctle_code 0 in short-channel mode
``trim_even``, ``trim_odd``, ``trim_err``                 out        8 x 8 each         ``clk``       slicer trims, 128 after reset, found by calibration
``h1``, ``h2``, ``level``                                 out        6, 5, 6 x 8        ``clk``       tap and level codes, found by adaptation
``cal_short``, ``tap_en``, ``err_en``, ``wck_en``         out        8 each             ``clk``       static controls, all low after reset
``reg_addr``, ``reg_wdata``, ``reg_write``                in         8, 16, 1           ``clk``       register port, one access a cycle
``reg_rdata``                                             out        16                 ``clk``       read data, one cycle after the address
``rx_data``                                               out        16 x 8             ``clk``       received bits in mission, oldest at bit 0
``rx_valid``                                              out        8                  ``clk``       one valid a slice, high in mission on each cycle that delivers a pair
========================================================  =========  =================  ============  ============================================================

3 Register map
==============

Each slice has a block of 16 addresses at 16·s, with ``reg_addr[7]`` low, ``reg_addr[6:4]`` the
slice and ``reg_addr[3:0]`` the offset. A write to address 0x80 writes the control register of every
slice at once. Addresses with ``reg_addr[7]`` set, and offsets 0xE and 0xF, read 0. Every register
is on the controller clock and is reset by ``rst_n``. The registers of slice s are listed below.

==========  ====================================  =====  =====  ========  =============================================================================================
Offset      Field                                 Width  Reset  Domain    Meaning
==========  ====================================  =====  =====  ========  =============================================================================================
0x0         ``odt``                               5      0      ``clk``   termination code, read, written outside training
0x1         ``vref_code``                         6      0      ``clk``   reference code, read, written outside training
0x2         ``ctle_code``                         3      0      ``clk``   CTLE code, read, written outside training
0x3         ``dly``                               6      0      ``clk``   strobe delay code, read, written outside training
0x4         ``trim_even``                         8      128    ``clk``   read, written outside training, loaded by calibration
0x5         ``trim_odd``                          8      128    ``clk``   read, written outside training, loaded by calibration
0x6         ``trim_err``                          8      128    ``clk``   read, written outside training, loaded by calibration
0x7         ``h1``                                6      0      ``clk``   read, written outside training, loaded by adaptation
0x8         ``h2``                                5      0      ``clk``   read, written outside training, loaded by adaptation
0x9         ``level``                             6      0      ``clk``   read, written outside training, loaded by adaptation
0xA bit 0   ``start``                             1      0      ``clk``   pulse: restarts the training of the whole lane from any phase, reads 0
0xA bit 1   ``pattern_ready``                     1      0      ``clk``   level: the DRAM sends PRBS7, started after ``cal_done``, and the slice may leave the pattern wait
0xA bit 2   ``short_mode``                        1      0      ``clk``   level: short-channel mode, acts in mission only
0xA bit 3   ``prbs_loopback``                     1      0      ``clk``   level: the checker takes the lane's PRBS7 generator
0xA bit 4   ``prbs_inject``                       1      0      ``clk``   pulse: inverts one generated bit, reads 0
0xB bit 0   ``cal_done``                          1      0      ``clk``   read only, the three trims were accepted
0xB bit 1   ``cal_timeout``                       1      0      ``clk``   read only, strobe or calibration ended without accepted trims
0xB bit 2   ``adapt_done``                        1      0      ``clk``   read only, adaptation converged
0xB bit 3   ``adapt_timeout``                     1      0      ``clk``   read only, pattern wait or adaptation ended without convergence
0xB bit 4   ``prbs_lock``                         1      0      ``clk``   read only, the checker has locked
0xB bit 5   ``write_refused``                     1      0      ``clk``   read only, a code write was refused in training; cleared by ``start``
0xB bit 6   ``fifo_overflow``                     1      0      ``clk``   read only, a word pair was dropped at a full FIFO; cleared by ``start``
0xB bit 7   ``prbs_relock``                       1      0      ``clk``   read only, the checker lost lock to a slipped bit or a lost pair; cleared by ``start``
0xB 10:8    phase                                 3      0      ``clk``   read only: 0 idle, 1 strobe, 2 calibration, 3 pattern wait, 4 adaptation, 5 mission, 6 stopped
0xC         ``prbs_errors``                       16     0      ``clk``   read only, wrong bits since the first lock, saturating; reads 0 outside mission
0xD         ``train_cycles``                      16     0      ``clk``   read only, the lane's controller cycles from the start of calibration to the end of adaptation, saturating
==========  ====================================  =====  =====  ========  =============================================================================================

One sequencer trains the eight slices together, so the lane is in training from the strobe phase
to the end of adaptation, whatever the state of each slice. A code write (offsets 0x0 to 0x9) in
training is refused, leaves the register unchanged and sets that slice's ``write_refused``. The
control register is always written, so ``pattern_ready`` ends the pattern wait and ``start`` acts in
any phase. A ``start`` bit written to any slice's control register, or to 0x80, restarts the whole
lane. A write is masked to the field's width. A write to the control register sets all five bits,
so ``pattern_ready``, ``short_mode`` and ``prbs_loopback`` must be written again with each
``start``. A slice with a time-out flag reads phase 6 and holds its codes while the others go on.
``train_cycles`` is the same for every slice and is the training time of each slice that ends with
``adapt_done`` and no time-out flag.

4 Training
==========

4.1 Sequence
------------

One sequencer steps the eight slices through the phases together. A write of ``start`` puts the
lane into the strobe phase from any phase, clears every slice's flags and raises ``wck_en``, which
stays high until reset. A phase ends when every slice without a time-out flag has reached its goal,
or at the phase's limit, where each slice that has not reached it raises the flag of the table. A
slice with a flag holds its codes, drops ``cal_short``, ``tap_en`` and ``err_en``, reads phase 6,
and the others go on. The phases are listed below.

==============  ================================================================  ===================================================  ======================================  ==================
Phase           Slice state                                                       Goal of a slice                                      Limit (controller cycles)               Flag on time-out
==============  ================================================================  ===================================================  ======================================  ==================
Strobe          ``wck_en`` high, FIFO filling                                     its FIFO holds two pairs and reads                   1,024                                   ``cal_timeout``
Calibration     odt 31, ``cal_short`` and ``err_en`` high, taps and level at 0,   three trims accepted (``cal_done``)                  9,690 with no walk, at most 12,660      ``cal_timeout``
                the DRAM's data line undriven
Pattern wait    codes from the registers, ``tap_en`` and ``err_en`` high          an active 512-bit window with ``pattern_ready``      750 + 48 windows (2,766)                ``adapt_timeout``
Adaptation      as the pattern wait, level, h1 and h2 from the LMS loop           every code kept within its band for 16 steps         192 steps, or 16 idle steps in a row    ``adapt_timeout``
Mission         codes from the registers, PRBS7 checker running                   ``start`` again                                      none                                    none
==============  ================================================================  ===================================================  ======================================  ==================

Every step ends with a unit stage of ten cycles, in which one shared end-of-step unit takes each
slice's counts in turn and writes back its next trim, its code moves and its convergence. A search
step is a unit stage, 64 settling cycles and 256 counted pairs (330 cycles). A window of the
pattern wait is 32 counted pairs and a unit stage (42 cycles), and a step of adaptation the same,
with 16 settling cycles before the count whenever a code of any slice moved in the last unit stage.

Calibration and the pattern wait each begin with a settling wait of 750 cycles (1 µs), because
closing the calibration switch on a line that sat at VDD dumps the line's charge onto VREF, and
the termination's return moves the pad again.

Calibration searches the even, odd and error slicers in turn with the pad input shorted to VREF.
A step sets the code under test, waits 64 cycles and counts ones over the next 256 pairs: 8 data
bits a pair (2,048, half 1,024) or the 2 error bits of a pair (512, half 256). Eight steps of
successive approximation find the highest code whose count lies above half. A ninth step counts the
other code of the final pair (the code found and the next one up), or the top code again at the top
of the range. The pair of codes is accepted when their counts lie on opposite sides of half, or
when either count lies within three binomial sigmas of half (67 for a data slicer, 33 for the error
slicer), and the code whose count lies nearer half is kept (the lower on a tie).

A pair whose counts lie on one side of half, which one count misjudged near half earlier in the
search can leave, moves one code toward half and counts that code in another step, and the new pair
is judged by the same rule. The lane takes such a step only while the pair of some slice walks, at
most three after the ninth, and every slice whose pair was accepted keeps its code. A pair still
one-sided at a range end or after the third walk is refused and raises ``cal_timeout`` at once. A
healthy slicer whose count moves 0.5 to 4 binomial sigmas a code is then refused with a probability
below 5e-7. Calibration takes 750 + 3 × (10 × 10 + 9 × 320) = 9,690 cycles (12.9 µs) when no pair
walks, and each walk step adds 330 cycles (0.44 µs), up to 12,660 cycles (16.9 µs).

A 512-bit window (32 pairs) is active when its count of ones lies between 192 and 320 and its count
of transitions between neighbouring bits between 192 and 319. An idle line gives all ones and is
never active, so adaptation cannot start or converge on it.

Adaptation takes a vote from each word whose ``dout6`` is one, with s = +1 when ``eout`` is one and
-1 otherwise: the level by s, h1 by s times d[n-1] (``dout5``) and h2 by s times d[n-2]
(``dout4``), each bit taken as +1 or -1. A step is one window of 32 pairs. At the end of an active
step each code whose accumulator has reached 16 in magnitude moves one LSB towards its sign (held
at 0 and at its top code, 63 for the level and h1, 31 for h2). An inactive window clears the
accumulators. Each code keeps a band of three codes (2 LSB), stored as its place in the band, and
a code that leaves its band gets a new one centred on it. A slice ends with ``adapt_done`` when
every code has stayed within its band for 16 active steps in a row. A code held at a range end
stays within its band, so h2 held at 0 against a negative second post-cursor converges.

In mission the PRBS7 checker (x^7 + x^6 + 1) seeds itself from the last seven received bits,
predicts every following bit from its own register so that one wrong bit counts once, sets
``prbs_lock`` after 64 error-free cycles and counts wrong bits in ``prbs_errors``. Before lock an
error seeds it again. Once locked, it drops lock, seeds again and sets ``prbs_relock`` after 8
cycles in a row with at least 3 of their 16 bits wrong. A slipped bit or a lost pair makes about
half of every later bit wrong, and every 16 bits of PRBS7 hold at least three ones, so a slip
meets this rule on every cycle and adds at most 81 errors to ``prbs_errors``, which holds through
the relock. Independent errors at a bit error ratio of 1e-2 meet it about once in 2e26 cycles.
In the logic case ``prbs_bit_slip_relock`` (run ``python3 benches/logic.py --out build/logic`` on
commit 6021d43) a slipped bit added 65 errors and a lost pair 65. ``short_mode`` in mission sets
``ctle_code`` to 0 and drops ``tap_en`` and ``err_en``, while every code register, the trained
ones included, keeps its value.

During calibration the logic drives ``odt`` to 31, which turns every termination leg off (code 0
turns them all on, about 32 Ω at tt). The DRAM must leave the data line undriven, with its driver
and its own termination off, from ``start`` until ``cal_done`` is set, because ``cal_short`` ties
the pad itself to VREF and a line held by the DRAM moves every trim. PRBS7 starts after
``cal_done``. The offset bench and the block runs trim with ``odt`` at 31 too, and the closed loop's
word source refuses a calibration word with any other code.

4.2 Training times
------------------

``train_cycles`` counts controller cycles through calibration, the pattern wait and adaptation. A
training time (``train_cycles`` × 1.3333 ns) is valid only with ``adapt_done`` set and no time-out
flag, and a run that ends in a time-out prints no time, so its row fails.

A search step taken for a walk adds 330 cycles (0.44 µs) to the lane's training time, and a lane
whose searches need none keeps the schedule of section 4.1. The blocks bench at tt on commit bfe796d,
the first with the walk (``signoff sim signoff/havrix.toml blocks --corner tt``, 2026-12-22, logic
around the model), gave 16.73 µs on the long channel and 16.71 µs on the short one. The logic of
commit c45ed5d on the same block runs gave the same cycle counts and codes, since no search walked.

.. begin training, generated by make datasheet (python3 reports/datasheet.py write) from doc/signoff_record.json; do not edit

The training times of the clean-clone CI run (.ci/run with an empty HOME, signoff run
signoff/havrix.toml -j 8) started on 2026-12-22 at 01:32 UTC on the tree of commit 9b1729d, with the
machine to itself are given below. Each is the logic's own count of controller cycles from the start
of calibration to ``adapt_done``, in Icarus around the model at the corner, against a limit of 40
us.

=======  ============  =============
Corner   Long channel  Short channel
=======  ============  =============
tt       16.82 us      16.76 us
ss_hot   17.04 us      16.35 us
ss_cold  17.07 us      16.07 us
ff       16.71 us      16.86 us
=======  ============  =============

.. end training

In the release run of 2026-12-21 09:48 UTC (commit 1f753c4) the lane's codes at tt were odt 11,
vref_code 39, ctle_code 6 and dly 21, chosen by the model, and trims 149, 157 and 153, level 22,
h1 6 and h2 0, found by the RTL around the model in 12,900 controller cycles (17.2 µs). The model's
own training agreed within one code at every corner. Over the corners h1 adapted to 4 to 9 codes
against first post-cursors of 5.4 to 10.9 mV, and h2 to 0 against second post-cursors of -1.1 to
-4.5 mV, which a subtracting tap cannot cancel. The model's eye with the DFE on was 96.4 mV at
ss_hot against 79.4 mV with it off. At tt sign-sign LMS on the model converged to level 22 after
offset trim and to level 36 without it, a level biased by the error slicer's untrimmed offset. The
logic's closed loop cost 7.1 to 9.3 CPU s for both channels in each ``blocks`` run. These figures
predate the trim searches on the delay line's clock (design note 11.4) and were not taken again on
the record's tree.

5 Operating conditions
======================

The slice is specified over the conditions below.

=========================  =====================================================================
Condition                  Value
=========================  =====================================================================
Supply ``vdd``             0.665 to 0.735 V (0.7 V ±5 %)
Temperature                0 to 105 °C
Data rate                  12 Gb/s, NRZ, single-ended, unit interval 83.3 ps
Strobe                     6 GHz complementary pair, edge-aligned with the data
Controller clock           750 MHz (1.3333 ns)
Word clock                 1.5 GHz (0.6667 ns), mesochronous, any phase
Driver (bench model)       40 Ω pull-down from 0.7 V, 20 ps edges (20 to 80 %)
Short channel              package and soldered trace, 3 dB at 6 GHz
Long channel               longer trace with a via stub, 10 dB at 6 GHz, two driven neighbours
Pad and ESD load           250 fF at each end
Wire load                  0.15 fF on every local net (``cwire``)
=========================  =====================================================================

Every row is run at the four corners below unless the row names its own. Resistors and capacitors
are ideal with a 15 % spread, taken in the direction that hurts, and ``wirefactor`` doubles the
wire loads of the summers, data slicers and tap-1 path for the rows that ask for it.

=========  =======  ========  ===========  ======  ======  ==========
Corner     Process  VDD (V)   Temp (°C)    rscale  cscale  wirefactor
=========  =======  ========  ===========  ======  ======  ==========
tt         tt       0.70      25           1.00    1.00    1
ss_hot     ss       0.665     105          1.15    1.15    1
ss_cold    ss       0.665     0            0.85    1.15    1
ff         ff       0.735     0            0.85    0.85    1
=========  =======  ========  ===========  ======  ======  ==========

The project row ``ctle_boost_max_fast_hot_low`` adds fast devices at 105 °C on the low supply
(ff at 0.665 V), which no locked corner combines, on the CTLE bench. Four more crossings of the
corners were run once outside CI with each block's shortest bench on the schematic (``make
crossed``, 2026-12-20 18:09 to 18:23 UTC, tree 5702f41), and their figures are in "Havrix crossed
corners". Their results are summarised below.

==============  =========================================  ==================================================================================
Crossing        Settings                                   Result
==============  =========================================  ==================================================================================
slow_cold_high  ss_cold with 0.735 V                       ctle, tap1 and offset met; the blocks bench stopped in its clock deck
fast_hot_low    ff with 0.665 V and 105 °C                 CTLE top code 5.61 dB; idle strobe 4 edges and 100.6 uA; tap1 and other rows met
fast_passives   ss_hot with rscale and cscale 0.85         CTLE top code 5.42 dB; tap1 and blocks met
slow_passives   ff with rscale and cscale 1.15             ctle met; slicer residual 8.33 mV; the tap1 and blocks benches stopped
==============  =========================================  ==================================================================================

The CTLE of design note 4.15, taken after those runs, gives 6.37 dB on its top code at fast_hot_low
and 6.25 dB at fast_passives (single-bench ``signoff sim`` of the ctle bench at those crossings,
2026-12-21, commit c121c98, schematic).

6 Electrical and logic characteristics
======================================

Each row below is held by sign-off to the specification's limit, or to the project's own for a
project row. A stretch row is printed and gates nothing. "Range over corners" gives the least and
the greatest figure over every run of the row, and "From" names the source and the bench.

.. begin characteristics, generated by make datasheet (python3 reports/datasheet.py write) from doc/signoff_record.json; do not edit

The figures are those of the clean-clone CI run (.ci/run with an empty HOME, signoff run
signoff/havrix.toml -j 8) started on 2026-12-22 at 01:32 UTC on the tree of commit 9b1729d, with the
machine to itself. It ended SIGNOFF PASS, with the faults check at 4 of 4 caught. Every row of the
specification and every project row is listed below.

==========================================================================================================  =====================  =================================  =================================================================  ===============================  ===================================
Row                                                                                                         Limit                  Worst                              Range over corners                                                 From                             Status
==========================================================================================================  =====================  =================================  =================================================================  ===============================  ===================================
Controller clock period constrained in the flow                                                             at most 1.3334 ns      1.333 ns at tt                     1.333 ns at tt                                                     flow (layout) (flow)             met
Deserialiser word clock period constrained in the flow                                                      at most 0.6667 ns      0.6667 ns at tt                    0.6667 ns at tt                                                    flow (layout) (flow)             met
On-chip derate, early and late                                                                              at least 5 %           5 % at tt                          5 % at tt                                                          flow (layout) (flow)             met
Setup slack, slow corner                                                                                    at least 0 ns          0.0555 ns at tt                    0.0555 ns at tt                                                    flow (layout) (flow)             met
Hold slack, slow corner                                                                                     at least 0 ns          0.0354 ns at tt                    0.0354 ns at tt                                                    flow (layout) (flow)             met
Setup slack, fast corner                                                                                    at least 0 ns          0.2045 ns at tt                    0.2045 ns at tt                                                    flow (layout) (flow)             met
Hold slack, fast corner                                                                                     at least 0 ns          0.0207 ns at tt                    0.0207 ns at tt                                                    flow (layout) (flow)             met
Violations after detailed routing                                                                           at most 0              0 at tt                            0 at tt                                                            flow (layout) (flow)             met
Short channel insertion loss at 6 GHz                                                                       3 to 3.5 dB            3.257 dB at tt                     3.257 dB at tt                                                     channel models (channel)         met
Long channel insertion loss at 6 GHz                                                                        10 to 10.5 dB          10.31 dB at tt                     10.31 dB at tt                                                     channel models (channel)         met
Far-end coupling of each neighbour at 6 GHz, long channel                                                   at least -35 dB        -27.01 dB at tt                    -27.01 dB at tt                                                    channel models (channel)         met
Ladder pulse against the inverse FFT of its S21, of peak                                                    at most 5 %            0.5152 % at tt                     0.5152 % at tt                                                     channel models (channel)         met
PRBS7 errors, long channel, typical, transistors                                                            at most 0 bits         0 bits at tt                       0 bits at tt                                                       schematic (lane)                 met
PRBS7 errors, long channel, every corner, transistors                                                       at most 0 bits         0 bits at tt                       0 bits at all 4 corners                                            schematic (lane)                 met
Bits compared in each long-channel transistor run                                                           at least 256 bits      256 bits at tt                     256 bits at all 4 corners                                          schematic (lane)                 met
Eye height at the summer output, long channel, transistors                                                  at least 50 mV         94.93 mV at ss_hot                 94.93 mV (ss_hot) to 103.2 mV (ss_cold)                            schematic (lane)                 met
Energy per bit excluding termination, transistors                                                           at most 1.5 pJ         0.3557 pJ at tt                    0.3557 pJ at tt                                                    schematic (lane)                 met
Model against transistors, eye height at the summer output                                                  at most 20 %           4.813 % at ss_hot                  0.1183 % (tt) to 4.813 % (ss_hot)                                  model against schematic (lane)   met
Eye width, long channel, transistors                                                                        at least 0.45 UI       0.72 UI at tt                      0.72 UI (tt) to 0.756 UI (ff)                                      schematic (lane)                 met (stretch)
PRBS7 errors with doubled wire loads, transistors                                                           at most 0 bits         0 bits at tt wirefactor=2          0 bits at all 4 corners                                            schematic (lane)                 met
Eye height with doubled wire loads, transistors                                                             none, printed          —                                  93.02 mV (ss_hot wirefactor=2) to 152.0 mV (ff wirefactor=2)       schematic (lane)                 printed (stretch)
PRBS7 errors, short channel, short-channel mode, transistors                                                at most 0 bits         0 bits at tt                       0 bits at all 4 corners                                            schematic (lane_short)           met
Bits compared in each short-channel transistor run                                                          at least 256 bits      256 bits at tt                     256 bits at all 4 corners                                          schematic (lane_short)           met
Energy per bit in short-channel mode, transistors                                                           none, printed          —                                  0.3144 pJ (ss_hot) to 0.4471 pJ (ff)                               schematic (lane_short)           printed (stretch)
CTLE boost at 6 GHz, highest code                                                                           at least 6 dB          6.645 dB at ss_hot                 6.645 dB (ss_hot) to 7.416 dB (ff)                                 schematic (ctle)                 met
CTLE boost at 6 GHz, lowest code                                                                            at most 0 dB           -0.02889 dB at ss_cold             -0.347 dB (ff) to -0.02889 dB (ss_cold)                            schematic (ctle)                 met
20 mV resolved and tap-1 settled at the summer                                                              at most 70 ps          25.78 ps at ss_hot                 20.37 ps (ss_cold) to 25.78 ps (ss_hot)                            schematic (tap1)                 met
Slicer offset after trim, worst of the mismatch run                                                         at most 8 mV           3.801 mV at ss_cold                1.95 mV (ff) to 3.801 mV (ss_cold)                                 schematic (offset)               met
Mismatch samples in the offset run                                                                          at least 20            20 at tt                           20 at all 4 corners                                                schematic (offset)               met
Threshold sigma of a one-fin device in the mismatch run                                                     at least 40 mV         40 mV at tt                        40 mV at all 4 corners                                             schematic (offset)               met
Slicer offset before trim, sigma over the mismatch run                                                      none, printed          —                                  32.19 mV (tt) to 35.47 mV (ss_cold)                                schematic (offset)               printed (stretch)
Slicer offset before trim, largest magnitude                                                                none, printed          —                                  109.2 mV (tt) to 125.7 mV (ff)                                     schematic (offset)               printed (stretch)
Eye width, short channel, DFE off, model                                                                    at least 0.55 UI       0.8047 UI at ss_hot                0.8047 UI (ss_hot) to 0.8438 UI (ff)                               model (blocks)                   met
Calibration and adaptation time, long channel, model                                                        at most 40 us          17.07 us at ss_cold                16.71 us (ff) to 17.07 us (ss_cold)                                logic around the model (blocks)  met
Calibration and adaptation time, short channel, model                                                       at most 40 us          16.86 us at ff                     16.07 us (ss_cold) to 16.86 us (ff)                                logic around the model (blocks)  met
Timing margin at 1e-12, long channel, model estimate                                                        at least 0.15 UI       0.09279 UI at ss_cold              0.09279 UI (ss_cold) to 0.2323 UI (ff)                             model (blocks)                   **missed** (stretch, gates nothing)
Input-referred noise assumed by the estimate                                                                none, printed          —                                  2.088 mV (ss_cold) to 2.494 mV (ss_hot)                            model (blocks)                   printed (stretch)
Random jitter assumed by the estimate                                                                       none, printed          —                                  0.8311 ps (ff) to 2.537 ps (ss_cold)                               model (blocks)                   printed (stretch)
Failed cases of the logic testbench around the model                                                        at most 0              0 at tt                            0 at tt                                                            logic (logic)                    met
Cases run by the logic testbench                                                                            at least 6             27 at tt                           27 at tt                                                           logic (logic)                    met
Cases where calibration cannot succeed and times out                                                        at least 1             4 at tt                            4 at tt                                                            logic (logic)                    met
Outputs unknown after reset in Icarus                                                                       at most 0              0 at tt                            0 at tt                                                            logic (logic)                    met
Error bits unlike the error slicer's threshold, measured at the lane's codes, at their own even bit         at most 0 bits         0 bits at tt                       0 bits at all 4 corners                                            schematic (lane)                 met
Error bits compared with their own even bit in each lane run                                                at least 8 bits        29 bits at ss_hot                  29 bits (ss_hot) to 32 bits (ss_cold)                              schematic (lane)                 met
Error bits unlike the error slicer's threshold at their own even bit, at the second mismatch draw           at most 0 bits         0 bits at ss_cold                  0 bits at ss_cold                                                  schematic (lane_draw2)           met
Error bits compared with their own even bit in the lane at the second mismatch draw                         at least 8 bits        25 bits at ss_cold                 25 bits at ss_cold                                                 schematic (lane_draw2)           met
Largest slicer trim step at the summer output, on the slice with no draw                                    at most 2.5 mV         1.754 mV at ss_cold                1.333 mV (ff) to 1.754 mV (ss_cold)                                schematic (offset)               met
Least slicer trim range, 128 steps each way, over the raw sigma of the offset run                           at least 4.5 sigma     5.007 sigma at ff                  5.007 sigma (ff) to 6.117 sigma (ss_cold)                          schematic (offset)               met
Trims of the offset run that ended at either end of the range                                               at most 0 trims        0 trims at tt                      0 trims at all 4 corners                                           schematic (offset)               met
Clock edges with both strobe pads idle at VDD and wck_en low                                                at most 0 edges        0 edges at tt                      0 edges at all 4 corners                                           schematic (blocks)               met
Clock path supply current with both strobe pads idle at VDD and wck_en low                                  at most 100 uA         17.97 uA at ss_hot                 6.075 uA (tt) to 17.97 uA (ss_hot)                                 schematic (blocks)               met
wck_en rising to the first clk0 edge with the strobe at the pads, later of two starts                       at most 0.6 ns         0.3723 ns at ss_hot                0.1726 ns (ff) to 0.3723 ns (ss_hot)                               schematic (blocks)               met
Strobe starts whose word phase differs from the first start's                                               at most 0 starts       0 starts at tt                     0 starts at all 4 corners                                          schematic (blocks)               met
PRBS7 errors through the long channel at a second fixed mismatch draw, transistors                          at most 0 bits         0 bits at ss_cold                  0 bits at ss_cold                                                  schematic (lane_draw2)           met
Bits compared in the lane at the second mismatch draw                                                       at least 256 bits      256 bits at ss_cold                256 bits at ss_cold                                                schematic (lane_draw2)           met
Warnings of read_slang and Yosys synthesis of the lane's RTL                                                at most 0              0 at tt                            0 at tt                                                            logic (logic)                    met
Cells of the logic after the floorplan's tie-fanout repair, tie cells included                              at most 20000 cells    19692 cells at tt                  19692 cells at tt                                                  flow (layout) (flow)             met
Tie cells of the logic after the floorplan's tie-fanout repair                                              at most 200 cells      123 cells at tt                    123 cells at tt                                                    flow (layout) (flow)             met
20 mV resolved and tap-1 settled at the summer, doubled wire loads                                          at most 70 ps          28.68 ps at ss_hot wirefactor=2    22.64 ps (ss_cold wirefactor=2) to 28.68 ps (ss_hot wirefactor=2)  schematic (tap1)                 met
20 mV resolved and tap-1 settled at the summer, at the corners the specification's row leaves out           at most 70 ps          22.83 ps at tt                     20.5 ps (ff) to 22.83 ps (tt)                                      schematic (tap1)                 met
Largest move of a summer output from 10 ps before its clock's 50 % crossing to the split of its slicer      at most 5 mV           2.356 mV at ff                     1.155 mV (ss_cold) to 2.356 mV (ff)                                schematic (tap1)                 met
clk0 rising to the next clk180 rising at the delay line's drivers, input edges one UI apart, worst of four  80.3334 to 86.3333 ps  84.94 ps at ss_cold                82.97 ps (ff) to 84.94 ps (ss_cold)                                schematic (tap1)                 met
CTLE boost at 6 GHz, highest code, fast process at 105 C with the low supply                                at least 6 dB          6.369 dB at ff temp=105 vdd=0.665  6.369 to 6.712 dB at ff temp=105 vdd=0.665                         schematic (ctle)                 met
==========================================================================================================  =====================  =================================  =================================================================  ===============================  ===================================

Each planted fault is applied to a copy by sign-off's faults check, which reruns the row that the
fault must fail. The results are listed below.

======================  ==================  =========================================================  ======
Planted fault           Row it must fail    Figure with the fault                                      Result
======================  ==================  =========================================================  ======
ctle_boost_return       ctle_boost_max      3.3616 dB (at least 6) at ss_hot                           caught
clk180_driver_gate      tap1_clock_spacing  329.779 ps (at least 80.3334, at most 86.3333) at ss_cold  caught
flow_word_clock_period  flow_word_period    1.3333 ns (at most 0.6667) at tt                           caught
logic_h1_sign           logic_failures      7 (at most 0) at tt                                        caught
======================  ==================  =========================================================  ======

.. end characteristics

7 Margins with doubled wire loads
=================================

The wire loads of the layout are stood in for by ``cwire`` on every local net. The nets of the
summers, the data and error slicers and the tap-1 path carry ``cwire*wirefactor``. Every margin
was measured again with ``wirefactor`` 2 by ``make wire-margins``, whose runs (``signoff sim`` of
the lane, offset and tap1 benches at every corner and both wire loads, and of the ctle bench) were
made from 2026-12-20 20:25 to 21:10 UTC on the trees fef4de3 to 375ad5d, and all figures are in
"Havrix margins with doubled wire loads". The largest moves are given below.

=========================================  =========  ================================  ================================
Figure                                     From       Wirefactor 1                      Wirefactor 2
=========================================  =========  ================================  ================================
Lane errors, 256 bits a corner             schematic  0 at every corner                 0 at every corner
Eye height at the summer output            schematic  95.8 (ss_hot) to 137.8 mV (ff)    91.6 (ss_hot) to 139.2 mV (ff)
Eye width at the summer output             schematic  0.756 to 0.792 UI                 0.768 to 0.804 UI
Model against transistors, eye height      model      1.8 to 12.8 %                     1.2 to 11.1 %
Tap-1 settling, worse half, slow corners   schematic  31.0 ps (ss_hot)                  32.8 ps (ss_hot)
Slicer residual after trim, worst          schematic  3.10 mV                           3.78 mV (tt)
Timing margin at 1e-12, estimate           model      0.017 to 0.156 UI                 0.015 to 0.153 UI
Energy per bit                             schematic  0.238 to 0.434 pJ                 0.239 to 0.435 pJ
=========================================  =========  ================================  ================================

The estimate of the timing margin assumes 2.0 to 2.4 mV rms of noise and 0.9 to 2.4 ps rms of
jitter at both wire loads. The training time moved by at most 0.3 µs. The CTLE boost is given as
drawn only, because sign-off refuses the wire factor on the CTLE deck, whose own nets carry
``cwire`` alone. At ff the tap1 bench read 81.6 and 81.8 ps on the even half, because the even
slicer's kickback at the next clock edge already falls inside its window there (design notes,
section 9.2). The row holds the slow corners only.

8 Energy and area
=================

Energy per bit is the mean power drawn from the slice's supply ``vdd`` over the compared bits of
a lane's transistor run, divided by the bit rate. The termination's supply ``vddterm`` is
excluded. The logic's cell count, flip-flops, tie cells and core area come from the logic's
OpenROAD flow, counted after its floorplan's tie-fanout repair, and the core area is that of the
routed layout. The flow's CPU time and peak memory are summed and taken from its step logs.

.. begin energy, generated by make datasheet (python3 reports/datasheet.py write) from doc/signoff_record.json; do not edit

Energy and area in the clean-clone CI run (.ci/run with an empty HOME, signoff run
signoff/havrix.toml -j 8) started on 2026-12-22 at 01:32 UTC on the tree of commit 9b1729d, with the
machine to itself are given below.

=========================================================  =======  =========  ======================
Quantity                                                   Corner   Figure     From
=========================================================  =======  =========  ======================
Energy per bit, long channel, excluding termination        tt       0.3557 pJ  schematic (lane)
Energy per bit, short-channel mode, excluding termination  tt       0.3225 pJ  schematic (lane_short)
Energy per bit, short-channel mode, excluding termination  ss_hot   0.3144 pJ  schematic (lane_short)
Energy per bit, short-channel mode, excluding termination  ss_cold  0.3525 pJ  schematic (lane_short)
Energy per bit, short-channel mode, excluding termination  ff       0.4471 pJ  schematic (lane_short)
Logic cell count, after the floorplan                      —        19692      flow (layout)
Logic flip-flops                                           —        3231       flow (layout)
Logic tie cells                                            —        123        flow (layout)
Logic core area                                            —        8157 um2   flow (layout)
Flow CPU time                                              —        4339 s     flow (layout)
Flow peak memory                                           —        9.6 GB     flow (layout)
=========================================================  =======  =========  ======================

.. end energy

Short-channel mode was measured on the whole transistor slice by the bench ``lane_short`` in the
release run of 2026-12-21 09:48 UTC (commit 1f753c4, schematic). At each corner the RTL trained one
slice on the short channel around the model, and ``short_mode`` was then written in mission, which
drives CTLE code 0 with ``tap_en`` and ``err_en`` low and keeps the trained trims, level and delay
code. In the mode the summers' tap legs carried 2 to 127 nA in all, and the two error slicers drew
20.1 to 25.8 µA, 0.4 to 0.5 % of the slice's supply current. With the tap codes forced to full scale
the tap DACs drew 0.02 to 0.60 µA with ``tap_en`` low against 212 to 413 µA with it high. The short
channel trains its taps to code 0, because the model picks a high CTLE code there, so the mode saved
little energy at tt (0.303 pJ against the long lane's 0.315 pJ in that run).

9 CPU time of CI
================

CI builds everything from source and runs ``signoff run`` whole on every landing. The plan budgets
it at about 10,000 CPU s and 30 minutes on 8 cores on the review's machine, with the flow started
first and its planted fault included. The same work costs about 1.9 times the CPU seconds on the
machine of the last runs, so about 19,000 CPU s there.

.. begin cpu, generated by make datasheet (python3 reports/datasheet.py write) from doc/signoff_record.json; do not edit

The CPU and wall time of the clean-clone CI run (.ci/run with an empty HOME, signoff run
signoff/havrix.toml -j 8) started on 2026-12-22 at 01:32 UTC on the tree of commit 9b1729d, with the
machine to itself are given below against the plan's budget. Its wall time is that of sign-off's
checks, 26.6 minutes in its spec check and 1.4 minutes in its faults check.

=====================================================  ============  ============
Run                                                    CPU s         Wall minutes
=====================================================  ============  ============
Plan budget, 8 cores, on the machine of the last runs  about 19,000  30
The record's run                                       11,299        28.0
=====================================================  ============  ============

.. end cpu

The runs of ``.ci/run`` on a clean clone, measured by ``time`` around it (user and system), are
given below.

====================  =======  ======  ============  ================  =============================
Run                   Commit   CPU s   Wall minutes  Sign-off verdict  Notes
====================  =======  ======  ============  ================  =============================
2026-12-20 22:13 UTC  3696dcc  12,759  41.5          SIGNOFF OPEN      no flow in CI
2026-12-20 23:09 UTC  8c11bda  11,422  38.1          SIGNOFF OPEN      no flow in CI
2026-12-21 03:21 UTC  f5c5684  10,574  33.2          SIGNOFF OPEN      no flow in CI
2026-12-21 03:57 UTC  25cd427  9,664   30.1          SIGNOFF OPEN      no flow in CI
2026-12-21 10:09 UTC  93714f9  11,274  44.7          SIGNOFF OPEN      shared with the release run
2026-12-21 10:55 UTC  c420af4  13,238  47.8          SIGNOFF OPEN      machine to itself
2026-12-21 15:38 UTC  31c5d4d  13,697  60.5          SIGNOFF FAIL      shared with draws and crossed
2026-12-21 19:22 UTC  49f7fca  16,368  49.3          SIGNOFF PASS      machine to itself
2026-12-21 21:00 UTC  a16d0df  9,806   30.6          SIGNOFF PASS      machine to itself
2026-12-22 00:57 UTC  88893ca  10,495  26.3          SIGNOFF PASS      flow first, machine to itself
2026-12-22 01:32 UTC  9b1729d  11,299  28.2          SIGNOFF PASS      flow first, machine to itself
2026-12-22 02:04 UTC  a807045  12,191  30.5          SIGNOFF PASS      flow first, machine to itself
====================  =======  ======  ============  ================  =============================

The runs before 2026-12-21 10:09 UTC leave out the logic's OpenROAD flow, which did not route the
first byte-lane logic. Every later run has the flow and its planted fault and is inside the plan's
CPU budget. The run of 10:09 UTC shared the machine's 8 cores with the release run for about 40 of
its 44.7 minutes, and the run of 15:38 UTC with ``make draws`` and ``make crossed``. That run
missed ``prbs_short`` at ss_cold (16 errors in 256 bits) and did not catch the planted fault
``clk180_driver_gate`` (design notes 10.4 and 11.4). The runs of 19:22 and 21:00 UTC are of the
same code but for a docstring and gave the same row figures, yet their lane runs took 460 to 557
and 284 to 340 CPU s, so the same work varies by up to 1.7 times between runs on this machine.

The release run of 2026-12-21 09:48 UTC (commit 1f753c4, ``signoff run --release -j 8``) took 57.1
minutes and 12,059 CPU s beside the CI run of 10:09 UTC. Its CPU time by bench is given in the
design notes, note 13.17.

In every run up to that of 21:00 UTC the flow ran on 4 threads and started 9 to 17 minutes into
sign-off, behind the lane runs. It routed alone after every other bench had ended, so CI's wall
time was close to the sum of the flow and the rest. Sign-off starts its bench runs in the order of
their rows, locked rows first, and the specification's locked file now lists the flow's rows first,
so the flow starts with sign-off. The flow's threaded steps (global placement, global and detailed
routing) take the machine's cores, at most six because the detailed router peaked at 10.09 GB on
eight threads against the plan's 10 GB, and idle OpenMP threads are kept asleep (design notes
13.18 to 13.20). The system shares the cores between the flow and the other benches while those
run, and the router has its threads to itself once they end.

The two runs of 2026-12-22 are the first with the flow started first. Both ended SIGNOFF PASS with
the same row figures, in 26.3 and 28.2 minutes. The flow took 4,053 and 4,339 CPU s in its steps,
22.2 and 23.8 minutes and 9.51 and 9.60 GB at its peak, on 6 threads. The run of 01:32 UTC is of
the tree of the run of 00:57 UTC with the first record, the design notes and the open list changed.
A third run, of 02:04 UTC on commit a807045 (the second record and documents changed), also ended
SIGNOFF PASS with the same row figures, but took 30.5 minutes and 12,191 CPU s. It did the same work
with 16 % more CPU seconds than the run of 00:57 UTC, as this machine varies from run to run, so the
plan's 30 minutes holds with little margin.

10 Plots
========

The channels' loss and far-end coupling are shown below (channel models, an ngspice AC run of the
ladders by ``make plots``, 2026-12-19, on the channel models as they stand).

.. figure:: channel_loss.png

   Insertion loss of both channels and far-end coupling of the long channel's neighbours (channel
   models).

The eye at both summer outputs of the typical lane is shown below (schematic, the tt lane of the
closing CI run of 2026-12-20 on commit 708d025, drawn by ``reports/plot_eye.py``).

.. figure:: lane_eye_tt.png

   Summer-output eye of the lane at tt on the long channel, both halves (schematic).

The model's bathtub at ss_hot with the wire loads as drawn and doubled is shown below (model, fed by
the lane runs ``lane_ss_hot_w1`` and ``lane_ss_hot_w2`` of ``make wire-margins``, 2026-12-20).

.. figure:: wire_bathtub_ss_hot.png

   Model bathtub at the trained codes, ss_hot, long channel, wirefactor 1 and 2 (model, an
   estimate with its stated noise and jitter).

The logic's training trace at tt is shown below (logic around the model, on the measurements of
the lane run ``lane_tt_w1`` of ``make wire-margins``, 2026-12-20).

.. figure:: wire_training_tt.png

   Calibration and adaptation of slice 0 in the logic's closed loop around the model, tt, long
   channel (logic).

The routed logic is shown below (layout, the flow run of 2026-12-21 09:05 UTC on the logic of
commit 1ba26c9, whose figures equal those of the record, drawn by ``flow/plot_layout.py`` with
``make flow-plot``).

.. figure:: flow_layout.png

   Routed byte-lane logic on ASAP7, 19,077 cells on a core of 7,872 µm², metals M2 to M7 (layout).

11 Unmet and out of reach
=========================

No release is cut while a binding row or a part of the specification stands on the open list. A
row that analysis and three recorded attempts show out of reach stays printed as unmet with its
best figure.

.. begin unmet, generated by make datasheet (python3 reports/datasheet.py write) from doc/signoff_record.json; do not edit

The open items below are generated from the open list of the sign-off configuration, with each row's
figure from the clean-clone CI run (.ci/run with an empty HOME, signoff run signoff/havrix.toml -j
8) started on 2026-12-22 at 01:32 UTC on the tree of commit 9b1729d, with the machine to itself. A
row under a key of the project's own (stretch, tool, crossed, draws, budget) is printed and gates
nothing.

.. list-table:: Stretch rows missed
   :header-rows: 1
   :widths: 20 20 60

   * - Item
     - Figure in the record's run
     - Reason
   * - timing_margin
     - 0.09279 UI at ss_cold
     - the model's estimate of the opening at 1e-12 is 0.093 UI (ss_cold) and 0.110 UI (ss_hot) against 0.15 UI, met at tt (0.176 UI) and ff (0.232 UI), with the estimate's 2.1 to 2.5 mV rms noise and 0.8 to 2.5 ps rms jitter, which holds 0.5 ps of strobe jitter and the clock path's ps/mV times 5 mV rms of supply noise (blocks bench in the clean-clone CI run of commit 88893ca, 2026-12-22 00:57 UTC, design notes 5.7, 11.5 and 15.5; the supply term depends on where the clock deck's delay probes fall, design note 13.10)

.. list-table:: Where sign-off cannot hold a case
   :header-rows: 1
   :widths: 20 20 60

   * - Item
     - Figure in the record's run
     - Reason
   * - crossed_passives_rows
     - —
     - signoff refuses rscale and cscale in the at of a row whose bench is a deck that uses them only inside the cells ("SIGNOFF ERROR: the deck of bench ctle never uses {cscale}, which this row or its corners set"), so passives crossed against transistors can't be held as a project row on the ctle or tap1 bench; make crossed, which runs each crossing as a corner of a generated configuration and writes doc/crossed_corners.rst, stands in

.. list-table:: Crossed corners missed
   :header-rows: 1
   :widths: 20 20 60

   * - Item
     - Figure in the record's run
     - Reason
   * - timing_margin_fast_passives
     - —
     - stretch row: the model's timing margin at 1e-12 is 0.115 UI against 0.15 at ss_hot with rscale and cscale 0.85 (make crossed, 2026-12-21 20:18 to 20:36 UTC, tree 728dfd3; 0.126 UI on tree ac9d446 before the trim searches moved to the delay line's clock), as the stretch:timing_margin row at the slow corners
   * - offset_slow_passives
     - —
     - least trim range 4.06 sigma against 4.5, and 1 of 20 trims at a range end, at ff with rscale and cscale 1.15 (make crossed, 2026-12-21 20:18 to 20:36 UTC, tree 728dfd3, schematic, the same figures as on tree ac9d446); the residual after trim is 3.04 mV against 8 mV (8.33 mV before the slicers' preamplifiers). The raw offset sigma there is 38.0 mV against 32 to 36 mV at the locked corners, because the preamplifier adds its own offset and lifts the StrongARM's input common mode (design note 5.9); a larger trim pair or a lower preamplifier gain at ff was not tried

.. list-table:: Mismatch draws outside CI
   :header-rows: 1
   :widths: 20 20 60

   * - Item
     - Figure in the record's run
     - Reason
   * - tt_draw5_model_agreement
     - —
     - model gap 22.6 % against 20 % at tt on draw 5 (make draws, 2026-12-21 20:18 to 20:58 UTC, tree 728dfd3, schematic, 256 bits a run): the model applies the even summer's pulses to both halves, and on draw 5 the odd summer's gain is lower (design note 3.24); recording pulses on both summers is not built
   * - ss_hot_draw5_model_agreement
     - —
     - model gap 24.0 % against 20 % at ss_hot on draw 5 (make draws, 2026-12-21 20:18 to 20:58 UTC, tree 728dfd3, schematic, 256 bits a run), for the cause of draws:tt_draw5_model_agreement
   * - ss_cold_draw5_eout
     - —
     - 6 of 27 error bits unlike the error slicer's searched threshold at ss_cold on draw 5 (make draws, 2026-12-21 20:18 to 20:58 UTC, tree 728dfd3, schematic, 256 bits a run): the error slicer decided 0 at six ones whose summer output stood 70 to 77 mV at the clock crossing and over the 30 ps before it, against a searched threshold of 52.0 mV, and 1 at others between 55 and 77 mV, so its threshold in the lane moves by some 20 mV from one decision to another; the cause is not found (design note 11.6)
   * - ss_hot_draw5_eout
     - —
     - 5 of 26 error bits unlike the searched threshold at ss_hot on draw 5 (make draws, 2026-12-21 20:18 to 20:58 UTC, tree 728dfd3, schematic, 256 bits a run), as draws:ss_cold_draw5_eout
   * - ff_draw5_eout
     - —
     - 3 of 32 error bits unlike the searched threshold at ff on draw 5 (make draws, 2026-12-21 20:18 to 20:58 UTC, tree 728dfd3, schematic, 256 bits a run), as draws:ss_cold_draw5_eout
   * - ff_draw6_eout
     - —
     - 2 of 29 error bits unlike the searched threshold at ff on draw 6 (make draws, 2026-12-21 20:18 to 20:58 UTC, tree 728dfd3, schematic, 256 bits a run), as draws:ss_cold_draw5_eout
   * - tt_draw4_eout
     - —
     - 1 of 30 error bits unlike the searched threshold at tt on draw 4 (make draws, 2026-12-21 20:18 to 20:58 UTC, tree 728dfd3, schematic, 256 bits a run), as draws:ss_cold_draw5_eout
   * - ss_hot_draw4_eout
     - —
     - 1 of 16 error bits unlike the searched threshold at ss_hot on draw 4 (make draws, 2026-12-21 20:18 to 20:58 UTC, tree 728dfd3, schematic, 256 bits a run), as draws:ss_cold_draw5_eout
   * - ff_draw4_eout
     - —
     - 1 of 19 error bits unlike the searched threshold at ff on draw 4 (make draws, 2026-12-21 20:18 to 20:58 UTC, tree 728dfd3, schematic, 256 bits a run), as draws:ss_cold_draw5_eout

.. list-table:: Budgets of the plan not met
   :header-rows: 1
   :widths: 20 20 60

   * - Item
     - Figure in the record's run
     - Reason
   * - clock_spacing
     - —
     - clk0-to-clk180 spacing outside +-3 ps of half a period on 8 of 20 mismatch draws at tt, worst 6.24 ps (make clock-spacing, design note 6.14)
   * - error_level_range
     - —
     - the error slicer's level decides up to about 150 mV at the summer output (about 125 mV at ff) against 0 to 200 mV; the trained level sits at codes 19 to 25, and with the error slicer's trim 26 codes above its centre the level stopped deciding one between codes 12 and 16 at tt (design notes 8.6 and 3.20)
   * - delay_line
     - —
     - 54 devices against 30, and a step above 4 ps at both slow corners (design notes 6.1 and 6.17)
   * - tap1_cpu
     - —
     - the tap1 bench, now a deck on the slice's own front end, summers, slicers and clock drivers at a 1 ps step, takes 18 to 27 CPU s a run on this machine, and 26 to 41 CPU s with doubled wire loads, against the plan's 10 CPU s on the review's machine (about 19 here); a 2 ps step read the kick 9 to 18 % low (single-bench signoff sim runs of 2026-12-21, design note 3.22; the deck with its clock table, run again at each corner on 2026-12-21 18:36 to 18:41 UTC, design note 10.4)
   * - search_cpu
     - —
     - the block runs' trim searches, clocked through the slice's own delay line with its divider and deserialiser since design note 11.4, take 32 decks of 4 to 9 CPU s each; in the clean-clone CI run of commit 49f7fca (2026-12-21 19:22 UTC) the block runs took 286 to 385 CPU s a run against 226 to 238 in the one of commit 82a802d, lane runs 460 to 557 CPU s and lane_short runs 507 to 625 CPU s, and in the one of commit a16d0df (21:00 UTC, the same code but for a docstring, with the machine running faster) block runs 159 to 186 CPU s, lane runs 284 to 340 and lane_short runs 258 to 311 CPU s, against the plan's 280 CPU s on the review's machine for lane and lane_short and 100 for blocks, whose block runs alone took 175 to 186 CPU s; a search with fewer clock periods or a cheaper load on clk0 and clk180 was not tried

.. list-table:: Parts of the specification not built
   :header-rows: 1
   :widths: 20 20 60

   * - Item
     - Figure in the record's run
     - Reason
   * - slicer_preamplifier_gain
     - —
     - a cascode bias that follows the summer's common mode, for a preamplifier gain of at least 2 at the trained tap codes, and its row at every corner (design review DR31) wait for the margin part of the plan, section 8, item 6
   * - slicer_clock_edge_threshold
     - —
     - the latch sized with the preamplifier's gain, clk0's edge the same with err_en high and low, and their rows at every corner (design review DR32) wait for the margin part of the plan, section 8, item 6
   * - slicer_decision_memory
     - —
     - a harder reset of the latch, the model's decision-dependent offset and the row on the threshold's move with the previous decision (design review DR33) wait for the margin part of the plan, section 8, item 6
   * - error_level_step
     - —
     - the error slicer's level step measured at the trained tap codes (design review DR34) waits for the preamplifier gain of the margin part of the plan, section 8, item 6
   * - dummy_error_slicer
     - —
     - the odd half's dummy error slicer reduced to its preamplifier input pair with its StrongARM parked (design review DR35) waits for the margin part of the plan, section 8, item 6
   * - clock_path_supply
     - —
     - the clock path at 0.2 ps/mV or less from the strobe pads to the slicer clocks, and its row at every corner (design review DR36) wait for the margin part of the plan, section 8, item 6
   * - read_eye_training
     - —
     - read-eye training in the logic, with both halves judged together, the passing run that holds the start kept, its edges bracketed, the training rows from wck_en to mission and the trained-point rows (design review DR37) wait for the plan, section 8, items 6 and 7
   * - margin_estimate
     - —
     - the 1e-12 estimate with its threshold in the lane bench's coordinates, jitter taken to 8 sigma and crosstalk records free of the victim's tail (design review DR38) waits for the margin part of the plan, section 8, item 6
   * - training_state_for_scans
     - —
     - settling waits after every code change, a second adaptation that clears adapt_done, the convergence state and the votes, and the checker's error count in training (design review DR42) wait for the read-eye part of the plan, section 8, item 7

.. end unmet
