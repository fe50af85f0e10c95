=====================
Havrix design notes
=====================

Each note records a design failure met while the first lane was built, with
its cause and the fix taken. They are grouped by the part where they showed.
Every figure here comes from the schematic (the netlists of cells/ in ngspice
on the ASAP7 models, no layout) unless a note says it comes from the model.
Where a note names no run, its figures come from single-bench runs
(``signoff sim signoff/havrix.toml BENCH --corner C``) or from copies of a
bench's decks, run at the time the note was written; the notes of sections 3.6
to 3.16, 5.6 and 6.7 name their runs.

1 Channels
==========

1.1 Ripple from the via stub
----------------------------

With the stub placed after the bulk delay line, its reflection bounced
between the stub and the end of the ladder and left about 0.15 dB of ripple
on the insertion loss. The stub now follows the ladder directly, so that its
reflection dies out in the ladder's loss.

1.2 Neighbours added loss to the victim
---------------------------------------

Coupling the two neighbours to the long channel added 0.4 dB at 6 GHz to the
victim's own loss (10.62 dB), outside the channel_long_loss row. The ladder is
now fitted with the coupling present.

1.3 Fit alternated between two answers
--------------------------------------

Fitting the ladder first and solving the coupling afterwards flipped between
two solutions (coupling 0.11 and 0.30). Both are now solved in one fit.

1.4 Loss split and empty branches
---------------------------------

A free fit put 97 % of the short channel's loss in the conductor, and the
long channel could not reach a physical split with 16 sections of 5 ps. The
sections are now 6 ps long and the fit is pulled towards the physical split.
Branches that added under 1 % were left in the netlist. They are pruned and
the ladder refitted.

2 Model
=======

2.1 Both halves claimed the same bit
------------------------------------

Near the edge of the eye both clock edges could sit closest to the same bit's
peak, because each half's cursor was picked on its own and the clock table is
modulo 2 UI. The delay choice then failed at some codes. The two cursors are
now chosen together as a pair of opposite parity.

2.2 Truncated pulse record
--------------------------

A 1 ns pulse record missed 16 % of the DC swing, which shifted the whole eye
by about 20 mV against the threshold. The missing share is added back as an
exponential tail, and a record that misses more than 20 % is refused.

2.3 The plan's acceptance rule refused good slicers with noise
--------------------------------------------------------------

With seeded noise at the decisions, the rule that the counts at the final
code and its neighbour must lie on opposite sides of half refused about 2 %
of slicers whose offset was well inside the trim range. This happens when a
code sits on the threshold and noise puts its count on the wrong side. A trim
is now also accepted when a code of the pair was counted within three
binomial sigmas of half. Over 5000 seeded draws at each of five noise levels
no slicer inside the range was refused, and every refusal had its ideal code
above 127.

3 Lane benches
==============

3.1 Pulse responses overlapped the previous pattern
---------------------------------------------------

The first front-end deck launched an isolated zero after 24 UI of ones, but
the long channel's tail had not settled by then, so the fall pulse carried
the step's residue and summed to 1.4 times the DC swing. The model refused
it. The rise and the fall pulse now come from two decks, each starting from a
settled operating point, and each record starts a few UI before the pulse
arrives at the pad (about 1.3 ns on the long channel), with zeros before.

3.2 Clock loads shorted to bench sources
----------------------------------------

The first clock-phase deck reused the slicer fragment of the pulse decks, so
the error slicer's output and the deserialiser's bench source drove the same
node, and a renamed output left a wire capacitor alone on its net. The slicer
fragment now takes its output node names.

3.3 Level step beyond the trim range
------------------------------------

The error slicer's level step was first measured at level code 32 (about
100 mV), beyond the trim's reach, so the search ended at a rail. It is now
measured at code 8, with the pad raised above vref where the error slicer's
own offset leaves room.

3.4 Mismatch draws written into comments
----------------------------------------

The first mismatch draws were appended to each device line after its inline
comment, so ngspice never saw them and every slicer trimmed to the same code.
Inline comments are now stripped before a draw is added, and a test holds it.

3.5 Kickback landed on the sampling instant
-------------------------------------------

In the lane the summer output jumps by up to 20 mV in a spike that starts at
the slicer clock's 50 % crossing and is gone 10 ps later. The eye defined at
that instant is 30 mV at ff against 54 mV 5 ps earlier, and the model, which
carries no such spike, misses by more than 20 %. The first attempt measured
the kick on the pulse decks with a bench clock, whose sharper edge moved the
spike away from the crossing (3 mV). The pulse decks now hold the slicers in
reset, and the kick is measured on the clock path's decks with the real clock.
The spike itself is reduced in the slicer design (note 5.6).

3.6 Slicer offset spread twice the plan's budget
------------------------------------------------

The offset bench in the first whole sign-off run of 2026-12-20, before the
slicer changes below, gave at tt a raw sigma of 43 mV over the drawn chain, where the plan budgets about 20 mV, and 5 of 60 trims ended at a range
end. The first reading blamed the SR latch's one- and two-fin devices, because
their draws were the largest; that was a guess from the size of the draws, and
it was wrong. A scan at tt (a script outside the repository, on the offset
bench's calibration deck) that shifted one device at a time by its own sigma
and repeated the trim search showed the effect of each: the StrongARM's
cross-coupled NMOS (8 fins) about 16 mV each in a data slicer and 23 mV in the
error slicer, the summer's input pair about 11 mV each, the input, trim and
reset devices about 7 mV each, the error slicer's level pair 9 mV each, and
the SR latch less than one trim step. The cross-coupled NMOS are now 32 fins,
the trim DAC spans 0.40 VDD instead of 0.277 VDD, and the error slicer's trim
pair is 1.5 times its input pair, because its level pair and larger
cross-coupled share leave it with the widest spread. On the same scan's
undrawn slice the data slicer's step became 2.2 mV a code (about +-143 mV of
range) at tt. Single-bench offset runs at the four corners (``signoff sim``,
before the change of note 5.6) then gave raw sigmas of 32 to 35 mV, no trim at
a range end, and residuals of 3.3 to 7.5 mV. The whole sign-off run of
2026-12-20 after those changes, with the capacitors of note 5.6, gives
raw sigmas of 30.3 to 35.2 mV, no trim at a range end, residuals of 4.2 to
7.4 mV (ss_hot the worst) and a largest step, the error slicer's, of 3.2 to
3.7 mV.

3.7 Warnings of the operating point taken as failures
-----------------------------------------------------

The first log check failed a run on ngspice's warnings that gmin or source
stepping had failed, although the operating point then converged by a later
method. Only errors, aborts and failed analyses fail a run now.

3.8 Residual larger at ff than the step explains
------------------------------------------------

In the single-bench offset run at ff of note 3.6 nearly every residual is
positive, up to 7.5 mV, against at most one trim step (2.5 mV for a data
slicer) from the search alone. For seed 118 at ff, in trim searches and
operating points run by a script on that run's drawn netlist,
a trim search with the pad driven from 50 ohm at vref ends two codes away from
the search under calibration, while the operating points of the two states
give the same summer output to within 2 uV, so the difference is dynamic and
not a DC error of the calibration switch. Its cause is not found yet.

3.9 First decision after the clocks start
-----------------------------------------

The residual ramp counted the first evaluation after the clocks started,
before any kick had moved the summer outputs to where every later evaluation
finds them. At ff the first decision of a trimmed slicer came out one on a
ramp whose every other decision was zero, and the bench stopped on a slicer
that seemed to decide against its input. The ramp now leaves out the first
evaluation, as the trim search does, and the wider second ramp reads only the
slicers that the first one missed.

3.10 First deserialiser word caught between levels
--------------------------------------------------

In the first whole sign-off run of 2026-12-20, the lane
bench at ss_hot stopped because dout7 was at 0.16 V (0.24 VDD) at the
first word-clock edge. That word is latched while the divider starts, by
latches that held no clocked data before, and it carries only preamble bits.
Every later word was at full levels, with its outputs changing 183 to 470 ps
after the word edge of a 667 ps word. The bench now starts its bit comparison
and its level check at the second word.

3.11 Time step too small on the pad node
----------------------------------------

After the slicers were resized, the lane deck at ff and at tt with doubled
wire loads (single-bench ``signoff sim`` runs) stopped with a time step too small on the pad node, at 1.5 ns and
4.5 ns. The Gear method stopped in the same way; the trapezoidal method with
steps of at most 2.5 ps instead of 3 ps ran through at ff (copies of the ff
lane deck run by hand). After the clock drivers were resized the ff deck of a
whole sign-off run stopped again at 2.5 ps (4.3 ns, on the pad,
while an edge arrived through the bulk delay line). A 1 fF capacitor at the
open end of the via stub, a tighter truncation tolerance, a shunt
conductance, a tighter relative tolerance and the T lines' default breakpoint
tolerance did not help (the last moved the stop to 10.5 ns); steps of at most
2 ps ran through (copies of that deck, each with one change). The cause is not found. The lane bench now runs its
transient with steps of at most 2.5 ps and, when ngspice stops on a time step
too small, runs it again at 2 ps and then 1.5 ps, logging each rerun and
counting the CPU time of every attempt.

3.12 Pad shifts set in volts at the pad
---------------------------------------

The clock-phase decks held the pad 100 mV either side of vref, and the trim
step searches 170 mV. With a front-end gain of about 0.15 at the slow corners
100 mV is only about 15 mV at the summer, and the review of the first lane met
a mismatch draw whose odd slicer did not decide both ways on the clock decks at
three corners. In blocks-bench runs at ss_hot with draws 2 to 5, made before
the change (one ``signoff sim`` run a draw, 2026-12-20), every slicer decided
both ways, with the summer output 12 to 13 mV from its level at vref on either
deck, and the step searches moved each code by 10 to 22 codes either side of
the calibration code, so the measured step ranged from 1.35 to 2.54 mV. The
review's failing draw was not found among them. Every shift is now sized from
measurements of the same run (``benches/sizing.py``):

* the room is 0.9 of the nearer half of the received swing, from the pad
  levels of the pad decks and the chosen vref;
* the step searches use the whole room, and halve it, at most twice, while a
  slicer's searches on both sides end at a range end;
* the clock decks hold the pad (2e + 6) trim steps away from vref at the
  summer, divided by the measured gain, where e is the distance in codes
  between the calibration code and the driven code at vref found from the two
  step searches, plus one; with one usable side, e is the offset in codes over
  the codes spanned, plus three. The shift never exceeds the room, and the log
  says when the room cut it.

With this rule the blocks bench at ff with draw 2 held the pad 117 mV from
vref, and at the crossing slow_cold_high (ss_cold at 0.735 V) 137 mV, and both
ran through (``signoff sim``, 2026-12-20). The offset bench keeps its own fixed
steps.

3.13 Lane time step chosen by process
-------------------------------------

The lane first ran its transient with steps of at most 2.5 ps and reran it at
2 ps when ngspice stopped at ff (note 3.11), so ff paid for a failed run in
every sign-off. The largest step is now set by process: 2 ps at ff, 2.5 ps at
tt and 3 ps at the slow corners. The reruns at smaller steps stay as the
fallback, and each is logged. The lane at the second draw at ss_hot with
2.5 ps (``signoff sim`` of ``lane_draw2``, 2026-12-20) cost 233 CPU s for its
transient (0.91 CPU s a compared bit) and 467 CPU s with its block runs, over
the 450 CPU s allowed a lane run, which is why the slow corners now start at
3 ps. The same lane at 3 ps cost 207 CPU s (0.81 CPU s a bit) and 457 CPU s
in all, with an eye 0.09 mV higher and the same width. The lane at ff with
draw 1 and 2 ps from the start (``signoff sim`` of a copy of the lane bench,
2026-12-20) ran through with no rerun, but cost 314 CPU s for its transient
(1.22 CPU s a bit) and 554 CPU s with its block runs; the draw-2 lane at ff,
run later under less load, cost 228 CPU s for its transient (0.89 CPU s a
bit) and 444 CPU s in all. These runs shared the machine with other work (a
load of about 7 on 8 cores was seen during the draws of note 3.14), which
raises CPU time; the blocks stage alone cost 198 to 233 CPU s at ff on the
same day. The
lane run at ff is near or above 450 CPU s, and the block runs alone take 210
to 260 CPU s against the 150 CPU s of the plan, the clock-phase decks about
100 CPU s of them.

3.14 Lane over more draws and a second pattern
----------------------------------------------

``make draws`` runs the lane at ss_hot over draws 3 to 6 and, at draw 1, with
PRBS15 in place of PRBS7 on the victim; it is not part of CI. It was run on
the tree of this round with every part joined (commit 267978d, the front end
of note 4.7, the 8-bit trims and the clock path of section 6) on 2026-12-20,
schematic, folder build/final/draws, and the table gives its figures. Every
run compares 256 bits after a 40-bit preamble.

===========  ======  ====  ===============  ==============  ===============  =====
Run          Errors  Bits  Eye height (mV)  Eye width (UI)  eout mismatches  CPU s
===========  ======  ====  ===============  ==============  ===============  =====
draw 3       0       256   90.5             0.768           16 of 31         496
draw 4       0       256   81.8             0.792           0 of 32          472
draw 5       0       256   100.5            0.780           0 of 20          525
draw 6       0       256   91.5             0.756           0 of 16          522
PRBS15       0       256   90.2             0.804           0 of 32          467
===========  ======  ====  ===============  ==============  ===============  =====

No run made an error, and the eye height moved between 81.8 and 100.5 mV at
ss_hot against 95.8 mV for the lane's own draw. The eout mismatches of draw 3
come from the check's level reference, not from the error slicer (note
3.17). The same target on the first lane's front end (eye near 30 mV) gave
no error either, with widths that the threshold error of note 3.16 had
spread between 0.012 and 0.54 UI. The second draw runs in CI as the row
``prbs_long_draw2`` at ss_cold, where its eye width was least (0.744 UI at
ss_cold and tt on the first front end).

3.15 Crossed corners
--------------------

``make crossed`` runs the shortest bench of each block once at four crossings
of the specification's ranges that no locked corner holds, and writes the
results to the document Havrix crossed corners. The crossings are defined as
corners of their own in a configuration that the script writes into its run
folder, because signoff refuses rscale and cscale given with ``--at`` to a
deck (ctle, tap1) that names them only inside the cells. Two runs of the
target on 2026-12-20, the second after the changes of note 3.16, gave the same
figures and these misses (schematic, ``signoff sim`` through the target).

* CTLE boost at the highest code, fast process at 105 C with 0.665 V: 5.99 dB
  with the pad at the low end of the swing (6.13 dB at vref) against 6 dB. It
  is held by the project row ``ctle_boost_max_fast_hot_low`` and listed as
  pending. The target runs that row's settings on top of every crossing too,
  and on slow_cold_high they make ss at 105 C and 0.665 V with the resistors
  15 % low and the capacitors 15 % high, where it gave 5.95 dB.
* CTLE boost at the highest code, ss_hot with resistors and capacitors 15 %
  low: 5.58 to 5.68 dB over the swing against 6 dB. At ss_hot itself the
  figure is 6.53 dB; with only the resistors 15 % low it was 5.95 dB, and with
  only the capacitors 6.23 dB (the ctle bench at two more corners of their
  own, ``signoff sim``, 2026-12-20), so the resistors take the larger share.
  Listed, because no row can set rscale or cscale on the ctle deck.
* Tap-1 settling, ff with resistors and capacitors 15 % high: 82.6 ps against
  70 ps. In copies of the tap1 deck with a waveform written, the even summer
  output was within 1 mV of its final level from 30 to 10 ps before the even
  clock's 50 % crossing, and the clock edge of its data and error slicers
  then pulled it by 20 mV in the last 5 ps, which is more than 10 % of the
  179 mV tap-1 step, so the bench's last exit from the band falls at 82 ps.
  The resistors cause it: with rscale 1.15 and cscale 0.85 the figure was
  82.6 ps, with rscale 0.85 and cscale 1.15 it was 25.2 ps, with a spike of
  11.7 mV. This is the clock kick of note 5.6, here grown with the summer's
  load resistance, and it reaches the sampling instant. The cure belongs to
  the slicers' clock-to-input capacitors or the summer load, not to the
  bench. Listed, because no row can set rscale on the tap1 deck.
* Slicer residual after trim, ff with resistors and capacitors 15 % high:
  11.09 mV against 8 mV. Seeds 104, 105, 110, 114 and 116 each have a slicer
  at -10.8 to -11.1 mV, the end of the residual ramp, and seed 105's even trim
  ends at code 127 with the largest raw offset of 153.6 mV (raw sigma 37.5 mV,
  against 28.5 mV at slow_cold_high). Listed, because a row would rerun the
  offset bench, about 700 CPU s, in every CI run.

The timing-margin estimate, a stretch row, stays below 0.15 UI at every
crossing, as at the locked corners.

The figures above come from the first front end. ``make crossed`` on the
joined tree of this round (commit 5702f41, 2026-12-20 18:09 to 18:23 UTC,
schematic) met every row at slow_cold_high but the blocks bench, which
stopped in its clock deck (note 6.18). It missed the CTLE's top code at
fast_hot_low (5.61 dB) and fast_passives (5.42 dB, note 4.13), the tap1
bench's checks at slow_passives (note 4.14), the offset residual there
(8.33 mV), and the idle strobe at fast_hot_low (4 edges, 100.6 uA). The
full table is doc/crossed_corners.rst, and each miss is on the open list.

``make crossed`` on the tree with the slicers' preamplifiers, the strobe
receiver's PMOS pass device, the divider's reset and the CTLE's fourth branch
(commit ac9d446, 2026-12-21 15:29 to 15:51 UTC, schematic, beside a CI run
and the draws run) ran every bench at every crossing with no stop. The CTLE's
top code gave 6.37 dB at fast_hot_low, the idle strobe there 0 edges and
31.2 uA, the first clock edge 0.21 ns after wck_en, and the offset residual
at slow_passives 3.04 mV. The offset run at slow_passives now misses the
trim's reach instead (4.06 sigma, one trim at a range end), because the raw
sigma there grew to 38.0 mV with the preamplifier (note 5.9). The timing
margin at fast_passives (0.126 UI) is the one stretch miss.

3.16 Lane thresholds not referred to the summer's level
-------------------------------------------------------

Each slicer's offset is found by a trim search with the pad at vref, so it is
referred to the summer's output at vref, which carries the drawn offsets of
the CTLE and of that summer. The lane took the eye width and the error
level at the offset plus the trim alone, against the absolute summer output,
so a summer whose output at vref was 16 mV off put the threshold at the edge
of the eye. In the draw-4 lane at ss_hot the odd eye ran from -0.4 to
29.6 mV, and the printed width was 0.012 UI with no error in 256 bits. The
blocks stage now measures each summer's output at vref by an operating point
under calibration conditions (slicers held in reset), and the lane adds it to
the threshold and to the error slicer's level. Recomputed from the stored
waveforms, the widths become 0.732 to 0.792 UI over the draws of note 3.14,
and 0.792 UI for draw 1 at ff (0.684 as printed). The operating point leaves
out the slicers' kick, about 2 to 3 mV. The model reads the same offsets
against a pulse response whose levels are absolute summer outputs, so its
thresholds may carry the same error; this was not checked.

3.17 Error bits checked against a level read at other trim codes
----------------------------------------------------------------

In the lane over more draws (``make draws`` at ss_hot, 2026-12-20,
schematic) draw 3 gave 16 of 31 eout bits unlike the sign of y less the
level at their own even bit, with no error in 256 bits, and a lane run at
ss_hot on a tree with another CTLE gave 5 of 21. The check takes the level as
the error slicer's threshold plus the level code times the level step of the
blocks stage. That step comes from a trim search with the pad 160 mV above
vref, which ends near trim codes 187 to 219, far from the lane's trim code,
and there it was 5.05 mV a code against 2.4 to 3.1 mV near the centre trim
(note 8.6). Sorted by y, the eout bits of the ss_hot run were one from
y = 63 mV up and zero from -35 mV down, and the mismatches were exactly those
between 63 mV and the computed level of 85 mV, so the error slicer and the
word order were right and the reference was wrong. A check that measures the
error slicer's threshold on y at the lane's own trim and level codes, by a
pad search with the termination off, gave 57.0 mV on that run and no
mismatch. With the lane's own strobe receiver its search deck saw the error
slicer decide 0 even with the pad at VDD at every corner (``signoff sim`` of
the lane, 2026-12-20), so it is not taken in this round, and the check keeps
the level step of the blocks stage. The lane's own draw gives no mismatch at
any corner.

The model also reads that level step, so the level code that training gives
puts the error slicer near half the amplitude the model aims for (about
47 mV against 86 mV in that ss_hot run). The sign-sign loops of h1 and h2
need only the sign of the error, so this moves the trained level, not the
taps' convergence; it is not changed here. Note 3.20 gives the cause of the
search deck's stop and the check that replaced this one.

3.18 Lane operating point with the strobe receiver enabled
----------------------------------------------------------

The lane deck held ``wck_en`` high from the start, so its operating point
was found with the strobe receiver running and the pads near their crossing,
the case of note 6.10. With the slvt pass device tried in note 6.18, the lane
at the second draw at ss_cold stopped on its operating point after gmin and
source stepping had failed, and a copy of the deck converged with ``wck_en``
low. The lane deck now finds its operating point with ``wck_en`` low and
raises it at 50 ps, before the strobe starts at 100 ps, as the clock decks
do.

3.19 Mismatch draws followed netlist order
------------------------------------------

Each device's threshold draw was the next number of one generator seeded with
the draw's seed, taken in netlist order, so a device added to one cell moved
the draw of every device after it. The CTLE's fourth boost branch of note
4.13 was refused for that reason, because it put the lane on another draw on
which the ff clock deck stopped. Each device now takes its draw from a
generator of its own, seeded from the SHA-256 hash of the seed and the
device's instance path (``1/xsum_e.nin1`` for the even summer's Nin1 in
draw 1), not from Python's salted hash. A device added, removed or moved in
one cell leaves every other draw in place, and the two copies of a cell draw
apart. Unit tests add a device to the summer and check every other draw, the
sigma and mean over 400 seeds, the scaling with fins, and the two copies of
each cell.

Every draw is new with this change: draw 1 of the lane, draw 2 of
``lane_draw2`` and seeds 101 to 120 of the offset bench. The offset bench was
run at every corner on the tree of commit c34869e on 2026-12-21 (schematic,
``signoff sim signoff/havrix.toml offset --corner C --out build/offset_C -j 1``,
one run after another), and the table gives its figures with the bench's own
CPU seconds and the wall time of each run.

=======  =============  ==============  ============  ==================  ======  ======
Corner   Residual (mV)  Raw sigma (mV)  Raw max (mV)  Trim range (sigma)  CPU s   Wall s
=======  =============  ==============  ============  ==================  ======  ======
tt       2.57           27.3            79.2          6.25                299     308
ss_hot   2.45           26.0            75.8          6.15                269     276
ss_cold  3.04           26.2            74.6          6.42                304     311
ff       3.10           28.2            78.8          6.06                276     282
=======  =============  ==============  ============  ==================  ======  ======

Every offset row is met at every corner, with no trim at a range end and
the trim steps unchanged (1.56 to 1.70 mV). The raw sigma is 26 to 28 mV
against 28 to 30 mV on the old seeds in the release run of 2026-12-21.

The lane benches were run on the tree of commit 3dfaca6 on 2026-12-21
(schematic, ``signoff sim signoff/havrix.toml BENCH --corner C --out
build/NAME -j 1``, at most two at once). The lane at tt runs its row at
doubled wire loads too. The table gives the figures as the benches printed
them, with each run's own CPU figure (block runs, lane transient, the error
slicer's search of note 3.20 and Python; for lane_short the closed loop too).

===================  =======  ======  ===========  ==========  =========  ============  =====
Bench and corner     Errors   Bits    Eye (mV)     Width (UI)  Gap (%)    eout          CPU s
===================  =======  ======  ===========  ==========  =========  ============  =====
lane, tt             0        256     120.4        0.744       8.6        0 of 29       339
lane, tt, wire 2x    0        256     119.0        0.756       8.1        0 of 31       327
lane_draw2, ss_cold  0        256     97.4         0.780       12.3       0 of 31       329
lane_short, tt       0        256     107.3                                             285
===================  =======  ======  ===========  ==========  =========  ============  =====

Every row that these runs hold is met, the new rows ``eout_bit_order_draw2``
and ``eout_checked_draw2`` among them. The lane at tt gave 0.368 pJ a bit
against 0.315 pJ on the old draw in the release run, inside the 1.5 pJ limit,
and lane_short 0.301 pJ. The one row that the new draw 1 missed was
``eout_bit_order`` with the old reference of note 3.17. A first lane run at tt
on commit c34869e, before the check of note 3.20, gave 4 of 21 error bits
unlike the block runs' level of 70.1 mV, all of them ones at y between 54.9
and 59.1 mV, while the error slicer's threshold measured since is 47.9 mV.
The lane at the other corners, the blocks bench and lane_short away from tt,
and the planted faults were not run on the new draws in this round.

3.20 Error bits checked at the error slicer's measured threshold
----------------------------------------------------------------

The eout check of note 3.17 took the error slicer's level from the block runs'
level step, which is read far from the lane's trim code, and so gave
mismatches on every draw but the project's. The pad search that was to replace
it stopped at every corner, because the error slicer decided 0 with the pad at
VDD. The cause was found by running the lane at tt on the tree of that search
(commit aa275ba, the strobe receiver's lvt pass device, draw 1 of the old
order, ``signoff sim ... lane --corner tt --at wirefactor=1``, 2026-12-21).
The other corners were not run again. The lane trained the error slicer's trim
to 154 and its level to 23, and the search stopped with the slicer at 0 at
both ends of its range. In copies of the search deck at those codes the error
slicer decided 0 at every pad level, with y at 129 mV by the operating point
(pad at VDD) and still at 206 mV (pad driven to 0.9 V, past the received
swing). At level 8 the decision turned between 46 and 75 mV, at level 12
between 75 and 103 mV, and at levels 16 and 20 it never turned up to the pad
at VDD. At the centre trim (128) the same slicer decided one at level 23
already with y at 46 mV. The level's working range (note 8.6) therefore
depends on the trim code. With the trim 26 codes above its centre, which this
draw's offset asks for, the trim pair already takes part of the imbalance that
the level pair needs, and the range ends between codes 12 and 16.

The lane's own 32 error bits on that run were all 0, 17 of them on ones with y
up to 121.7 mV, so the search deck was right. The level that the earlier check
computed from the block runs, 144.7 mV on that run, lay above every sample, so
that check would have found no mismatch there with an error slicer that never
decided one. The search deck holds no strobe receiver, so the receiver could
act only through the clock phases that training ran on and hence through the
trained codes.

The check now measures the error slicer's threshold on y at the lane's own
trim and level codes. Each deck holds the slice's front end, summers and
slicers at those codes with the termination and taps off, the pad driven from
50 ohm, and bench clocks. It reads the error slicer's decision at the second
even edge and y at that edge's 50 % crossing, where the lane reads y, so the
kick of the slicers is in both. Both ends of the pad range (100 mV below vref,
and VDD, the highest level the pad reaches in the lane) are decided first,
then 8 halvings place the threshold to under 1 mV of y. Where both ends give
the same decision the threshold lies beyond the received swing, and the
check keeps it as a bound. Bits whose y lies 10 mV or more on the side of the
bound are checked, and the others are left out, so a slicer out of its range
is still checked against its own behaviour and ``eout_checked`` shows how many
bits that left. The lane prints the threshold (``eout_threshold_mv``) and the
search's CPU time (``eout_cpu_s``). The measurement is in benches/eout.py with
unit tests for a known threshold, both bounds, an inverted slicer, a y that
does not rise with the pad, and garbled or missing answers.

The search takes 10 decks and cost 11.7 to 17.2 CPU s a run here, 4 to 5 %
of a lane run of 327 to 379 CPU s, against the lane's budget of about 530 CPU s
on this machine (280 on the review's machine). The table gives the measured
thresholds against the block runs' estimate and the check's result on every
run of this round.

=========================  =====  =====  ==============  =============  ===========
Run                        Trim   Level  Threshold (mV)  Estimate (mV)  eout
=========================  =====  =====  ==============  =============  ===========
lane, tt                   103    17     47.9            70.1           0 of 29
lane, tt, wire 2x          103    17     48.6            71.2           0 of 31
lane_draw2, ss_cold        132    17     33.3            46.2           0 of 31
make draws, tt, draw 2     131    20     44.3            64.5           0 of 32
=========================  =====  =====  ==============  =============  ===========

No error bit disagrees with its own bit on either project draw, at tt and
ss_cold, so the eout check holds and the open item ``draws:eout_reference``
is taken off. The model still reads the block runs' level step, so the level
that training gives can leave the error slicer's working range where the
trim sits well above its centre, as on the old tree above. The check then
holds only on one side, and the level loop in silicon would walk the code
down. This is the model's level step of note 3.17, not changed here.

3.21 Lane over draws at every corner
------------------------------------

``make draws`` (reports/draws.py) now runs the lane at every corner over eight
draws (1 to 8, the project's two among them), and at draw 1 with PRBS15 at
ss_hot as before, outside CI. It takes ``--jobs``, ``--corners`` and
``--draws`` (``make draws DRAW_OPTIONS="--corners tt --draws 1,2"`` for a
smaller run) and writes the document Havrix mismatch draws (doc/draws.rst)
with each run's errors, bits, eye height and width, model gap, error bits
unlike their own bit and error bits checked. A run that stops is listed with
the cause read from its own log, and every stop and every run with errors
or error-bit mismatches is printed as a row ready for the open list under
``draws:``. The run's command, tree and selection are kept in its folder, so
``--report`` can write the document again from the runs.

A smoke run of two draws at tt (``make draws OUT=build/smoke2
DRAW_OPTIONS="--corners tt --draws 1,2"``, two runs at once, commit 739d486,
2026-12-21 13:27 to 13:34 UTC, schematic) gave no error in 256 bits on either
draw, eyes of 120.4 and 127.3 mV, widths of 0.744 and 0.780 UI, model gaps of
8.6 and 5.0 %, and no error bit unlike its own bit (29 and 32 checked), in 362
and 373 CPU s a run and 400 s of wall time. That run is the one in
doc/draws.rst. An earlier smoke run on commit 35bb313 gave the same figures.

The recorded run (``make draws OUT=/work/rec DRAW_JOBS=5``, tree ac9d446 with
the slicers' preamplifiers, the strobe receiver's PMOS pass device, the
divider's reset and the CTLE's fourth branch, 2026-12-21 15:29 to 16:35 UTC,
schematic, beside a CI run on a shared machine) is the one in doc/draws.rst
now. Of its 33 runs, 32 gave no error in 256 bits, with eyes of 88.8 to
103.5 mV at ss_hot, 102.1 to 112.0 mV at ss_cold, 120.7 to 145.8 mV at tt
and 135.7 to 160.9 mV at ff. The lane at ss_cold on draw 7 stopped in its
clock deck on an odd-slicer decision that was not steady with the pad held
30 mV from vref, the stop of note 6.19 on another draw. Draw 5 gave model
gaps of 22.8 % at tt and 23.9 % at ss_hot (note 3.24), and draws 5 and 6
gave 1 to 4 error bits unlike the searched threshold at tt and ff (note
3.23). Each of these is on the open list under ``draws:``.

3.22 Tap-1 bench on the slice's own front end and clocks
--------------------------------------------------------

The tap1 bench drove each summer from an ideal source of its own through 300
ohm, clocked the slicers from ideal sources through a bench buffer, and read
the slicer input and the settled tap-1 share at the clock's 50 % crossing. At
ff that instant lies inside the slicer's kick (note 9.2), and the shared CTLE
output, the delay line's clock drivers and the crossing wires of the tap-1
pairs were not in the deck (design review DR26). The deck now drives the pad
from the channel's 50 ohm with the termination off (code 31), the reference at
code 37 and the CTLE at code 0. Both summers sit on the CTLE's shared output
with the data slicers, the error slicer, the odd half's dummy and every wire
capacitor of the slice, the crossing wires of the tap-1 pairs included, and
the clocks come from the delay line's own drivers at code 0 with its input
driven from a source. The divider and the deserialiser are replaced by
inverters of their input gates, because with them the deck took nearly three
times the CPU time.

Every summer is read 10 ps before its clock's 50 % crossing, where integration
starts. ``settle_ps`` keeps its definition. It runs from the launching clock's
50 % crossing to the last entry of the other summer into the band of 10 % of
its tap-1 step around its final value, at the full-scale h1 code with 20 mV at
the launching slicer, the worse of both halves. The summer must be inside the
band at the receiving slicer's read, and the final value is the mean over the
30 ps that end two slots after the launch at the read instant. The settled
shares ``f1_even`` and ``f1_odd``, which the block runs pass to the model, are
read at the same instant. ``kick_mv`` is the largest move of either summer
from its read instant to the split of its data slicer, over every clock edge
from the first launch to the last receiving edge whose pad level was held from
a UI before the read to the split. The split is the first instant at which the
integration nodes stand 50 mV apart, or the regenerating output nodes where
the integration nodes never do. For a 20 mV input the integration nodes peak
at 27 to 40 mV apart before regeneration pulls both down (tt, steps of 0.5
ps). The figures are computed by ``benches/tap1.py`` from the deck's
waveforms.

At full-scale h1 a small input only makes the decisions alternate, and a
decision can repeat the one before it only where the summer input exceeds h1.
The front end compresses above vref (its gain at tt falls from 0.57 at vref to
0.32 at the top of the swing), so every repeat is made below vref. At ss_hot
that puts the pad at 0.26 to 0.27 V for the launches to -, 29 to 34 mV under
the low end of the received swing, where the front end's gain is 0.435 against
0.445 at vref (DC sweeps of the pad with the tap-1 pair held, 2026-12-21). A
launch to + needs both halves at - and a small input, and the front end takes
more than a UI to settle, so the clock at the delay line's input pauses for
one period before each such launch while the pad moves. At code 4 the CTLE's
boost branch kept the summers moving two UI after a level change (a gain of
0.90 read between 1.5 and 2.5 UI after a change, against 0.60 at code 0 and
0.57 at DC), so code 0 is used. The delay line's first edge out of the
operating point came up to 34 ps later than the edges that follow (ss_hot), so
the slot grid starts at its second edge.

Each launch's pad level is calibrated to 20 mV in a run of its own. The first
guess comes from two operating points, with the pad at vref and 150 mV below
it, and lands within 10 mV of 20 mV at every corner, and one Newton step with
their gain brings each launch to 19.0 to 20.2 mV in the measured run (the
bench fails outside 18 to 22 mV). A secant through the reads of other slots of
the same run missed by up to 7 mV, because a summer stands 2 to 5 mV apart
from one slot to the next at the same level and tap state, with the kick's
residue and the tap legs' held gates.

The table gives the old and new bench at each corner. The old figures are
``signoff sim signoff/havrix.toml tap1 --corner C --out build/old_C -j 1`` run
in a copy of the tree of commit e349797 (2026-12-21, 12:49 to 12:50 UTC), the
new ones the same command on this tree at commit f01a77e (13:33 to 13:36 UTC).
Both are schematic. The CPU seconds are those of each run's deck, run again in
its own folder with the old and the new deck of a corner back to back (13:52
to 13:56 UTC, load average 2 to 5 on 8 cores). The cells that the old deck
uses are the same on main at commit 44979c5. The new deck run again on this
tree merged with that commit, which gives the CTLE its fourth boost branch
(commit 2c6d76a, 14:08 to 14:14 UTC), gave every figure of the table within
0.2 %, in 17 to 24 CPU s a run at a load average near 4.

.. list-table:: Tap-1 bench, old and new deck (schematic)
   :header-rows: 1

   * - Corner
     - Settling, old (ps)
     - Settling, new (ps)
     - New, into even and odd (ps)
     - Settled share even, old and new
     - Settled share odd, old and new
     - Kick, new (mV)
     - CPU s, old and new
   * - tt
     - 26.60
     - 27.97
     - 27.97, 27.47
     - 1.035, 1.024
     - 0.995, 1.013
     - 14.8
     - 7.3, 26.4
   * - ss_hot
     - 30.93
     - 33.84
     - 33.84, 33.58
     - 1.026, 1.034
     - 0.994, 1.048
     - 9.6
     - 7.2, 25.9
   * - ss_cold
     - 28.95
     - 27.47
     - 27.47, 27.05
     - 0.993, 0.999
     - 1.002, 1.018
     - 11.0
     - 8.9, 26.4
   * - ff
     - 81.15
     - 25.40
     - 25.40, 24.98
     - 1.040, 1.002
     - 0.997, 0.993
     - 23.1
     - 7.0, 23.3
   * - tt, doubled wire loads
     - 27.92
     - 29.72
     - 29.72, 29.33
     - 1.044, 1.023
     - 0.997, 1.010
     - 15.4
     - 7.9, 25.6
   * - ss_hot, doubled wire loads
     - 32.90
     - 37.00
     - 37.00, 36.82
     - 1.035, 1.036
     - 0.993, 1.050
     - 8.6
     - 7.9, 26.8
   * - ss_cold, doubled wire loads
     - 30.47
     - 28.73
     - 28.73, 28.44
     - 1.000, 1.001
     - 1.002, 1.018
     - 9.9
     - 8.3, 22.0
   * - ff, doubled wire loads
     - 81.33
     - 26.16
     - 26.16, 25.74
     - 1.052, 1.000
     - 0.997, 0.994
     - 23.0
     - 8.2, 23.7

Every settling row is met with the new deck, ``tap1_settle_typical_fast`` at
tt and ff too, and ff no longer reads the kick (25.4 against 81.2 ps). The
kick is 8.6 to 23.1 mV against the 5 mV of ``tap1_kick``, which is missed at
every corner and listed as open, since keeping the kick off the summer outputs
is the slicers' fix of design review DR23. The largest kicks come on edges
with about 150 mV at the slicer, whose integration nodes split 2 to 5 ps
before the clock's 50 % crossing (14.8 mV at tt, 23.1 mV at ff), and on the
launches to + at ff (11.5 and 15.2 mV). The 20 mV launches to - give 3.6 to
7.7 mV. At the slow corners the delay line's clocks take about 35 ps from 10
to 90 %, so 10 ps before the 50 % crossing a clock has already risen by 17 to
27 % of the supply, and the summers have begun to move (up to 11 mV at ss_hot
before its reads), which the settled shares of up to 1.087 there hold. A
reading tied to the clock's level would see that move, but the bench keeps the
instant of 10 ps before the crossing. At ff with resistors and capacitors 15 %
high, where the old deck stopped on its own checks (note 4.14), the new one
gives 31.5 ps and a kick of 30.8 mV (``signoff sim`` of the crossed
configuration of ``make crossed``, 13:46 UTC, and again on the merged tree at
14:14 UTC).

The measured run takes steps of at most 1 ps, the first-edge and calibration
runs 2 ps. Against steps of 0.5 ps in the measured run (hand runs of the deck
with signoff's header, 2026-12-21) the settling time moved by at most 0.03 ps,
the settled shares by at most 0.002 and the kick by 2 to 3 % (tt 14.76 against
15.05 mV, ff 23.14 against 23.86 mV, ss_hot 9.58 against 9.81 mV). With 2 ps
the kick read 9 % low at tt and 18 % low at ff, and 1.5 ps, 5 % low, saved
about a tenth of the CPU time, so neither is taken. With 3 ps the calibration
run stopped at ff on a time step too small. The bench costs 17 to 27 CPU s a
run here against 7 to 9 for the old deck, about three times, and is over the
plan's 10 CPU s a run on the review's machine (about 19 here). The block runs
read the same deck for the model's settled shares. In the blocks run at tt
(``signoff sim signoff/havrix.toml blocks --corner tt``, 13:47 UTC,
``build/blocks_tt``) it took 20 of the 165 CPU s of 51 decks, against about 9
before (note 13.13), so each of the 17 block and lane runs of CI costs about
11 CPU s more. That run gave the short channel's eye and both training times
of the release run at tt, and a timing margin of 0.1067 against 0.1062 UI. The
lane and the other corners' block runs were not run with the new deck.

3.23 Error slicer's search clocked with a slower edge than the lane
-------------------------------------------------------------------

The lane over draws 1 to 8 at ff and ss_cold (``python3 reports/draws.py
/work/pre/draws --jobs 4 --corners ff,ss_cold`` on commit 33f1a79,
2026-12-21, schematic) gave no bit error, but error bits unlike the search
of note 3.20 on three draws: 16 of 31 at ff draw 4, 10 of 31 at ss_cold
draw 5 and 2 of 30 at ss_cold draw 3. At ff draw 4 the search found the
error slicer at trim 158 and level 25 deciding 0 at every pad level up to VDD
(y up to 126.1 mV), while in the lane each of the 16 ones (y from 94.9 to
119.4 mV) gave an error bit of 1 and each of the 15 zeros gave 0. The word
order was therefore right and the reference was wrong.

The search decks drove clk0 and clk180 from the bench clock buffer of
benches/drivers.sp, whose 8-fin output stage, loaded by the three slicers'
tails, gave an edge of 31.8 ps from 20 to 80 % at ff. In the lane clk0 comes
from the delay line and rises in 16.9 ps. Hand runs of the search deck on the
netlist and codes stored with the ff draw-4 run (2026-12-21) gave the
following decisions.

=====================================  =======================  ========================
Deck at trim 158, level 25             y of a one (mV)          Error slicer decides
=====================================  =======================  ========================
Bench buffer, pad held at VDD          126.1                    0
Bench buffer, pad stepped every 2 UI   171.1 to 172.5           0
Taps on or termination at code 14      100.1 to 126.1           0
24-fin buffer (11.9 ps), pad held      86.4                     1
24-fin buffer (11.9 ps), pad held      65.9                     0
=====================================  =======================  ========================

Sixty clock periods with the pad held moved the trim and level pairs'
differential gate voltages by under 1 mV, so their settling is not the cause.
The threshold of this slicer depends on the clock edge, most strongly with
the trim far from its centre, where note 3.20 found its level range cut short.

The search now clocks its slicers through the slice's own delay line at the
lane's ``dly`` code, with the divider and deserialiser on clk0 and clk180 as
in the lane and a bench clock on ``clk_in`` in place of the strobe receiver
(``lane_clocks`` in benches/eout.py, on ``slice_clocks`` of benches/blocks.py
since note 11.4). The decision is read at the second falling crossing of
clk0, because the delay line moves the edges. In this
deck clk0 rises in 16.7 to 16.9 ps at ff draw 4 (16.9 ps in the lane) and in
26.7 ps at ss_cold draw 5 (26.6 ps in the lane). Unit tests check the delay
line's code and loads in the deck, the read instants and that a missing
``dly`` code fails.

The table gives the search of commit cb748d1 run by hand on the netlists
and codes stored with each run, with the check applied again to the lane's
stored waveforms.

=====================  ==============  ==============  ===========  ===========  =====
Run                    Old threshold   New threshold   Old eout     New eout     CPU s
=====================  ==============  ==============  ===========  ===========  =====
ff, draw 1             45.6 mV         47.2 mV         0 of 32      0 of 32      54.9
ff, draw 4             above 126.1 mV  72.2 mV         16 of 31     0 of 32      56.4
ff, draw 5             54.1 mV         57.9 mV         0 of 32      0 of 31      54.0
ss_cold, draw 1        29.7 mV         32.3 mV         0 of 32      0 of 30      45.1
ss_cold, draw 3        46.0 mV         49.2 mV         2 of 30      1 of 28      60.4
ss_cold, draw 5        47.1 mV         57.1 mV         10 of 31     4 of 22      59.4
=====================  ==============  ==============  ===========  ===========  =====

The search cost 45 to 60 CPU s a run in these runs, made two at once, against
3 to 17 CPU s before, so a lane run grows by up to about 57 CPU s, to at most
about 440 CPU s at ff, inside the lane's budget of about 530 CPU s on this
machine. The lane at ff draw 4 was run
again on commit cb748d1 (``signoff sim`` of that draw's configuration from
reports/draws.py, ``--corner ff -j 1``, 2026-12-21 15:04 to 15:10 UTC,
schematic). It gave the threshold of 72.2 mV, 0 of 32 error bits unlike
their own bit, no error in 256 bits and an eye of 124.0 mV as before, with
the search at 36 CPU s and the whole run at 353 CPU s. The other draws were
not run again.

At ss_cold draw 5 the error bits of the ones do not follow a single
threshold. Ones at 60.2 and 61.9 mV gave 1, and ones at 67.6 to 68.6 mV
gave 0. Every one that gave 1 followed a one, but so did five of those that
gave 0. A deck at that draw's codes
with the pad stepped every 2 UI decided 1 on every one down to 72.6 mV. Read
10 ps before the clock's crossing, the search gives 57.9 mV. Read there in
the lane, the ones that gave 1 lie from 68.0 mV up and those that gave 0 up
to 69.6 mV, with one at 74.9 mV, so the lane's error slicer sits about 11 mV
higher than the search at that draw.
The remaining 4 mismatches (and the 1 at ss_cold draw 3) are not explained.
The block runs' trim searches use the same bench clock buffer, so the data
slicers' offsets and the error slicer's level step are also read at the
slower edge. This was not checked.

3.24 Model eye read both halves on the even summer
--------------------------------------------------

The model gap on draw 5 (32.6 % at ff, 24.2 % at ss_cold, in the run of note
3.23) comes from the odd half, the worse half of the lane in both. Compared
bit by bit with the lane's y at the clock crossing, the model's odd zeros lay
on average 46.6 mV (sd 7.6 mV) below the lane's at ff and 31.9 mV below at
ss_cold, while its odd ones lay within 4.6 mV and its even bits within 8.5 mV
on average. The
front end's pulse responses (``front_end_pulse`` in benches/blocks.py) are
recorded on the even summer only, and the model applies them to both halves.
Operating points of the stored netlists with the slicers in reset show that
the odd summer of draw 5 has a lower gain than the even one, not only an
offset. The table gives y of each summer against the pad.

=========================  ===========  ===========  ===========  ===========
Pad from vref (mV)         ff even      ff odd       ss_cold even ss_cold odd
=========================  ===========  ===========  ===========  ===========
-200                       -152.1       -106.3       -116.0       -82.2
0                          -14.6        8.4          -9.7         6.1
+197 (VDD)                 111.3        120.5        81.8         83.5
=========================  ===========  ===========  ===========  ===========

Over this range the odd summer's slope is 0.571 against 0.663 for the even
summer at ff (14 % lower), and 0.438 against 0.523 at ss_cold (16 % lower). At ff draw 3,
where the gap is 6.8 %, the two summers differ by 17 to 24 mV over the same
range, an offset that the eye height does not see. The fix is to record the
pulses on both summers and give each half its own pulse and levels in the
model. It is not made in this round, so the model gap stays above the
specification's 20 % on draw 5.

4 Front end
===========

4.1 Degenerated common-source CTLE lost gain at the top of the swing
--------------------------------------------------------------------

A plain degenerated common-source stage let its source rise into its falling
drain at the high end of the pad swing, where its gain fell to 0.43 of the
gain at vref (tt). The input device now has its drain at vdd and the output is
taken from a common-gate stage that carries the degeneration current.

4.2 Resistor-tail follower clipped at the bottom of the swing
-------------------------------------------------------------

Without attenuation a resistor-tail follower kept only 0.65 to 0.87 of its
gain at the low end of the swing (0.296 V at ss). A compensated 0.6 divider
around vref and a current sink hold the gain within 7 % of its value at vref
over the whole swing at every corner.

4.3 Plain switched boost capacitors could not meet both ends
------------------------------------------------------------

No weighting of switched capacitors reached 6 dB at ff while keeping the steps
under 1.5 dB at ss_hot (the best was 1.8 dB). Each boost branch is now a
capacitor in series with a resistor and its switch, with weights set by
simulation at every corner.

4.4 Mirror tails gave a large CTLE output offset
------------------------------------------------

With mirror tails on the common-gate stage and its replica the output offset
sigma was 25 mV. Resistor tails bring it to 3.2 mV, because the tail current
then depends on the threshold only through the drop across the resistor.

4.5 Leaky termination switches moved the pad during calibration
---------------------------------------------------------------

slvt termination switches leaked through the calibration short and left
3.8 mV between pad and vref at tt. rvt switches and a larger calibration
switch bring this to 0.14 mV or less.

4.6 Smaller misses
------------------

vref code 0 was only 0.6013 VDD at ss, fixed by new resistor values. Kickback
moved vref by 1.14 mV peak to peak at ff with 2 pF of decoupling; 3 pF gives
0.78 mV. The attenuator had a 0.36 dB shelf from the follower's gate
capacitance, which 7 fF more on the top capacitor removes.

4.7 Front end attenuated the long channel's eye
-----------------------------------------------

The first lane's pad-to-summer DC gain was 0.141 (-17 dB) at ss_cold, and its
eye at the summer output 29.3 mV (ss_cold) and 30.0 mV (ss_hot) against the
50 mV row. The 0.6 divider to vref, the follower, a common-gate stage whose
load was half its degeneration and a summer of gain near 1 all lost signal,
and the summer tails sat in triode because the CTLE's output common mode was
0.40 to 0.51 V. The divider now goes 0.75 towards vdd, the common-gate load is
300 ohm on 520 ohm of degeneration at two thirds of the follower's current,
and the summer pair (64 fins at 4 uA a fin, 250 ohm between the sources)
gives a gain near 1.7. The table gives the ``ctle`` bench's figures of the
new front end at each corner (single-bench ``signoff sim`` runs of
2026-12-20, schematic).

.. list-table:: Front end from the ``ctle`` bench
   :header-rows: 1

   * - Corner
     - Pad to summer DC gain (dB)
     - CTLE DC gain (dB)
     - Least Vds less Vdsat (mV)
     - Boost at code 7 (dB)
     - Boost at code 0 (dB)
   * - tt
     - -4.49
     - -10.52
     - 110.5
     - 6.51 to 6.67
     - -0.31 to -0.22
   * - ss_hot
     - -6.45
     - -11.21
     - 86.1
     - 6.10 to 6.26
     - -0.25 to -0.19
   * - ss_cold
     - -5.99
     - -10.90
     - 65.7
     - 6.22 to 6.35
     - -0.09 to -0.04
   * - ff
     - -3.69
     - -10.26
     - 132.3
     - 6.32 to 6.51
     - -0.36 to -0.26

The least room under a current source is that of the follower's sink at the
low end of the swing (pad at 0.444 vdd); the summer tails keep 84.7 mV there at
ss_cold. The largest boost step is 1.49 dB (tt, code 3 to 4). At tt the CTLE
draws 1.31 mW and both summers 0.70 mW with their taps off. The summer
output's time constant with the even half's loads is 4.5 ps at tt, against
5.0 ps before, taken from the -3 dB point of the differential output
impedance in a hand-run copy of the ``tap1`` deck. The table below gives the single-bench lane runs of the same day (``signoff sim ...
lane``, schematic, 256 compared bits each, mismatch draw 1).

.. list-table:: Long channel, ``lane`` bench
   :header-rows: 1

   * - Corner
     - Errors
     - Eye height (mV)
     - Eye width (UI)
     - Model gap (%)
     - Eye height, doubled wire loads (mV)
   * - tt
     - 0
     - 125.0
     - 0.552
     - 2.3
     - 123.2
   * - ss_hot
     - 0
     - 92.0
     - 0.516
     - 2.0
     - 91.4
   * - ss_cold
     - 0
     - 102.2
     - 0.516
     - 2.9
     - 102.5
   * - ff
     - 0
     - 138.0
     - 0.564
     - 9.2
     - 137.9

Every run with doubled wire loads had no error either. Energy per bit at tt
is 0.245 pJ, against 0.262 pJ before.

4.8 Follower sink in triode at the low end of the swing
-------------------------------------------------------

An operating point of the first lane's CTLE at ss_cold (a hand-run copy of
the ``ctle`` bench's deck) put the follower's source at 0.155 V with the pad
at 0.313 V, against a Vdsat of 0.16 V for the sink, which ran from the
slice's nbias at 10 uA a fin. The follower's current moved from 0.72 to
1.23 mA over the swing. The sink and the summer tails now run at about
3 uA a fin from their own resistor-referenced diodes inside the CTLE and the
summer, where Vdsat is near 0.1 V, and nbias is left to the strobe receiver.

4.9 Boost fell with the common-gate current
-------------------------------------------

Halving the common-gate stage's current for a larger load raised its 1/gm,
which sits in series with the degeneration, so the top code gave only 5.3 dB
at ss_cold with the first lane's boost branches. Larger branches brought the
top back but gave steps of 1.6 to 1.8 dB at the low codes at tt. The stage
now runs at 0.67 mA, the branches of code bits 0, 1 and 2 have 1.08, 1.07
and 1.11 times the first lane's admittance, and Ctop was raised from 204 fF
to 235 fF, which lifts every code alike until code 0 is just under 0 dB at
ss_cold. A wider summer pair (96 fins) took 0.3 dB off every code through
its input capacitance and was dropped.

4.10 Bench amplitudes set for the first lane's gain
---------------------------------------------------

With the new gain, the ``tap1`` bench's calibration decisions no longer
followed its pattern (it aimed 40 mV at the slicer from a gain of 0.9 and a
CTLE common mode of vdd - 0.23 V), and the trim searches of the block runs
ended at a range end with the pad 0.17 V from vref. The ``tap1`` bench now
aims from a gain of 1.6, a common mode of vdd - 0.19 V and the CTLE's 300 ohm
source, and the trim searches move the pad by 0.06 V (about 30 mV at the
summer). The ``tap1`` row then gave 31.1 ps at ss_hot and 29.3 ps at ss_cold.

4.11 CTLE code chosen before the taps were known
------------------------------------------------

The first lane chose the CTLE code for an ideal DFE that cancelled only the
positive parts of post-cursors 1 and 2, because the tap steps were measured
after the choice. At ss_cold its top code left post-cursor 1 at 3.5 mV, and
h1 adapted to 1 or 2 codes. The block runs now measure the tap steps, the
settled tap-1 share and every code's noise first, and the choice counts what
the built taps leave (even-half adaptation, subtract only, one step, their
ranges) with crosstalk and 7.03 sigma of each code's noise. At ss_cold the
long channel's code is 6, h1 adapts to 9 codes (9.6 mV against a post-cursor
of 9.1 mV) and h2 to 0 against a post-cursor 2 of -2.9 mV. The model's eye on
the lane's bits is 99.3 mV with the DFE on and 87.0 mV with it off. At ss_hot
the code is 4, h1 is 9 codes (11.8 mV against 11.1 mV), post-cursor 2 is
-1.1 mV, and the eye is 93.8 mV on and 75.8 mV off.

Post-cursor 2 stays negative after the choice, so tap-2 adapts to 0. At
ss_cold it is the largest residual on the even half (-3.0 mV against a
pre-cursor of 2.6 mV), and on the odd half the pre-cursor leads (4.0 mV). A
signed tap-2 would open the eye by at most about 6 mV there and was not
built.

4.12 Error slicer residual at ss_hot with the 7-bit trim
--------------------------------------------------------

With the new front end and the first lane's 7-bit trims, single-bench offset
runs of 2026-12-20 (``signoff sim ... offset``, schematic, 20 draws) gave the
residuals, raw spreads and largest trim steps of the table below. No trim
ended at a range end.

.. list-table:: Offset bench with the front end of note 4.7
   :header-rows: 1

   * - Corner
     - Residual (mV)
     - Raw sigma (mV)
     - Raw largest (mV)
     - Largest trim step (mV)
   * - tt
     - 4.42
     - 29.4
     - 89.1
     - 3.21
   * - ss_hot
     - 9.64
     - 27.0
     - 73.5
     - 2.94
   * - ss_cold
     - 3.06
     - 29.2
     - 96.1
     - 3.23
   * - ff
     - 3.47
     - 31.0
     - 88.8
     - 3.54

At ss_hot one draw (seed 107) left the error slicer 9.64 mV from its trim,
more than three of its steps, against at most 4.63 mV on every other slicer
and draw. The larger summer pair lowered the raw sigma from the first lane's
30 to 35 mV, but the error slicer's worst residual, 7.4 mV at ss_hot in note
5.6, grew on this draw. The cause was the error slicer's incomplete
precharge (note 8.5): with 8-fin precharge devices and the 8-bit trims the
same draw is left within 2 mV, and the worst residual at ss_hot is 2.45 mV.

4.13 Top code short of 6 dB at the crossed corners
--------------------------------------------------

The crossed corners (``make crossed``, 2026-12-20, schematic) gave 5.61 dB
on code 7 at fast_hot_low (ff at 0.665 V and 105 C) and 5.42 dB at
fast_passives (ss_hot with rscale and cscale 0.85), because low R and C
raise the branch corners and the switches' on-resistance takes much of the
top code where the devices are slow and the supply low. Three attempts were
made on a copy of the cell, each with the ctle bench at the four locked
corners and the crossings. Reweighting the three branches, with switches
three times wider and boost capacitors doubled, gave 6.0 dB at fast_passives
only with a 1.59 dB step at tt, and with the weights solved for 1.47 dB steps
it gave 5.76 dB (5.81 dB with the capacitors doubled again). Degeneration of
560 and 600 ohm gave 5.92 and 6.04 dB, for 0.5 and 0.9 dB less DC gain and
still a 1.59 dB step. A fourth branch (90 fF and 1 kohm) switched through two
series devices on ctle_code2 and ctle_code1, on for codes 6 and 7 only, gave
6.30 dB at fast_hot_low, 6.26 dB at fast_passives and 6.57 to 7.04 dB at the
locked corners with every step at tt under 1.5 dB. Its two devices moved the
lane's fixed mismatch draw on every later device, because the draw is given
out in netlist order, and with that draw the lane at ff stopped in its clock
deck (note 6.19), so the branch is not in this cell yet. The row
``ctle_boost_max_fast_hot_low`` stays missed and on the open list, and the
attempts are recorded in doc/attempts. Note 4.15 takes a fourth branch into
the cell.

4.14 Tap-1 bench read the slicer's kickback at slow passives
------------------------------------------------------------

At the slow_passives crossing (ff with rscale and cscale 1.15, ``make
crossed``, 2026-12-20, schematic) the tap1 bench stopped on its own checks
(slicer input 18.7 mV, even summer at -6.3 mV after -20.4 mV at one UI). At
ff the slicer is already deciding at the middle of its clock edge, and its
kickback moves the summer output by 15 to 20 mV in the direction of the
decision, where the bench reads its input and sizes its stimulus. Before the
edge the even summer had settled to about -7 mV. On a copy of the bench that
reads the summer where the clock starts to rise (5 % of vdd), with a second
calibration pass of its input, every check passed at the crossings and the
slow corners (24.9 ps at slow_passives, 39.5 ps at ss_hot, 37.4 ps at
ss_cold, about 8 ps more than this bench because the window starts earlier).
That reading also moves the settled tap-1 fraction that the model reads at
every corner, so it is not taken in this round, and the crossing stays on the
open list. The bench of note 3.22 reads the summer and the settled
share 10 ps before the clock's 50 % crossing, and the model takes that share;
it gives 31.5 ps at this crossing.

4.15 Fourth boost branch for the top code
-----------------------------------------

The CTLE now has a fourth boost branch of 200 fF and 950 ohm, switched by two
devices of 120 fins in series on ctle_code2 and ctle_code1, so that it is on
for codes 6 and 7 only. With three binary branches the steps above code 4
were only 0.44 to 0.64 dB at tt, and the top code could not be raised
without a larger step lower down (note 4.13). The three binary branches were
reweighted around the new one for steps of at most 1.46 dB at tt. Their
switches went from 18, 34 and 71 fins to 30, 55 and 110, because the switch's
on-resistance at ss_hot and the low supply took much of each branch, and
their capacitors from 37.8, 65.1 and 143 fF to 62, 105 and 220 fF, which
leaves every branch mostly resistive at 6 GHz, so that the low capacitors of
fast_passives take less of the top code. No branch carries DC current, so
the CTLE's DC gain, output common mode, saturation margins and power are
unchanged.

The table compares the cell before and after the change. Code 7 is the least
boost over the three pad levels, code 0 the greatest, and the step the
largest between neighbouring codes with the pad near vref. The locked corners
and the project row's setting (ff at 0.665 V and 105 C) come from ``signoff
sim signoff/havrix.toml ctle`` at each corner, and the crossings from
``signoff sim`` of the ctle bench at the corners of the configuration that
``benches/crossed.py`` writes (2026-12-21, commits 76417f5 before and c121c98
after, schematic).

.. list-table:: CTLE boost at 6 GHz before and after the fourth branch
   :header-rows: 1

   * - Corner
     - Code 7 before (dB)
     - Code 7 after (dB)
     - Code 0 before (dB)
     - Code 0 after (dB)
     - Step before (dB)
     - Step after (dB)
   * - tt
     - 6.51
     - 7.14
     - -0.22
     - -0.21
     - 1.49
     - 1.46
   * - ss_hot
     - 6.10
     - 6.64
     - -0.19
     - -0.18
     - 1.39
     - 1.37
   * - ss_cold
     - 6.22
     - 6.97
     - -0.04
     - -0.03
     - 1.35
     - 1.38
   * - ff
     - 6.32
     - 7.16
     - -0.26
     - -0.25
     - 1.43
     - 1.52
   * - fast_hot_low
     - 5.61
     - 6.37
     - -0.25
     - -0.24
     - 1.27
     - 1.36
   * - fast_passives
     - 5.42
     - 6.25
     - -0.13
     - -0.12
     - 1.16
     - 1.30
   * - slow_cold_high
     - 6.45
     - 7.17
     - -0.05
     - -0.03
     - 1.40
     - 1.42
   * - slow_passives
     - 7.03
     - 7.45
     - -0.34
     - -0.33
     - 1.74
     - 1.64

The step is held at tt, where the plan sets it. At ff the step from code 5 to
code 6 is now 1.52 dB. At slow_passives the old figures of code 0 at the low
end of the swing came from the false operating point of note 4.16, while its
code 7 and its step did not.

Each variant below was tried on a copy of the cell with the bleeds of note
4.16, in copies of the ctle bench's deck at the locked corners and the two
crossings. All but the first had their four branch sizes (capacitor and
switch scaled up, resistor down, together) solved for steps of 1.45 dB at tt.
The table gives code 7 at the two crossings and the largest step at tt.

.. list-table:: Fourth-branch variants
   :header-rows: 1

   * - Variant
     - fast_hot_low (dB)
     - fast_passives (dB)
     - Step at tt (dB)
   * - Fourth branch of 90 fF and 1 kohm, 60 fins, on the old branches
     - 6.16
     - 5.96
     - 1.48
   * - Switches 3 times wider
     - 6.15
     - 6.19
     - 1.45
   * - Switches 6 times wider
     - 5.93
     - 6.14
     - 1.45
   * - Switches 2 times wider
     - 6.21
     - 6.17
     - 1.45
   * - Switches 2 times wider, capacitors doubled (taken, then rounded)
     - 6.35
     - 6.25
     - 1.46
   * - Switches 2 times wider, capacitors 4 times
     - 6.41
     - 6.28
     - 1.45
   * - Fourth branch on code 7 only, three switches in series
     - 6.33
     - 6.31
     - 1.45

Wider switches than three times lost top code at fast_hot_low. Capacitors four
times larger gained 0.03 dB for twice the capacitance and move every branch's
zero further down, and a branch on code 7 alone needs a third series switch
for no gain at fast_hot_low, so neither was taken.

The lane at ss_hot with the new cell (``signoff sim signoff/havrix.toml lane
--corner ss_hot``, 2026-12-21, commit c121c98, schematic, mismatch draw 1)
gave no error in 256 bits, an eye of 93.7 mV and 0.78 UI with CTLE code 4 on
the long channel, and no error and 94.2 mV with doubled wire loads. It
missed the project row ``eout_bit_order``, with 9 of 27 error bits unlike the
check's level, and its model gap grew to 15.3 %. The lane's draw still
follows netlist order (finding DR28 of the design review), so the branch's
two devices moved every later device's draw, and the error-bit check is
known to be wrong on other draws (note 3.17). A copy of the lane bench whose
netlist script drew the two new devices from a stream of their own, so that
every other device kept its draw, gave no error, 94.1 mV and 0.756 UI, a
model gap of 6.5 % and none of 32 error bits unlike the level. The lane was
not run at the other corners with the new cell. The fourth branch of note
4.13 also added two devices, and on its draw the lane at ss_cold stopped on
a late clock start (note 6.18) and the lane at ff in its clock deck (note
6.19).

4.16 Operating point through ngspice's transient fallback
---------------------------------------------------------

At ss_cold the ctle bench reached two of its 39 operating points only through
ngspice's transient fallback, after gmin stepping and source stepping had
failed. Both were the AC runs at code 4 with the pad near vref, and two more
operating points needed source stepping. The cause was the node between each
boost resistor and its switch. With the switch off that node has no DC path
but the switch's leakage. At ss_cold, with code 0 and the driver at -0.1 V,
Nboost0 carried 0.39 pA in its channel, 0.17 and 0.85 pA of drain and source
GIDL and 0.24 and 0.34 pA through its gate, with conductances of 2 to 20 pS,
close to ngspice's gmin of 1 pS. The node sat at 0.213 V against 0.266 V on
source_ref, where the solver rather than the circuit put it, and the matrix
then held conductances about ten decades apart.

The same conditioning gave a wrong operating point with no warning. At
slow_passives the old cell's operating point at code 0 with the pad at the
low end put the pad at 0.268 V with 5.90 mA in the driver, while code 7 with
the same drive gave 0.327 V and 7.36 mA, and the pad's level does not depend
on the code. The bench read its low-end figures there from that point (pad
0.268 V, least saturation margin 108.5 mV against 144.7 mV now).

A 1 Mohm bleed now ties every switch node, and the fourth branch's middle
node, to source_ref, where an off switch with no current would leave it. The
bleeds add about 0.01 dB to code 0. On copies of the bench's deck at 36
settings (ss, tt and ff at 0, 50 and 105 C and 0.665 and 0.735 V, with
rscale and cscale at 0.85 and 1.15 or the reverse) the old cell needed source
stepping 4 times and the transient fallback twice in 1,404 operating points,
all at ss, 0 C and 0.665 V. The same cell with the bleeds alone, and the new
cell, needed neither. The new cell also ran the bench at every locked corner
and crossing without either. Its single-corner runs took 19.7 CPU s for the
four corners against 25.3 CPU s, most of it at ss_cold (5.4 CPU s against
10.7 CPU s). Most operating points of the deck are still reached through
dynamic gmin stepping, as they are for the termination and reference without
the CTLE and summers.

5 Summer and slicers
====================

5.1 Resistor tap legs compressed the tap DAC
--------------------------------------------

Resistor legs on the tap pair's common source compressed the h1 full scale to
57 mV against the 91 mV that 63 single steps predict, because that node moves
with the log of the current. Each leg is now a current source degenerated by
its own resistor.

5.2 Tap leg gates kicked by the pair
------------------------------------

Each switch of the tap pair coupled through Cgd into the high-impedance leg
gates, and the tap current ran about 30 % high for a nanosecond after
start-up. About 2 fF per fin on each leg gate holds them.

5.3 Slicer kickback shifted the threshold with the decisions
------------------------------------------------------------

About 130 mV of common-mode kick met the unequal loads of the tap pairs in
their two states and moved the threshold by up to 27 mV with the decisions.
Capacitors from the clock to the inputs (0.55 fF on the data slicer, 1.4 fF on
the error slicer) leave about 2.5 mV. They are now 1.5 fF and 3.8 fF (note
5.6).

5.4 Trim weight followed the summer common mode
-----------------------------------------------

On a tail shared with the input pair the trim's weight changed 2.6 times over
0.43 to 0.55 V of input common mode. The trim pair now has its own tail, and
its weight varies by 6 %. A degenerated buffer for a symmetric trim drive was
tried and dropped, because its step spread 1.3 times between ff and ss_cold.

5.5 Level pair curvature
------------------------

With 32 fins the level L turned back down above code 40, and with 48 fins it
grew faster than linear. 40 fins is close to linear at tt.

5.6 Kick pulled the summer output at the sampling instant
---------------------------------------------------------

With the slicers resized, the lane at ff (a single-bench ``signoff sim`` run)
gave an eye of 35.9 mV at the clock's
50 % crossing against 52.6 mV 5 ps earlier, and the model (54.9 mV) missed it
by 53 %. Averaging the lane's summer output around each even crossing by the
bit being decided and the bit before showed a spike that started at the
crossing and was gone 10 ps later: transitions were pulled back towards the
previous level by 9 to 14 mV, and a fit gave about 5 mV per decision of the
other half, about 6 mV against the bit being decided and 3 mV common. The
decision of the other half enters because the common-mode kick meets the
summer's tap-1 pair, whose state that decision sets (note 5.3). Removing the
clock capacitors made it worse (an eye of 7 mV at the crossing), and raising
them gave 41.8, 46.2, 50.0 and 51.6 mV at 0.8, 1.1, 1.5 and 2.0 fF on the
same deck, with the output dipping before the crossing at 2.0 fF (each run
with the error slicer's capacitor scaled by the same factor). These were runs
of the ff lane deck with its drawn cells edited, outside sign-off. The data
slicer now has 1.5 fF, which keeps the output flat from the crossing to 10 ps
after it.

The error slicer, on the same summer, needs more for the summer's sake than
for its own threshold. With 3.8 fF the ff eye was 48.6 mV, but the whole
sign-off run with that value gave, in the offset bench at ss_hot, the error
slicer residuals of +6.7 to +11.6 mV on 8 of its 20 draws (the data slicers'
largest on those draws was 3.8 mV), and the extra clock load lost the word
clock at ss_hot (note 6.7). In single-bench runs (``signoff sim``, lane and
offset at ff and ss_hot) with 1.4 fF the residuals were within 6.3 mV, but the
ff eye fell to 41.1 mV, the model missed it by 26 %, and 3 of 24 error bits
disagreed with their own bit with doubled wire loads. 2.6 fF gave, in the same
kind of runs, an ff eye of 45.6 mV (model within 11 %), no disagreeing error
bit and error-slicer residuals up to 7.4 mV at ss_hot; the whole sign-off run
of the first lane's final cells gives 45.3 mV at ff with the model within 7.7 %, and
7.36 mV as the worst residual. The residual that grows with the capacitor is
likely the decision-dependent shift of note 5.3: during a trim search the data
slicers decide on their own trial codes, during the residual ramp they flip
together with the error slicer, and a kick that is not cancelled meets the tap
pairs in different states. This is not yet measured on its own, and 7.4 mV
leaves little room under the 8 mV row.

5.7 Slicer kick landed on the summer outputs
--------------------------------------------

The tap1 bench of note 3.22 read ``kick_mv`` at 9.6 to 23.1 mV against the
5 mV of the row ``tap1_kick``, and on other draws the lane's clock deck
stopped at ff because a slicer did not decide the same way on every edge with
the pad held from vref (note 6.19). As the StrongARM's tail turned on, its
input pair drew its channel charge from the summer outputs and its
integration nodes pulled the gates down through Cgd. The clock capacitors of
note 5.6 put charge back, but from the first few picoseconds of the clock's
edge, which the delay line's drivers spread over 22 ps (10 to 90 % at tt),
while the tail draws later. On a design deck of the slice (below) the even
summer's common mode rose by about 80 mV and fell again within the
aperture, and the difference moved by 9 to 20 mV, away from zero on most
edges.

Each slicer now has a static preamplifier between the summer and its
StrongARM: an NMOS pair of 32 fins with cascodes, two tails with a
degeneration resistor between the sources, resistor loads and its own
resistor-referenced bias. The StrongARM's kick lands on the preamplifier's
outputs, whose common mode falls by about 150 mV at the edge, and the
cascodes hold the pair's drains within about 20 mV. The clock capacitors are
gone. The data slicer's preamplifier has a gain of 1.7 (ss_hot) to 2.3 (ff)
and the error slicer's 1.2 to 1.6 (note 5.9). The summer's output resistors
were not lowered, because the summer outputs keep well under a millivolt of
the kick now, and the summers' lighter load already takes a fifth to a
quarter off the settling time.

The table gives the tap1 bench with the old and the new slicers. The new
figures are ``signoff sim signoff/havrix.toml tap1 --corner C --out build/NAME
-j 1`` on the tree of commit 37c97f5 (2026-12-21, 15:00 to 15:03 UTC,
schematic), the old ones those of note 3.22. ``tap1_kick`` and every
settling row are met at every corner. At the slow_passives crossing (ff with
rscale and cscale 1.15, the configuration of ``make crossed``, 15:20 UTC) the
bench gave 25.3 ps and 3.17 mV against 31.5 ps and 30.8 mV before, and at
fast_passives 22.1 ps and 1.08 mV.

=======  ==============  ==============  ===========  ===========  ==============
Corner   Settling (ps)   Settling, wire  Kick (mV)    Kick, wire   Settled share,
                         2x (ps)                      2x (mV)      even and odd
=======  ==============  ==============  ===========  ===========  ==============
tt       27.97, 22.83    29.72, 24.85    14.8, 1.61   15.4, 1.23   0.999, 0.999
ss_hot   33.84, 25.78    37.00, 28.68    9.6, 1.37    8.6, 1.27    0.998, 0.998
ss_cold  27.47, 20.37    28.73, 22.64    11.0, 1.15   9.9, 1.06    1.000, 1.000
ff       25.40, 20.50    26.16, 22.19    23.1, 2.36   23.0, 1.92   0.999, 0.999
=======  ==============  ==============  ===========  ===========  ==============

Each pair of figures gives the old slicers first, and the settled shares are
the new ones (0.993 to 1.050 before).

Much of the new kick is the summer still moving with the data. A design deck
of the slice (termination off, the pad driven from 50 ohm, the CTLE at code
4, both summers with h1 at full scale, every slicer and wire of
cells/rx_slice.sp, the delay line's drivers from a source at its input, and
the pad levels calibrated so that every slicer sees 20 mV), run by hand
outside sign-off on 2026-12-21 from 14:20 to 14:45 UTC, was run twice on the
same stimulus, once as it stands and once with each StrongARM on ideal
buffered copies of its preamplifier's outputs. With the window of
``kick_mv`` the summers moved by at most 2.4 (tt), 2.6 (ss_hot), 2.3
(ss_cold) and 2.0 mV (ff) in the first run and by 0.3, 0.3, 0.1 and 0.4 mV
less or more in the second, so the slicers' own part is under half a
millivolt. The old slicers on the same deck gave 9.8, 12.0, 7.3 and 20.4 mV.
With 20 mV at the summer the integration nodes of either StrongARM, old or
new, come at most 25 to 43 mV apart before regeneration pulls both down, so
on most edges the window ends on the regenerating nodes, as note 3.22
provides.

The tap1 bench took 19 to 26 CPU s a run (the bench's own deck and its
Python, with and without doubled wire loads, load average near 4) against
23 to 26 CPU s with the old slicers in note 3.22.

The lane benches and the blocks bench were run on the same tree
(``signoff sim signoff/havrix.toml BENCH --corner C --out build/NAME -j 1``,
2026-12-21 15:13 to 16:02 UTC, at most two at once, schematic, the lane away
from tt with ``--at wirefactor=1``). The table gives their figures with each
run's own CPU figure, against the runs of note 3.19 where there is one. Every
row that they hold is met. The clock decks' kick at the clock's 50 % point,
which the model reads, is 0.3 to 0.7 mV.

===================  ======  ====  ===========  ==========  =======  ===========  ========
Bench and corner     Errors  Bits  Eye (mV)     Width (UI)  Gap (%)  eout         CPU s
===================  ======  ====  ===========  ==========  =======  ===========  ========
lane, tt             0       256   132.5        0.732       2.8      0 of 31      318
lane, tt, wire 2x    0       256   133.0        0.720       2.2      0 of 31      274
lane, ss_hot         0       256   93.5         0.732       9.2      0 of 29      317
lane, ss_cold        0       256   102.1        0.732       3.5      0 of 21      346
lane, ff             0       256   146.8        0.756       2.6      0 of 32      399
lane_short, tt       0       256   113.9                                          360
===================  ======  ====  ===========  ==========  =======  ===========  ========

The lane at tt gives 0.355 pJ a bit against 0.368 pJ on the same draw before
(note 3.19) and 0.315 pJ in the release run, and lane_short 0.322 pJ against
0.301 pJ. The four preamplifiers draw about 0.7 mA at tt. The blocks bench met
every row at every corner (169 to 189 CPU s a run, 151 to 173 of them in the
block runs) and at the slow_passives crossing, where it had stopped with the
old tap1 deck (190 CPU s). Its timing margin at 1e-12, a stretch row, is
0.173 UI at tt, 0.118 at ss_hot, 0.099 at ss_cold and 0.227 at ff, against
0.106, 0.033, 0.012 and 0.151 UI in the release run. The lane with doubled
wire loads away from tt, lane_draw2, lane_short away from tt and the planted
faults were not run with the new slicers.

5.8 Cascodes at vdd passed the kick
-----------------------------------

A preamplifier with no cascodes left 5.7 mV of kick at ff on the design deck
of note 5.7 (gain 1.5, 2.5 kohm loads), because the StrongARM pulls its
outputs down by about 150 mV and the pair's Cgd passes that on. Cascodes with
their gates at vdd gave 3.2 mV: the loads' drop left them 56 mV from drain to
source at ff, in triode, and their sources followed the outputs by 90 mV. With
the gates at 0.87 vdd from a divider they have 0.17 to 0.22 V across them at
every corner, their sources move by about 20 mV, and the kick came to about
1 mV. The divider's 100 fF holds the gates against the kick that reaches them
through Cgs.

5.9 Offset spread and trim reach after the preamplifier
-------------------------------------------------------

The first preamplifier had 1.2 kohm between its sources (gain 1.2 at ss_hot
to 1.6 at ff). In offset runs at ss_hot and ff on the draws of netlist order
(2026-12-21 13:16 UTC, ``build/off1_sh`` and ``build/off1_ff``, schematic)
the raw sigma grew to 36.4 and 35.5 mV, and the data slicer's trim reached
only 4.39 and 3.84 sigma. A scan at ss_hot on the slice with no draw, which
moved one device of the even data slicer by three sigma at a time and
repeated the trim search (a script outside the repository), gave per sigma at
the summer output 7.1 mV for the preamplifier's pair device, 7.1 mV for
either tail, whose mismatch acts through the degeneration, and 10.4 mV for a
cross-coupled device of the StrongARM against 7.6 mV with the old slicer,
whose StrongARM sat directly on the summer. The StrongARM's input now sits
about 80 mV above the summer's common mode, where its integration nodes fall
faster and its latch's offset, referred to its input, is larger, so the
preamplifier's gain won back little of it. The degeneration is now 400 ohm
(gain 1.7 to 2.3), the tails' share fell to 3.1 mV, and the data slicer's trim
pair has 60 fins on a tail of 45 (from 40 and 30), 1.9 times its input pair,
for the range at the summer.

With this trim the scan gave 11.3 mV for the cross-coupled device, because
the larger trim pair's current also speeds the integration nodes. A 2.6 kohm
load, which put the StrongARM's input at 0.49 to 0.54 V (gain 2.1 to 3.0,
trim pair 50 fins), gave raw sigmas of 31.1 and 32.0 mV but reached only 4.38
sigma at ss_hot and 3.78 sigma at ff, with one trim at a range end, and was
not taken.

The table gives the offset bench on the keyed draws of note 3.19 with the
cells of note 5.7 (``signoff sim signoff/havrix.toml offset --corner C --out
build/NAME -j 1``, tree of commit 37c97f5, 2026-12-21 15:04 to 15:18 UTC, two
runs at a time, schematic), with the runs of note 3.19 for the old slicers.
Every offset row is met at every corner with no trim at a range end. The raw
sigma is 32 to 35 mV against 26 to 28 mV, and the trim's reach is 5.0 to 6.1
sigma against 6.1 to 6.4 sigma, least at ff.

======= ============== ============== ============= ========== ============== ===========
Corner  Residual (mV)  Raw sigma (mV) Raw max (mV)  Step (mV)  Trim range     CPU s
                                                               (sigma)
======= ============== ============== ============= ========== ============== ===========
tt      2.57, 3.10     27.3, 32.2     79.2, 109.2   1.41       6.25, 5.60     299, 261
ss_hot  2.45, 3.77     26.0, 33.8     75.8, 113.5   1.59       6.15, 5.74     269, 263
ss_cold 3.04, 3.80     26.2, 35.5     74.6, 114.9   1.75       6.42, 6.12     304, 282
ff      3.10, 1.95     28.2, 33.6     78.8, 125.7   1.33       6.06, 5.01     276, 268
======= ============== ============== ============= ========== ============== ===========

Each pair of figures gives the old slicers first.
The step is the largest of the three slicers' on the slice with no draw
(1.33 to 1.75 mV against 1.56 to 1.70 mV). The error slicer keeps its trim
pair of 48 fins.

The error slicer's preamplifier keeps 1.2 kohm, because the level pair sits
after it and a gain near 2 would shrink the level's reach at the summer. On a
hand deck of the error slicer alone (inputs from sources about 0.48 V at tt
and 0.53 V at ff, trim at 128, ramped by bisection up to 0.25 V) the level's
threshold at codes 16, 32, 40, 44 and 48 was 33.6, 71.9, 100.0, 119.8 and
156.0 mV at tt against 38.4, 80.1, 105.4, 120.5 and 141.0 mV with the old
error slicer, and at ff 35.7, 78.8, 112.3, 139.6 and 207.3 mV against 41.8,
88.3, 119.1 and 143.7 mV with no decision of one at code 48. Neither decides
one above code 48, so the level still stops short of 200 mV (note 8.6).

5.10 Error slicers clocked while powered down
---------------------------------------------

In short-channel mode ``err_en`` turned off the error slicer's tails through
their enable devices, but clk0 and clk180 still drove the gates of its three
tails, its precharge devices and its clock capacitors, in the error slicer
and in the odd half's dummy. The error slicer now takes its clock through a
pass gate (an NMOS and a PMOS of 32 fins) that ``en`` opens, and an NMOS holds
the inner clock low while ``en`` is low, so the slicer stays in reset. ``en``
also takes the supply off its preamplifier's bias and cascode divider, so the
preamplifier's tails draw nothing. On the design deck of note 5.7 a pass gate
of 16 fins a device delayed the error slicer's clock by 3.6 ps at tt and 4.5
ps at ss_hot against the data slicer's; 32 fins give 2.6 ps at ss_hot. In
lane_short at tt (note 5.7) the error slicer and its dummy drew 22.9 uA
through their ammeter against 21.0 uA in note 11, nearly all of it in the
static trim and level ladders. The clock that they no longer take was drawn
by the delay line's drivers, outside that ammeter.

6 Clock path and deserialiser
=============================

6.1 An eight-stage delay line lost the clock at ss_hot
------------------------------------------------------

Eight stages of eight load units met the range at ff, but at ss_hot the duty
drifted 5 to 19 ps with the code and the clock was lost above code 47, because
a stage slower than about 18 ps no longer finishes its swing in a half period.
The line now has 14 stages of about six units, and every large bit loads both
polarities equally. This costs 54 devices against a budget of 30, and the
step at ss_hot and ss_cold is still above 4 ps (open).

6.2 Load on the split node moved the duty
-----------------------------------------

A load on the node that feeds clk0 and clk180 moved the duty by 3.7 ps with
dly3. An unloaded stage now sits before the split.

6.3 Small load units did not count
----------------------------------

At one fin a unit, the smallest loads were only 33 to 60 % effective and the
code went non-monotonic at the carries. Units of about six fins with per-bit
trims keep it monotonic at every corner.

6.4 Even data changed after the 3 GHz edges
-------------------------------------------

d_even changes about 10 ps after the clk_3g edges that follow clk0, so a bit
could be captured a cycle late. A latch open while clk0 is low moves d_even
and e_even to the clk180 timing first.

6.5 Floating dynamic nodes broke the operating point
----------------------------------------------------

The operating point failed at ss_cold with the whole clock path, and at ff
with clk0 held high, because dynamic nodes floated. 30 Mohm resistors from
those nodes to a rail fix it. A resistor first written as 100M (read by SPICE
as 100 mohm) shorted the latches until it was written as meg.

6.6 Strobe input coupling held off the first edge
-------------------------------------------------

A 20 kohm by 20 fF input coupling in the strobe receiver held off the first
clock edge until about 0.9 ns. 5 kohm brings it to about 100 ps.

6.7 Clock drivers too small for the slicer load
-----------------------------------------------

With more clock capacitance on the slicers (note 5.6), in the whole sign-off
run after that change, clk0 and clk180 swung only from 0.03 to 0.62 V at ss_hot (0.665 V supply), and the divider gave word
clock periods from 164 to 669 ps. The output drivers are now 16 and 13 fins
(from 10 and 8), the splitter stage 5 fins (from 3) and the matching resistor
2 kohm (from 3.3 kohm), and in a single-bench lane run at ss_hot (``signoff
sim``) the clocks swing rail to rail with word periods of 666 to 673 ps.

6.8 Single-ended strobe conversion turned mismatch into spacing error
---------------------------------------------------------------------

The first receiver converted only one side of its input amplifier, AC
coupled onto an inverter biased by a one-fin replica, and clk180 was clk0
inverted, so a threshold draw on the replica moved the clk0 to clk180 spacing
by 13.6 ps per sigma. The receiver now converts from both pads: a CML stage,
a self-biased complementary stage that takes both of its outputs, a NAND with
``wck_en`` and an output driver. Both the strobe receiver and the delay line
are drawn in the lane's mismatch draw (after the data path, so that a seed
keeps its data-path draw).

Each pad swings from 0.40 to 0.57 V at tt through the long channel, so the
pads cross at about 6 mV/ps, and a
differential offset shifts the rising and the falling crossing in opposite
directions, so the spacing moves by twice the offset over the slope. A first
cut with 192 fins a side in the CML pair and the first lane's delay line gave
+3.79 ps at code 0 on seed 2 (the first four seeds of the spacing sweep,
``reports/clock_spacing.py`` at tt). The same deck with only one block drawn
gave +4.6 ps for the receiver and -3.9 ps at code 63 for the delay line. The
CML pair is now 512 fins a side (2.5 mV sigma across the pair), the
self-biased stage twice its first size, and every device and capacitor of the
delay line's chain four times its first size, with the plate resistors a
quarter, which keeps its delays and should halve the effect of a draw. The splitter
and the clock drivers keep their size, because the slicers' kickback was set
on their edge. At tt the strobe receiver takes 0.45 mW and the delay line
1.44 mW (a hand deck with a separate supply for each block, code 53).

The spacing over the draws is given in section 6.14.

6.9 An idle strobe clocked the slice
------------------------------------

With both pads at VDD the first receiver, its replica and the first delay
stage sat at the trip point with a gain of about 320 from the pads, so noise
could clock the slicers, the divider and the deserialiser and the first
stages drew crossing current. While ``wck_en`` is low the receiver's tail is
off, its converter output is pulled low and the NAND holds the delay line's
input low, so every clock sits at a rail and no device conducts. The blocks
bench runs this case on every corner: both pads held at VDD by idle drivers
carrying 10 mV rms of seeded noise, ``wck_en`` low, and the edges of clk_in,
clk0, clk180, clk_3g, clk_1g5 and clk_word counted with the supply current of
the clock path at the operating point (``idle_clock_edges``,
``idle_clock_supply_ua``, held by two project rows at 0 edges and at most
100 uA). The bench's idle deck, run on its own with mismatch draw 1 at each
corner, gave no edge and 9.5 uA at tt, 33.3 uA at ss_hot, 4.9 uA at ss_cold
and 19.2 uA at ff, which is leakage.
In the ``signoff sim`` blocks run at tt of 2026-12-20 a second deck with
``wck_en`` raised after the operating point drew 394 uA on average with no
edge, which is the crossing current that the enable removes; that deck was
then dropped to save CPU time.

6.10 Operating point at the receiver's trip point
-------------------------------------------------

With ``wck_en`` high at the start and the pads near their crossing, the
operating point of the receiver, the delay line and the divider failed for
some draws (seed 4 at code 63, after gmin and source stepping), likely
because every stage of the path sat near its trip point. The benches now find the
operating point with ``wck_en`` low and raise it 50 ps later, as the logic
raises it before calibration.

6.11 Strobe start-up skewed the pad crossings
---------------------------------------------

The clock decks started the two strobe drivers at opposite levels. The long
channel's tail then held a difference at the pads for nanoseconds, and 2 ns
after the start the differential pad signal was high for 68.6 ps of a 165.6 ps
period. On the undrawn clock path the spacing sweep's deck, measured from
2.5 ns, read -8.28 ps (code 0) and -8.70 ps (code 63) against half a period.
The drivers now idle near half the supply, 4 % of it apart so that the
receiver holds a level until the strobe arrives, and the same deck, measured
from 2.0 ns, read +0.46 ps and +0.70 ps.

6.12 Deserialiser outputs for the logic's pin
---------------------------------------------

Four of the nine word outputs were the storage nodes of clocked latches, and
the other outputs and the word clock were one- and two-fin inverters, which
the 10 fF of the logic's input pin and wire would have slowed and, on the
storage nodes, loaded. Each storage node now drives a one-fin and a four-fin
inverter, every inverted output and the word clock buffer have four fins, and
every output is static.

6.13 Supply sensitivity of the clock path
-----------------------------------------

The long channel's clock deck ends with a segment at the highest delay code
and a supply 10 mV lower, and the move of the clk0 edge gives the clock
path's sensitivity (``clock_ps_per_mv``). In the blocks run of 6.9 it was
0.241 ps/mV at tt (the edge comes later at the lower supply). The bias
node's decoupling settles over nanoseconds, longer than the segment, so the
figure is the fast response of the path. The estimate at 1e-12 now assumes
5 mV rms of supply noise on the clock path and adds the sensitivity times
that noise to the 0.5 ps rms of the strobe path in quadrature: 1.21 ps from
the supply and 1.31 ps rms in all at tt. That blocks run estimated a timing
margin of 0.073 UI at tt (model), where the run before this change, with
0.5 ps rms and the first lane's clock path, estimated 0.096 UI. The blocks run
at ss_hot of the same day gave 0.312 ps/mV and 1.64 ps rms in all.

6.14 Spacing of clk0 and clk180 over mismatch draws
---------------------------------------------------

The spacing sweep (``make clock-spacing``, ``reports/clock_spacing.py`` at
tt, run on 2026-12-20, schematic) draws the whole netlist for seeds 1 to 20,
runs the strobe through the long channel's copy into the drawn strobe
receiver and delay line with the divider, the deserialiser and 4 fF for the
two slicers' clock pins on each clock, and measures the mean time from clk0
rising to clk180 rising, less half a period, from 2 ns to the end of a
2.8 ns run at delay codes 0 and 63. The plan asks for half a period within
+-3 ps over the draws. This is not met: 8 of the 20 draws fall outside, the
largest by 6.24 ps. The mean over the draws is -1.49 ps at code 0 and
-1.37 ps at code 63, the sigma 2.10 ps and 2.84 ps. The table gives every
draw (seed 1 is the seed of the lane's draw).

=========  ===========  ============
Draw       Code 0 (ps)  Code 63 (ps)
=========  ===========  ============
nominal          -0.18         -0.06
1                -1.25         -0.01
2                +2.71         +1.43
3                +1.06         +1.37
4                +1.19         +1.73
5                -3.54         -0.88
6                +0.42         +2.90
7                -2.92         -1.30
8                -5.78         -6.17
9                -1.46         -0.87
10               -2.43         -2.14
11               +2.13         +4.01
12               -0.90         -0.94
13               -1.54         -0.42
14               -2.99         -6.24
15               -0.64         -0.58
16               -2.78         -3.55
17               -3.93         -5.72
18               -1.55         -2.15
19               -2.93         -3.65
20               -2.66         -4.19
=========  ===========  ============

The cause is likely the rise and fall of the single-ended CMOS stages after
the CML stage. A draw that makes a stage's pull-up and pull-down unequal moves
its trip point, which moves its rising and falling edges in opposite
directions, and there are about twenty such stages between the pads and
clk180. Seed 8, whose CML pair is matched within 0.3 sigma, is -6 ps at both
codes, and its largest draws are the CML tail (-3.2 sigma) and the upper tail
of the self-biased stage (-2.0 sigma). Seed 14 moves with the code, so much
of its error is likely in the delay line. Two variants of the converter were
tried on seed 8 in copies of the sweep's deck: four times the self-biased
stage's tails alone gave -10.4 ps, and four times the whole self-biased stage
with twice the gate and output stages gave -11.5 ps, each against about
-2.7 ps without a draw. Upsizing the converter made the error larger, so it
is not the way to close this. The fix left open is a duty-cycle correction
that senses clk0 and clk180 at the delay line's output and trims the CML
stage's balance, which would take out the static error of every stage after
it.

6.15 Nets between blocks carried no wire load
---------------------------------------------

In the first lane only the reference net carried a wire capacitor in the
slice top, so the summer outputs, the decisions, the error bit and the tap-1
feedback wires were unloaded between blocks and doubling the wire loads moved
the eye by only 0.1 mV at tt. Every net between blocks in the slice top now
carries ``cwire``, and those that join the summers, the slicers and the tap-1
path carry ``cwire*wirefactor``: the four summer outputs, ``d_e``, ``d_eb``,
``d_o``, ``d_ob``, ``e_even`` and the dummy's output, and a second capacitor on
each decision for its crossing wire to the other half's tap-1 pair. The lane
at tt with these loads and the clock path of 6.8 to 6.12 (``signoff sim``
lane run of 2026-12-20, schematic, mismatch draw 1 on the data and the clock
path) gave 0 errors in 256 bits, an eye of 41.4 mV (model 40.8 mV, 1.5 %
apart), an eye width of 0.66 UI, 0.370 pJ per bit and 20 error bits checked
with none unlike their own bit. The lane run at ss_hot of the same day gave 0 errors
in 256 bits, an eye of 31.4 mV (model 30.2 mV, 3.7 % apart), an eye width of
0.648 UI and 14 error bits checked with none unlike their own bit. With
doubled wire loads the same runs gave 0 errors and an eye of 40.6 mV at tt
and 30.7 mV at ss_hot, where the first lane moved by 0.1 mV at tt.

6.16 CPU time of the block runs
-------------------------------

The plan gives the block runs 150 CPU s a corner; they are not within it.
Before this change the blocks run at tt took 199 CPU s in 45 decks, the two
clock decks 32 and 28 s. The lane run of 6.15 took 264 CPU s in 46 decks:
61 and 54 s for the clock decks and 12 s for the idle deck of 6.9 (since cut
to 0.3 ns), with about 137 s in decks this change does not touch (the trim
searches alone are 28 decks of about 3 s). So even clock decks of no cost
would leave the block runs near 150 s. With the shorter idle deck the blocks
runs of 2026-12-20 took 251 CPU s at tt and 266 CPU s at ss_hot.

The clock decks grew for three reasons. Every deck runs with steps of at most
2 ps, so the strobe's flight through the long channel costs as much as the
measured cycles; a longer largest step (6 ps in the clock deck, 10 ps in the
idle deck) stopped on a time step too small at a termination leg node. Each
probed code now holds for three strobe periods and only the last is
measured, because an edge that is inside the line when the code changes comes
out between the two codes' phases: in the blocks run of 6.9 the first period
after a change read up to 54 ps off, the second up to 0.64 ps off the third.
The new strobe receiver and delay line also cost more to simulate: the first
3 ns of the tt lane deck took 34.1 CPU s against 29.3 CPU s with the first
lane's two cells in their place.

Every CPU figure of this section was taken while other runs shared the
machine. Scaled to the whole deck, the 29.3 CPU s above give about twice the
126 CPU s recorded for the first lane's deck, so the figures here are
inflated by the load, and the comparison between them holds better than
their size.

6.17 Delay line range and step
------------------------------

Only tt was run with the delay line of 6.8. In the blocks run of 6.9 the
long channel's clock deck gave a range of 150 ps (1.80 UI) from code 0 to 63,
and a mean step of 2.39 ps, with 2.46 ps as the largest mean over one of the
four 16-code spans between probes; single steps were not measured. The
line's 54 devices against a budget of 30 and its step above 4 ps at both slow
corners (note 6.1) are not mended.

6.18 Strobe receiver started late at ss_cold
--------------------------------------------

The blocks bench at the slow_cold_high crossing (``make crossed``,
2026-12-20, schematic) stopped with "clock path: no rising clock edge in
segment 0", and so did the lane at ss_cold with another draw of the clock
path, where clk0 first rose at 1.69 ns, 1.6 ns after ``wck_en``. A copy of
that deck with the receiver's inner nodes recorded placed the cause in the
receiver's tail bias. The tail gate is fed from nbias (about 0.42 V at
ss_cold) through an NMOS pass device with only the supply on its gate, and
the lvt device of 2 fins sat near its threshold there. The tail gate reached
0.31 V at 0.5 ns and 0.38 V at 2 ns, so the self-biased stage, whose bias
node starts at ground, did not switch until about 1.6 ns. An slvt pass
device of 4 fins brought the first clk0 edge to 0.59 ns in that deck copy,
but with it the long-channel clock deck at ff stopped on its transient
operating point ("timestep too small", ``signoff sim`` of the lane at ff,
2026-12-20), so the cell keeps the lvt device and the late start at the cold
end is not mended in the cell.

The clock decks no longer take the clocks as running by a fixed time, so a
late start costs one more run of a deck rather than stopping the bench. Each
deck finds, for clk0 and for clk180, the first rising edge from which every
period up to the first code change lies within 10 % of two UI. The first
period measured must come at least three strobe periods after that edge.
Otherwise the deck is run again with its segments moved back by the
difference, at most three runs in all, and it stops with an error when the
clocks still run too late or never start. On a copy of the stopped deck the
deck found the clocks running from 1.73 ns, ran again with 11 lead periods
in place of 5 and measured every segment, in 93 CPU s for both runs.

6.19 Even slicer decisions not steady in the ff clock deck on another draw
---------------------------------------------------------------------------

With the lane's mismatch draw moved by the fourth CTLE branch of note 4.13,
the blocks stage at ff stopped in the long-channel clock deck with "the even
slicer's decision was not steady with the pad held" (``signoff sim`` of the
lane at ff, 2026-12-20, schematic). With the pad held 33 mV above vref the
even slicer decided 0 on 2 of 20 clk0 edges, both at delay code 16, with y
steady at 36 mV 10 ps before each edge. At those two edges y at the crossing
was 25.7 mV against 26.9 to 29.2 mV at the others, and 8 ps after the
crossing the slicer's integration nodes were 2 to 4 mV apart the wrong way.
The kick of the odd half's reset on the shared CTLE output, which lands at
another time for each delay code, is the first suspect; it was not checked.
The lane's own draw does not show it, and it is not mended.

6.20 Strobe receiver's tail gate charged late at the cold end
-------------------------------------------------------------

The receiver's 48-fin tail took its gate from nbias (about 0.42 V at
ss_cold) through an lvt NMOS of 2 fins with only the supply on its gate, so
the device had about 0.24 V of drive and sat near its threshold. The gate
charged for over a nanosecond after ``wck_en`` rose and then hung on 20 fF
through megohms. In a hand deck of the clock path at ss_cold (mismatch
draw 1) it was still rising by 11.5 mV/ns 1.5 ns after ``wck_en``. The gate
now takes nbias through an slvt PMOS of 8 fins with ``en_b`` on its gate. At
that level the PMOS is the half of a transmission gate that conducts, with
about 0.4 V of drive at every corner, and the NMOS half would add nothing, so
the cell keeps its device count and the delay line keeps its mismatch draw.
In the same hand deck the gate settles within about 0.3 ns, and charging it
takes about 7 mV from nbias, which recovers in about 2 ns, so the gate then
drifts by 1.8 mV/ns. The tail's kick at twice the strobe frequency is
1.3 mV peak to peak on the gate with either device, because at that
frequency the gate's own 20 fF sets it. A PMOS of 4 fins gave its first clk0
edge 0.50 ns after ``wck_en`` at ss_cold.

The blocks bench now times the start (note 6.24). The table gives the time
from ``wck_en`` to the first clk0 edge, the later of two starts. The old
cell's figures come from the bench's start deck run by hand on the netlist of
commit 76417f5 with draw 1, at tt, ss_hot and slow_cold_high with the trim
codes of the ss_cold blocks run. The new cell's come from the blocks runs of
note 6.24.

==============  =============  =============
Corner          Old cell (ns)  New cell (ns)
==============  =============  =============
tt              0.366          0.325
ss_hot          0.687          0.379
ss_cold         0.850          0.335
ff              0.313          0.180
slow_cold_high  0.511          0.326
fast_hot_low    not run        0.212
==============  =============  =============

The crossing slow_cold_high (ss at 0.735 V and 0 C), whose blocks run had
stopped in its clock deck in the crossed run of 2026-12-20, ran through on
commit 76417f5 as well (``signoff sim signoff/havrix.toml blocks --corner
ss_cold --at vdd=0.735`` on an export of that commit, 2026-12-21), so that
stop does not show on the tree as it stands, and its cause was not found.
The blocks run of this change at that crossing is in note 6.24.

6.21 A local mirror made the clock path follow the supply
---------------------------------------------------------

The first fix tried was a local mirror. An 8-fin diode was fed from the supply
through 3.75 kohm with 50 fF on its gate, and the enable was a 64-fin switch
in the source that the diode shared with the tail, so the switch's drop sat
inside the mirror and the resistor held the gate at the supply while disabled.
In the hand deck of note 6.20 it gave the first clk0 edge 0.07 to 0.09 ns
after ``wck_en`` and held the kick on the tail gate to 0.6 mV peak to peak at
ss_cold. In blocks runs at tt, ss_cold and ff (``signoff sim``, 2026-12-21)
it raised the clock path's supply sensitivity from 0.246, 0.467 and 0.122
ps/mV on commit 76417f5 to 0.333, 0.537 and 0.213 ps/mV, and the model's
timing margin at 1e-12 fell from 0.106 to 0.055 UI at tt and from 0.151 to
0.106 UI at ff, where the stretch row had been met. The mirror's current is
(VDD - Vgs)/R and its gate settles in about 0.1 ns, so within the 0.5 ns
supply segment of the clock deck the tail current follows the supply, while
nbias behind its 1 pF does not. In a hand deck at tt (long channel, code 63, a
10 mV supply step) the clk0 edge moved by 0.315 ps/mV 0.5 ns after the step
with the mirror, 0.216 ps/mV with the old cell and 0.221 ps/mV with the PMOS
of note 6.20. The mirror was not taken. With the PMOS the blocks runs of note
6.24 give 0.251, 0.494 and 0.126 ps/mV and margins of 0.106, 0.013 and 0.151
UI at the same corners.

6.22 Operating point lost with an slvt pass device
--------------------------------------------------

The blocks bench on an export of commit d763b9c, the tree of note 6.18 with
an slvt NMOS pass device of 4 fins, stopped at ff in the long channel's clock
deck with "Transient op failed, timestep too small" after dynamic gmin, true
gmin and source stepping had failed. The benches then ran Sparse 1.3 alone.
Copies of that deck's operating point were run with one change each. The
direct Newton solve failed on every copy, and dynamic gmin stepping then
converged on every copy but the deck as it stood: under KLU, with an rshunt
of 1e12 ohm, with the device's threshold draw (16.6 mV) left out, with 2 fins,
as an lvt device of 2 or 4 fins, with nodesets on the slicers' latch outputs
or on the delay line's first stages, with either half's slicers or the delay
line left out, and with clk180 held low. At the converged point the receiver
was parked as with the lvt device (tail gate at 11 uV against 0.6 uV, clk_in
at 6 uV), and under KLU the deck's transient ran through with clk0 at its
166.7 ps period. The stronger device therefore made no fault in the circuit.
It moved an operating point that ngspice reaches only by gmin stepping across
the edge of convergence.

The likely reason that point is marginal is the latches that nothing sets
while the clocks are parked: the SR latches of the slicers on clk0, held only
by their keepers, and the StrongARMs of the odd half, which clk180 parks in
evaluation. Each has two stable states and an unstable one between them.
ngspice warned of singular matrices at a keeper of the error slicer and a
load of its dummy's StrongARM, and the idle deck of this change settled with one such latch
between its states (note 6.25). The clock decks now run under KLU first and
fall back to Sparse 1.3 only when that fails at the start, and the slvt PMOS
of note 6.20 reached its operating point at every corner and crossing in the
runs of note 6.24.

6.23 Parked divider floated and started at any word phase
---------------------------------------------------------

With ``wck_en`` low clk0 is parked low, and the TSPC divider's outputs q1
and q2 were left with only off devices and 30 Mohm bleeds to hold them. At ff
with 0.665 V and 105 C the slvt leakage lifted them. At the operating point
of a hand deck with the pads held at VDD through 40 ohm and draw 1, q1 sat at
0.424 V, q2 at 0.208 V, x2 at 0.254 V and y2 at 0.352 V, and the divider drew
63.3 uA of the clock path's 91.3 uA as crossing current in the stages that
q1 and q2 drive. A divider with no reset also starts from whatever its nodes
hold, so each start of the strobe took its own word phase.

The divider now takes ``wck_en``, and while it is low a local inverter turns
on two pull-downs that hold q1 and q2 at ground. With clk0 low, y1 and y2
precharge high and x1 and x2 are driven high, so every node sits at a rail,
and the first clk0 edge after the enable takes q1 high at every start. The
reset lets go one inverter delay after ``wck_en`` rises, long before the
first clk0 edge. The pull-down on q1 has 4 fins against the 3-fin PMOS that
drives q1, because the clk0 edges still in the delay line when ``wck_en``
falls arrive after the reset. In the same hand deck the divider drew 0.38 uA
and the clock path 26.2 uA, with every divider node within 0.3 mV of a rail.

The table gives the word phase of the two starts of the bench's start deck
(note 6.24), the count of clk0 edges from ``wck_en`` to a word clock edge
modulo 4, for the old cells (the hand runs of note 6.20) and the new ones.

==============  =============  =============
Corner          Old cells      New cells
==============  =============  =============
tt              2, 2           2, 2
ss_hot          1, 3           2, 2
ss_cold         2, 1           2, 2
ff              2, 2           2, 2
slow_cold_high  2, 3           2, 2
fast_hot_low    not run        2, 2
==============  =============  =============

The blocks bench at the crossing fast_hot_low (``signoff sim
signoff/havrix.toml blocks --corner ff --at vdd=0.665 --at temp=105``) now
gives no edge and 41.1 uA with the strobe idle and ``wck_en`` low, against
4 edges and 100.6 uA in the crossed run of 2026-12-20, so the idle rows hold
there.

6.24 Strobe starts in the blocks bench
--------------------------------------

The blocks bench runs a start deck at every corner. It holds the slice's
front end and slicers with the pad at VDD, the clock path, and the strobe
through the short channel's copy, which reaches the pads before ``wck_en``
rises. ``wck_en`` rises 3 strobe periods after the strobe starts, falls 9
periods later and rises again 3 periods after that, so the two starts are 12
strobe periods (three word periods) apart and meet the strobe at the same
phase. For each start the bench takes the first clk0 rising edge after
``wck_en`` crosses half the supply. The enable is not timed to the strobe, so
the first period can be short, and the bench stops with an error when clk0
does not run at the strobe period from the next edge on, or still runs in the
second half of the gap. The word phase of a start is the count of clk0
rising edges from ``wck_en`` to each word clock rising edge, modulo 4, over
the word clock edges from 0.7 ns after ``wck_en`` to its fall, and every such
edge of one start must give the same count. The bench prints the later start
as ``clock_start_ns`` and the number of starts whose word phase differs from
the first's as ``word_phase_changes``. The project rows ``clock_start`` (at
most 0.6 ns) and ``word_phase_restart`` (at most 0 starts) hold them at every
corner.

The blocks runs of commit c59e1ba (``signoff sim signoff/havrix.toml blocks
--corner C``, 2026-12-21 13:47 to 13:57 UTC, two at a time, schematic) gave
the figures below, with the crossings run with ``--at`` on the same commit
(14:10 to 14:17 UTC). Every row of the blocks bench was met at the four
corners but the stretch row of the timing margin, which was met at ff only.
Start is ``clock_start_ns``, phase moves is ``word_phase_changes``, ps/mV is
the clock path's supply sensitivity, and the CPU seconds are the user and
system time of each whole run.

==============  ==========  ===========  ==========  =========  =====  =====
Where           Start (ns)  Phase moves  Idle edges  Idle (uA)  ps/mV  CPU s
==============  ==========  ===========  ==========  =========  =====  =====
tt              0.325       0            0           5.90       0.251  191
ss_hot          0.379       0            0           19.5       0.323  194
ss_cold         0.335       0            0           7.06       0.494  226
ff              0.180       0            0           9.74       0.126  212
slow_cold_high  0.326       0            0           13.4       0.306  187
fast_hot_low    0.212       0            0           41.1       0.214  190
==============  ==========  ===========  ==========  =========  =====  =====

The model's timing margin at 1e-12, a stretch row, was 0.106, 0.043, 0.013
and 0.151 UI at tt, ss_hot, ss_cold and ff, against 0.106, 0.012 and
0.151 UI at tt, ss_cold and ff on commit 76417f5.

The lane on the same commit at tt and at ss_cold (``signoff sim
signoff/havrix.toml lane --corner C``, 2026-12-21 13:58 to 14:09 UTC, each
with and without doubled wire loads) gave 0 errors in 256 bits in all four
transients, eyes of 124.8 mV at tt and 100.6 mV at ss_cold (99.6 mV in the
release run of 2026-12-21 09:48 UTC), eye widths of 0.768 and 0.744 UI, model
gaps of 7.8 % and 1.7 %, and 32 error bits checked with none unlike its own
bit, in 644 and 689 CPU s. The short-channel lane at tt (14:10 to 14:15 UTC)
gave 0 errors in 256 bits and 0.303 pJ a bit in 305 CPU s.

The start deck cost 36 to 37 CPU s a corner in these runs, about a fifth of
each blocks run, which CI runs four times and the planted fault on the delay
line four times more. On a copy with that fault applied, the blocks run at
tt still ran through its start deck and missed the short channel's eye width
(0.430 UI), as the fault must.

6.25 Idle current read with a slicer latch between its states
-------------------------------------------------------------

The idle deck reads the clock path's current at the operating point, with
clk0 parked low and clk180 parked high. At ss_cold it read 7.06 uA on the
cells of this change against 5.00 uA on commit 76417f5. The operating point
of the later run held e_even at 0.338 V and its complement at 0.330 V,
between the two states of the error slicer's SR latch, which only its
keepers hold while clk0 is low, and the deserialiser's retiming latch behind
it drew crossing current. In the earlier run both sat at the rails. Which
state the solver finds moves with small changes anywhere in the deck. On a
copy of the idle deck at fast_hot_low, nodesets that start the slicers'
latch outputs from a decision gave 29.7 uA against 35.5 uA without them. The
row's limit of 100 uA holds either way, and the deck is not changed.

7 Logic
=======

The notes below come from the byte lane's RTL in Icarus 13 under cocotb
(logic), in hand runs and in single-bench runs of the logic bench
(``signoff sim signoff/havrix.toml logic``) on 2026-12-20.

7.1 The lane simulated at 4 ms a controller cycle
-------------------------------------------------

Every slice's calibration, activity, adaptation and PRBS blocks saw every pair
from its FIFO and ran their counting loops again on each one, in every phase.
Eight busy slices took 37.6 CPU s for 10,000 controller cycles in Icarus, and
the first cocotb training of eight slices 107 CPU s, against 150 CPU s for the
whole logic bench. Each block now sees the pairs only in its own phase, the
counts are written out as sums, the PRBS prediction is a chain of XOR gates,
and the register block has one process a slice. The same 10,000 cycles take
3.5 CPU s, and the whole bench 53 CPU s.

7.2 A stopped strobe held the testbench for the whole phase limit
-----------------------------------------------------------------

A slice whose strobe stopped 200 cycles into adaptation ran on to the
adaptation limit, 22,461 cycles after the start of calibration, and every
slice of the run waited for it. A phase in training now also ends, with its
flag, after 256 cycles without a pair, and that slice stops at 10,640 cycles.

7.3 The second test of a simulation sent no words
-------------------------------------------------

The harness counts the chunks of words that each slice has taken from the
start of the simulation, and the testbench's own count restarted with each
test. In the second test the counts never agreed, no words were sent, and
every slice timed out in calibration. The testbench now takes the harness's
count when it resets the lane.

7.4 Tests held the centre code of the 7-bit trim
------------------------------------------------

With the trim at 8 bits (centre 128, top 255), model tests that wrote 64 as
the centre code failed, and so did training tests that expected eight search
steps or a refused offset of 150 mV, which the wider range now reaches. The
tests take the centre and top codes from the model, and the refused offset
lies ten codes beyond the range.

7.5 Icarus refused a register read with two variable indices
------------------------------------------------------------

Indexing the packed code array by slice and by register in one expression
read in Yosys but did not elaborate in Icarus 13. The read multiplexer now
picks the slice's codes first and the register from them.

7.6 The history of adapted codes took most of the lane's cells
--------------------------------------------------------------

Keeping the last 16 values of each adapted code and finding their span took
about 3,300 of the 5,100 generic cells of a slice's engine in Yosys, 52,700
for the lane. A code moves at most one LSB a step, so each code now keeps
only the steps since it was last one, two and three LSB above and below its
present value, counted up to 16, and a window fits a band of 2 LSB when both
edges of that band were last crossed 16 or more steps ago. On 20,000 random
walks of 300 steps with cleared histories and 200,000 of 40 steps, checked
in Python by hand, this gave the same verdict as the stored history at every
step. The logic bench gives the same codes and cycles for all 16 trained
slices as before, and the lane takes 39,500 cells.

7.7 The line-at-VDD case passed without its settling wait
---------------------------------------------------------

On a copy with both settling waits cut to 10 cycles, every case still
passed, so the case for a line at VDD did not guard the wait. Its even
slicer sat 95 mV off, where the dumped charge pushes the first search step
the way it goes anyway. The case now uses an even slicer 1 mV above the
centre code's threshold, where the charge turns the first step and the
search ends on a pair that it refuses. Without the waits both of its slices
raise cal_timeout, and with them they trim to code 127 like the reference.

7.8 Termination left on through calibration
-------------------------------------------

The engine drove odt code 0 during calibration, read as termination off.
Every termination leg is a PMOS switch that conducts while its bit is low,
so code 0 turns all five legs on (32.3 ohm at tt in the block runs of the
whole sign-off run of 2026-12-20 21:31 UTC) and code 31 turns them off.
Calibration would then have run with the pad pulled towards ``vddterm``
against the calibration short. Nothing caught it: the offset bench and the
block runs trim at code 31, and the word source of the closed loop did not
read odt. The engine now drives code 31 while ``cal_short`` is high, and the
word source refuses a calibration word with any other odt code, because the
slicers' input with the termination on is not modelled. The closed loop now
reads odt from the lane's ports. On a copy with the engine's old code 0,
the logic bench (``python3 benches/logic.py``, 2026-12-21) stopped every
case on the word source's refusal (15 failures of 15), and with code 31 it
gave 0 failures in 15 cases.

8 Slicer offset and trim
========================

The slicer trims are 8 bits with the centre at code 128. The notes of this
section name their runs, all ``signoff sim signoff/havrix.toml offset`` on the
schematic on 2026-12-20, and the hand decks that were run beside them.

8.1 Offset bench over its CPU budget
------------------------------------

The offset bench took 722 CPU s at tt (``build/trim_off_tt1``), against 400 s
a corner in the plan. Each of its decks spent about 0.7 s of its 2.7 s in the
operating point, because ngspice's default route failed its first Newton pass
and went through dynamic gmin stepping (about 630 iterations). The nominal
slice also ran the level search of the blocks bench, which the offset bench
never reads, and the residual ramp ran 12 cycles. The bench now runs its own
decision decks, which go straight to source stepping (about 90 iterations)
and take time steps of up to 2.5 ps, with ngspice's defaults kept for a deck
that fails that way. It measures the trim step from two searches of seven
steps, ends each deck as soon as its last decision is read, and reads the
residual on a ramp of 7 cycles over +-5 mV at y, with windows beside it for a
slicer that the ramp misses. Steps of up to 3 ps moved a trim code by one on
two of six draws at ss_cold and were not kept; 4 ps stopped on a time step
too small. With 2.5 ps the codes and residuals of five draws at ss_hot did
not move, but at ff (``build/trim_off_ff2`` at 2 ps against
``build/trim_off_ff3``) codes moved by up to 4 and the nominal data step from
1.41 to 1.33 mV, while the worst residual stayed at 2.8 and 3.1 mV and the raw
sigma at 30.6 and 30.5 mV. The search and the residual ramp take the same
steps, so the residual is read at the same time step as the trim was found.
The lane takes steps of up to 2.5 ps as well. Note 8.7 gives the CPU time that
is left.

8.2 Odd decision still resolving when it was read
-------------------------------------------------

With the decision decks cut to end 1 UI after the odd half's second clock
edge, the odd latch output was read at 0.15 V of 0.665 V in a trim search at
ss_hot, and the bench stopped. Near its threshold the StrongARM takes longer
than that to resolve at ss_hot. The deck now ends just before the odd clock
falls and reads the odd StrongARM's own outputs, which hold no earlier
decision. Where the two lie within half the supply of each other the deck runs
again to 1.8 UI after the edge and the latch is read. In the next ss_hot run
(``build/trim_off_sh2``) one of 176 decision decks ran again, and in the runs
of the table of note 8.4 none did.

8.3 Residual windows read on the wrong side
-------------------------------------------

The first ss_hot run with the window search gave error slicer residuals of
39.4 mV on two draws, as bounds. A window placed above the first ramp that
decides one throughout puts the threshold below that window, but its bound
was taken as a signed value against vref, which was positive, and the search
went on upward. A hand run of the same decks showed the threshold between the
first window and the next. The direction is now taken against the window's
own middle, and a threshold that lies between two windows is placed by one
more ramp half as wide. A ramp a fifth as wide was tried first and missed
thresholds that lay up to a ramp step from the estimate, which the odd half's
later first evaluation allows (the odd slicer at tt, ``build/trim_off_tt5``).
The border case and both directions are unit tests.

8.4 Data slicer trim short of 4.5 sigma after the front end's gain
------------------------------------------------------------------

After the front end's gain change (note 4.7) the raw sigma over the drawn
chain was 27.8 mV at ss_hot, 29.3 mV at ss_cold and 30.4 mV at ff, with
largest draws of 72 to 98 mV, about what the first lane measured at its
attenuating front end (out folders ``build/trim_off_sh2``,
``build/trim_off_sc1`` and ``build/trim_off_ff1``). The data slicer's trim
reached 128 steps of 0.96 to 1.05 mV, 123 to 135 mV, against 4.5 sigma of
137 mV. Its trim pair and tail are now 1.25 times larger (40 and 30 fins),
which keeps the pair at the input pair's current density, so the two still
compress alike. The table gives the offset bench at each corner with this
trim and the precharge of note 8.5.

.. list-table:: Offset bench with the 8-bit trims (schematic, 20 draws)
   :header-rows: 1

   * - Corner
     - Raw sigma (mV)
     - Largest raw (mV)
     - Step, data / error (mV)
     - Data range (mV)
     - Residual (mV)
     - Trims at a range end
     - Out folder
   * - tt
     - 30.0
     - 78.0
     - 1.33 / 1.67
     - 171
     - 3.07
     - 0
     - ``build/trim_off_tt6``
   * - ss_hot
     - 28.2
     - 68.1
     - 1.27 / 1.56
     - 160
     - 2.45
     - 0
     - ``build/trim_off_sh8``
   * - ss_cold
     - 29.4
     - 79.6
     - 1.32 / 1.64
     - 168
     - 2.51
     - 0
     - ``build/trim_off_sc5``
   * - ff
     - 30.5
     - 74.0
     - 1.33 / 1.70
     - 171
     - 3.10
     - 0
     - ``build/trim_off_ff3``

The largest raw sigma, 30.5 mV at ff, sets 4.5 sigma at 137 mV, inside the
data slicer's least range of 160 mV (ss_hot). The error slicer's range is 200
to 217 mV. The ranges are 128 times the step measured at +-50 mV of y on the
slice with no draw. The reach at the end codes was not measured through the
real input path, because that needs more than the front end's linear swing at
the pad. The odd data slicer has the widest spread of the three (35 to 36 mV
sigma at every corner, largest draw 81 mV), so its range holds about 4.5 of
its own sigmas.

8.5 Error slicer held its last decision at ss_hot
-------------------------------------------------

With the new front end the error slicer's residual at ss_hot reached about
8 mV on two draws (seeds 107 and 111) with the 8-bit trims, above the other
draws' 0.3 to 5.7 mV; seed 107 is the draw of note 4.12.
In the residual deck of seed 107, run by hand with the even data slicer's
trim forced to each end, the error slicer's threshold moved by about 5 mV
with the data slicer's decision, and on ramps that started on either side of
it by one more ramp step. Its outputs still held 14 mV of the last decision
30 ps before the next rising clock edge, and its integration nodes 6 mV, so
the reset phase at ss_hot did not end in the same state after a one and a
zero. The error slicer's precharge devices carry the drains of three pairs
and were the data slicer's 4 fins. At 8 fins the same two draws gave -0.3
and -1.8 mV (a run of the offset bench on those seeds with the cell edited),
and the whole run at ss_hot gives a worst residual of 3.3 mV with the error
slicer within -1.8 to +1.2 mV (``build/trim_off_sh5``). The kick capacitors
were tried first, 2.0 and 1.4 fF against 2.6 fF, and left both draws near
8 mV.

8.6 Error slicer level short of 200 mV
--------------------------------------

The error slicer's level is meant to span 0 to 200 mV at the summer output in
its 6 bits. A hand deck of the error slicer alone, with the precharge of note
8.5, its inputs driven differentially about a common mode near the summer's
(0.48 V at tt, 0.50 V at ss_hot, 0.53 V at ff) and its trim at code 128,
placed its threshold by ramps of the input at each level code. The table
gives the level L, the threshold less that at code 0.

.. list-table:: Error slicer level, hand deck of the cell alone (schematic)
   :header-rows: 1

   * - Level code
     - L at tt (mV)
     - L at ss_hot (mV)
     - L at ff (mV)
   * - 16
     - 38.5
     - 40.0
     - 42.5
   * - 32
     - 81.5
     - 82.5
     - 90.0
   * - 40
     - 107.0
     - 110.0
     - 125.5
   * - 44
     - 122.5
     - 127.0
     - no decision of one
   * - 48
     - 145.5
     - 150.0
     - no decision of one
   * - 52 and above
     - no decision of one
     - no decision of one
     - no decision of one

Above these codes the slicer decided zero at every input up to 450 mV, and at
the highest working codes it decided zero again above about 0.3 V of input.
The same turn-back shows with the trim alone: with the trim at code 64 the
slicer decided one again below about -0.23 V at tt. The level pair then asks
for more imbalance than the input pair gives before that turn-back, so L stops
near 125 mV at ff and 150 mV at the other corners. The level's code step is
2.4 to 3.1 mV up to code 40 and steeper above. This is not fixed: the level
does not reach 200 mV. The first lane adapted the level to code 12 (about
28 mV) at tt, and 3.5 times that gain puts it near 100 mV, about code 40; at
ff, where the front end's gain is highest, that is at the edge of the working
codes. That is an estimate, not a run, because the model's training was not
rerun with the 8-bit trims (note 8.8). The turn-back at large inputs is not
explained yet; the tail nodes, which the higher input gate holds up during the
reset phase, are the first suspect.

8.7 Offset bench CPU time
-------------------------

The table gives the offset bench's own CPU figure (ngspice and Python) in the
runs of the table of note 8.4, against 400 s a corner. It is met at tt,
ss_hot and ff and missed by 5 s at ss_cold. The runs shared the machine with
other benches, so a figure can move by some tens of seconds from run to run;
repeat runs at ss_hot and ss_cold (``build/trim_off_sh9``,
``build/trim_off_sc6``) took 327 and 409 s with the same results.
The calibration searches take about 60 % of it (eight decks of two clock
cycles for each draw, all three slicers in each deck) and the residual ramps
about 20 %.

.. list-table:: Offset bench CPU time (schematic, 20 draws)
   :header-rows: 1

   * - Corner
     - CPU s
     - Largest shares (CPU s)
   * - tt
     - 338
     - residual ramps 78, each search step 25 to 26
   * - ss_hot
     - 285
     - residual ramps 70, each search step 21 to 25
   * - ss_cold
     - 405
     - residual ramps 91, each search step 33 to 38
   * - ff
     - 379
     - residual ramps 93, each search step 29 to 34

8.8 Model calibration searched seven bits
-----------------------------------------

With the trims at 8 bits and the centre at code 128, the model's calibration
(``calibrate`` in model/training.py) first kept seven search steps, so it
reached codes 0 to 127 only, and the blocks bench at tt
(``build/trim_blocks_tt``) ended calibration in a time-out on both channels.
The search now takes its step count from TRIM_MAX (eight steps and the
neighbour's count, as the logic's calibration).

9 Doubled wire loads
====================

The nets of the summers, the data and error slicers and the tap-1 path carry
``cwire*wirefactor``. ``make wire-margins`` ran the lane, offset and tap1
benches at every corner with ``wirefactor`` 1 and 2, and the ctle bench once a
corner, on the schematic on 2026-12-20 (``build/wire_margins``). Its figures
are in ``doc/wire_margins.rst``. With doubled loads the lane gave 0 errors in
256 bits at every corner, the eye height at the summer output moved by -4.2 mV
at ss_hot (95.8 to 91.6 mV) and by less than 1.5 mV elsewhere, and tap-1
settling grew by 1.3 to 1.9 ps at tt and the slow corners, to at most 32.8 ps. The
project row ``tap1_settle_wire2x`` holds the tap-1 loop at 70 ps with doubled
loads at ss_hot and ss_cold, where it read 32.8 and 30.5 ps.

9.1 CTLE bench refuses the wire factor
--------------------------------------

``signoff sim ... ctle --at wirefactor=2`` stopped at every corner with
"SIGNOFF ERROR: the deck of bench ctle never uses {wirefactor}, which this
row or its corners set". The deck loads the CTLE with both summers, whose own
nets carry ``cwire*wirefactor``, but signoff looks for the parameter in the
deck itself, which names ``cwire`` only. The CTLE's own nets are not among
the doubled ones. No change was made. The CTLE boost is given at
``wirefactor`` 1 only, and the report lists the four refused runs. The lane
runs at ``wirefactor`` 2 carry the CTLE with its doubled summer loads.

9.2 Tap-1 settling read at 81.6 ps at ff
----------------------------------------

At ff the tap1 bench gave 81.6 ps with the wire loads as drawn and 81.8 ps
doubled, both from the even half, against 22.9 and 23.8 ps on the odd half.
The row holds the slow corners only, so nothing failed, but ``signoff sim``
printed the row as missed. A copy of the ff deck with extra measures
(``build/wire_tap1_ff_probe``, wirefactor 1) showed the even summer within
0.3 mV of its final -15.9 mV from 60 to 76 ps after the clk180 edge. clk0
then starts to rise (35 mV at 77.2 ps), the even slicer's
kickback pulls the summer to -31.0 mV at 80 ps, and that leaves the 10 % band
of the 156 mV step, so the band's last crossing falls at 81.6 ps, 1.7 ps
before clk0 reaches half the supply. This is the kickback of note 4.14, which
at ff already arrives inside the window. The even half's settled fraction at
ff (1.028, and 1.043 doubled) is read at the same instant and holds part of
that kickback, and the model reads it at ff. The bench was not changed, for
the reason given in note 4.14. The bench of note 3.22 reads the summer 10 ps before the
clock's 50 % crossing and gives 25.4 ps at ff.

9.3 Record read-back stopped on the crossed CTLE run
----------------------------------------------------

The first read-back of ``make wire-margins`` stopped with "2 run folders for
ctle, expected one", and the target exited with status 1 before it wrote the
record. A ctle run also runs the project row ``ctle_boost_max_fast_hot_low``
at its own supply and temperature, in a second folder beside the corner's.
The script now takes the log of the corner's own folder and records a log
that can't be read as a stopped run. The record was then read back from the
same run folders by the script's ``collect`` step, and the report says so.

10 Planted faults
=================

A planted fault is a patch in ``tests/faults/`` whose first lines say that
it is a deliberate test bug. Sign-off applies it to a copy of the tree and
reruns the row that its ``[[fault]]`` entry names, at every corner of that
row. The fault is caught when the row fails on the copy and passes on the
tree. A bench that stops before it prints the row's figure catches nothing.
The table below lists the faults built so far. The fourth, in the layout,
comes with the logic's flow.

.. list-table:: Planted faults
   :header-rows: 1

   * - Fault
     - Slip
     - Row
     - Bench
   * - ``logic_h1_sign``
     - h1's sign-sign vote takes the opposite sign
     - ``logic_failures``
     - logic
   * - ``ctle_boost_return``
     - the switch of the CTLE's largest boost branch returns to vss instead
       of source_ref
     - ``ctle_boost_max``
     - ctle
   * - ``clk180_driver_gate``
     - the clk180 driver of the delay line takes its gate from s15, as the
       clk0 driver does, instead of from s16
     - ``tap1_clock_spacing`` (``eye_width_short_dfe_off`` before note 10.4)
     - tap1

The figures of notes 10.1 and 10.2 come from the sub-run that the faults check
makes for each fault, ``signoff run signoff/havrix.toml --only =spec
--items=ROW -j 1 --seed 0``, on a patched copy and on the tree, run on
2026-12-20. ``signoff run --only faults`` was started as well and stopped
after three minutes, because without the spec check in the same run it
judges the whole specification again on the clean tree, on one core,
before it compares (the closing CI run took 7,592 CPU s in all).

10.1 CTLE boost branch returned to vss
--------------------------------------

With ctle_code2 set, the branch of Cboost2 and Rboost2 returns to vss, so
its current no longer reaches the common-gate stage. The table gives the
row's figure, the least of the three pad levels of the ``ctle`` bench
(schematic), from ``build/signoff/havrix/faults/ctle_boost_return`` with the
fault and ``build/faults_confirm_clean_ctle`` without it. The row fails at
every corner.

.. list-table:: Boost at 6 GHz, highest code (schematic)
   :header-rows: 1

   * - Corner
     - Without (dB)
     - With (dB)
   * - tt
     - 6.51
     - 2.46
   * - ss_hot
     - 6.10
     - 2.06
   * - ss_cold
     - 6.22
     - 2.31
   * - ff
     - 6.32
     - 2.48

At tt with the pad near vref, codes 4 to 7 gave -1.12 to 2.69 dB against
4.99 to 6.67 dB, and codes 0 to 3 did not move (runs ``build/faults_ctle_vss``
on a copy and ``build/faults_ctle_base``). The same slip left every row of
the ``blocks`` bench met at tt (``build/faults_boost_vss_blocks``, copy). The
model chose CTLE code 3 for both channels, the short channel's eye width
was 0.859 UI, and training took 16.0 and 15.9 us.

The patch was remade on Nboost2's line in the CTLE of note 4.15 and still
fails the row at every corner, as the table below gives (``signoff run
signoff/havrix.toml --only =spec --items=ctle_boost_max -j 1 --seed 0`` on a
patched copy and on the tree, 2026-12-21, schematic). The whole faults check
was not run for it, because that check reruns every fault, the flow's among
them.

.. list-table:: Boost at 6 GHz, highest code, with the CTLE of note 4.15 (schematic)
   :header-rows: 1

   * - Corner
     - Without (dB)
     - With (dB)
   * - tt
     - 7.14
     - 3.85
   * - ss_hot
     - 6.64
     - 3.36
   * - ss_cold
     - 6.97
     - 3.71
   * - ff
     - 7.16
     - 3.99

10.2 clk180 driver on the clk0 driver's stage
---------------------------------------------

With the clk180 driver's gate on s15, clk180 rises on the same strobe edge
as clk0. The clock decks measured it 4.0 to 5.7 ps ahead of clk0 at every
probed delay code and corner, against 77 to 87 ps behind it on the tree at
all probes but one. Every block deck ran to its end and the bench exited 0.
The model, given these clock phases, chose delay code 28 at tt (21 on the
tree), and its short-channel eye with the DFE off fell below 0.55 UI at
every corner. The logic around the
model raised adapt_timeout on the long channel at every corner and on the
short channel at all but ff, and the bench left those training times out
with that reason. The model's own reference training stopped with
no_activity. The table gives the figures from
``build/faults_confirm_clk`` (copy) and ``build/faults_confirm_clean_blocks``
(tree). The eye widths are model figures on schematic block runs, and the
training times are the logic's around the model.

.. list-table:: Model rows of the ``blocks`` bench
   :header-rows: 1

   * - Corner
     - Eye width without (UI)
     - Eye width with (UI)
     - Training without, long / short (us)
     - Training with, long / short
   * - tt
     - 0.797
     - 0.430
     - 16.0 / 16.1
     - left out / left out
   * - ss_hot
     - 0.781
     - 0.414
     - 16.2 / 16.2
     - left out / left out
   * - ss_cold
     - 0.789
     - 0.414
     - 15.8 / 15.9
     - left out / left out
   * - ff
     - 0.836
     - 0.453
     - 15.9 / 16.0
     - left out / 19.0 us

The fault's sub-run took 1,354 s on one core for the four corners, on a
machine shared with other runs. With 17 s for the CTLE fault and 103 s for
the logic fault, the three faults come to about 1,470 CPU s, against 2,000
CPU s for all four faults in Havrix architecture, section 4.7.

10.4 Delay-line fault caught by the tap1 bench's clock spacing
--------------------------------------------------------------

The clean-clone CI run on commit 31c5d4d (2026-12-21 15:38 UTC, beside the
draws run) did not catch the planted fault ``clk180_driver_gate``. Since note
3.22 the tap-1 deck clocks both halves through the slice's own delay line.
With the clk180 driver on the clk0 driver's stage its calibration reads broke
the pattern, and the deck ended with status 1 ("tap1: calibration reads do
not follow the pattern, no figures"). The blocks bench runs the same deck for
the model's settled shares, so it exited with status 1 at all four corners
before its clock decks ran. Sign-off drops every figure of a bench that exits
non-zero, so the fault's row ``eye_width_short_dfe_off`` had no value and the
fault counted as not caught.

The tap1 deck now writes the clocks of its calibration run to
``tap1_clocks.dat`` before it checks the calibration reads. Where the reads
break the pattern, it writes the reason to ``tap1_stopped.txt``, leaves the
measured run out and ends with status 0. ``benches/tap1.py`` prints
``clock_spacing_ps`` whenever the clock table can be read. It prints the
settling and kick figures only from a measured table that passes its checks.
Where the deck stopped, it prints a comment line with the deck's reason and
leaves those figures out, so their rows fail in sign-off for want of a value.
A missing or garbled clock table or measured table still ends the script with
status 1. The blocks and lane benches read the deck's table through
``tap1_fractions``, and a stopped deck still ends them with status 1, now
with the deck's reason.

``clock_spacing_ps`` runs from a rising 50 % crossing of clk0 to the next
rising crossing of clk180. It is read at the clk0 edges of slots 0, 4, 6 and
12, which the source follows with a falling edge one UI later and the
calibration run with another clk0 edge, and the spacing farthest from one UI
is printed. Slot 14 is left out because under the fault the clk180 edge after
it would fall past the end of the calibration run. The row
``tap1_clock_spacing`` holds the figure within 3 ps of half a period (80.3334
to 86.3333 ps), the clock-spacing budget of Havrix architecture, section 3,
at every corner, and the fault now names that row.

The table gives the figure of ``signoff sim signoff/havrix.toml tap1
--corner C --out build/sp_C -j 1`` on the tree (18:30 to 18:36 UTC) and of
the same command on a copy of the tree with
``tests/faults/clk180_driver_gate.patch`` applied (``build/fault_C``, 18:32
to 18:34 UTC), both on 2026-12-21 with the deck and script of commit b14eb0b,
whose later edits touched comments only, schematic. Each command also ran the
deck with doubled wire loads, which gave the same spacing within 0.02 ps. The
worst and least settling and kick figures that the README's record gives
came out the same in these runs. Under the fault every corner printed the
spacing, and the settling and kick rows had no value.

.. list-table:: Clock spacing of the tap1 bench (schematic)
   :header-rows: 1

   * - Corner
     - Tree (ps)
     - Tree, slots 0, 4, 6, 12 (ps)
     - With the fault (ps)
   * - tt
     - 83.17
     - 83.29, 83.26, 83.17, 83.33
     - 328.81
   * - ss_hot
     - 83.99
     - 83.75, 83.78, 83.85, 83.99
     - 328.64
   * - ss_cold
     - 84.94
     - 84.85, 84.83, 84.76, 84.94
     - 329.78
   * - ff
     - 82.97
     - 83.02, 83.01, 82.97, 83.03
     - 328.96

With the fault clk180 rises a few ps ahead of clk0 on the same strobe edge,
so the next clk180 edge after slot 0 comes just ahead of slot 4, close to
four UI later. The tree's spacing lies 1.4 ps inside the bound at ss_cold and
further in at the other corners. The calibration run's steps of 2 ps read the
spacing within 0.15 ps of the measured run's steps of 1 ps at tt.

The blocks row ``eye_width_short_dfe_off`` still has no value under the
fault, because the blocks bench stops in its tap-1 deck. On the patched copy
at tt (``signoff sim signoff/havrix.toml blocks --corner tt --out
build/fault_blocks_tt -j 1``, 18:41 UTC) it exited with status 1 after 30 CPU
s, with "lane.py failed: the deck stopped before its measured run:
calibration reads do not follow the pattern". The faults check of
sign-off was not run for this fault. Only the single-bench runs above were
made. On the patched copy each command took 17 to 28 CPU s for its two runs
of a corner, because the deck stops after its calibration run, against 238
to 432 CPU s a corner for the fault's blocks runs before (note 13.7).

The extra table costs no measurable CPU time. Each run's deck was run again
in a folder of its own with ngspice and the start-up file of ``signoff``,
with the deck of commit b14eb0b and then without its ``wrdata`` line, back to
back (18:36 to 18:41 UTC, two at once, load average 2 to 3 on 8 cores). The
two decks gave the same measured table in every run, so the clock table
moves no other figure. Their CPU time differed by up to 6 s either way, with
no lean toward either deck. The table gives user and system CPU seconds.

.. list-table:: CPU seconds of a tap1 run, with and without the clock table
   :header-rows: 1

   * - Corner
     - With
     - Without
     - Doubled wire loads, with
     - Doubled wire loads, without
   * - tt
     - 25.7
     - 31.3
     - 29.7
     - 35.5
   * - ss_hot
     - 22.6
     - 24.4
     - 33.6
     - 32.5
   * - ss_cold
     - 18.4
     - 24.3
     - 25.8
     - 31.2
   * - ff
     - 26.6
     - 24.0
     - 40.8
     - 38.5

10.3 Slips tried and not taken
------------------------------

Each slip below was run on a patched copy with the ``blocks`` bench at tt
(schematic and model), unless it says otherwise.

* The data slicer's trim ladder with its ends swapped (trim7 on the LSB
  rung, trim0 on the MSB rung). The bench stopped in its tap-1 deck
  ("calibration decisions do not follow the pattern"), before any model
  figure, because that deck holds the trims at code 128, which the swapped
  ladder turns into the weight of code 1 (``build/faults_trim_swap``).
* The summer's tap-1 enable left off. Not run: the taps deck refuses a tap
  step that is not positive and the tap-1 deck one under 50 mV, so the bench
  would stop in a block deck in the same way.
* Rtop of the CTLE at 500 ohm instead of 500 kohm. Every row was met, with
  an eye width of 0.875 UI and training in 16.3 and 16.4 us
  (``build/faults_rtop``).
* The CTLE's follower sink gated from nbias instead of sink_bias. Every
  row was met, with an eye width of 0.656 UI and training in 15.0 and
  15.4 us (``build/faults_sink_nbias``). The summers' outputs at vref moved
  from 23.8 and 31.8 mV to -62.8 and -61.1 mV.

The model refers each slicer's threshold to a summer output of zero under
the calibration short (``model/words.py``), while the lane adds the summer's
output at vref (note 3.16), which was 23.8 mV (even) and 31.8 mV (odd) in the
tree's run at tt. On transistors the trims take up a slip that only moves
that level, so a model row that such a slip moved would be caught by this
simplification of the model, not by the circuit, and none was taken.

11 Short-channel mode
=====================

In short-channel mode the CTLE runs at code 0, ``tap_en`` and ``err_en`` are
low and every trained code is kept. The ``lane_short`` bench makes the same
block runs as the lane, trains one slice of the RTL on the short channel
around the model at the corner, writes ``short_mode`` once the slice is in
mission, and drives the whole transistor slice with the lane's own output
ports at the end of that run. The short channel has no neighbours, and the
strobe reaches the pads through two copies of it. The error slicer and its
dummy take their supply through a 0 V source in a bench copy of the slice
top, and the tap legs' resistor voltages are written out, so that the
powered-down blocks are measured in the same transient. The runs of this
section are ``signoff sim signoff/havrix.toml lane_short --corner C --out
FOLDER -j 1`` on the schematic on 2026-12-20, each named by its folder.

The table gives each corner's run. Bits are the PRBS7 bits compared after the
40-bit preamble. Tap current is the mean of both summers' tap legs over the
compared bits, and the error slicers' current is the mean through their
ammeter over the same bits, with its share of the slice's supply.

.. list-table:: lane_short runs (schematic, mismatch draw 1, 2026-12-20)
   :header-rows: 1

   * - Corner
     - Errors in bits
     - Eye height (mV)
     - Energy (pJ/bit)
     - Tap current (nA)
     - Error slicers (uA, %)
     - Run
   * - tt
     - 0 in 256
     - 121.7
     - 0.305
     - 12.8
     - 21.0, 0.40
     - ``build/short_tt_final``
   * - ss_hot
     - 0 in 256
     - 92.6
     - 0.228
     - 127
     - 20.1, 0.49
     - ``build/short_ss_hot_final``
   * - ss_cold
     - 0 in 256
     - 94.1
     - 0.260
     - 2.3
     - 23.5, 0.50
     - ``build/short_ss_cold``
   * - ff
     - 0 in 256
     - 131.3
     - 0.422
     - 6.2
     - 25.8, 0.37
     - ``build/short_ff_final``

The logic trained the short channel at the model's CTLE code (7 at tt,
ss_cold and ff, 5 at ss_hot) in 11,935 to 12,127 controller cycles, and its
ports then gave ``ctle_code`` 0, ``tap_en`` and ``err_en`` low, and the
trims, level and delay code of training. The error slicers' remaining
current is close to what their trim and level ladders draw from ``vdd`` at
the kept codes (about 10 uA a slicer at 0.7 V, estimated by hand from the
ladders' resistors), since their StrongARM tails no longer conduct. Eye height
is the least summer output over ones less the greatest over zeros at the
slicers' clock crossings, the worse half.

11.1 Error slicers' supply read with the wrong sign
---------------------------------------------------

The first run at tt (``build/short_tt_first``) printed -21.0 uA for the error
slicers, -0.40 % of the slice. ngspice counts a source's current from its
positive node through the source, so the ammeter between ``vdd`` and the
error slicers' supply reads positive where the slice's supply source reads
negative. The ammeter is now read as drawn, and a share below zero or above
the whole supply stops the bench.

11.2 Trained taps at code 0 hide the enable
-------------------------------------------

At the short channel's CTLE code the sign-sign loops took h1 and h2 to code 0
at every corner. The model puts both post-cursors below zero at that code
(post-cursor 1 at -18.0 mV and post-cursor 2 at -13.5 mV at tt, -5.2 and
-8.1 mV at ss_hot, from the model's DFE report run by hand on the block
measurements of ``build/short_tt`` and ``build/short_ss_hot_first``), and a
subtracting tap cannot cancel a negative post-cursor. With those codes every
leg's gate sits at 0 V, so the lane's tap current (2 to 127 nA) shows the
codes and not the enable. The bench therefore also finds the operating point
of both summers at full-scale h1 and h2 with ``tap_en`` low and high, which
gave the currents of the table below (runs of the first table).

.. list-table:: Tap DAC current of both summers at full-scale codes (schematic, operating point)
   :header-rows: 1

   * - Corner
     - tap_en low (uA)
     - tap_en high (uA)
   * - tt
     - 0.096
     - 321.2
   * - ss_hot
     - 0.599
     - 212.2
   * - ss_cold
     - 0.019
     - 228.1
   * - ff
     - 0.060
     - 314.5

11.3 lane_short over its CPU budget
-----------------------------------

The runs of the first table took 398 (tt), 528 (ss_hot), 460 (ss_cold) and
526 CPU s (ff) against 450 s a run, counted by the bench over ngspice, the
Icarus closed loop with its build, and Python. The budget is met at tt and
missed by 78, 10 and 76 CPU s at ss_hot, ss_cold and ff, and by 112 CPU s
(6 %) over the four runs. The block runs took 218 to 304 CPU s, of which the
two clock decks took 78 to 174 s (the short channel's clock deck runs again
for a late clock start at ss_hot and ss_cold), the transient 154 to 266 CPU s
(0.60 to 1.04 CPU s a compared bit, ff at its 2 ps step), and the closed loop
6 to 9 CPU s. Earlier runs at the same corners, which still ran the idle
strobe's deck (8 to 17 CPU s) and shared the machine with other benches,
took up to 30 % more (513 CPU s at tt in ``build/short_tt``, 601 CPU s at
ss_cold in ``build/short_ss_cold_first``) with the same figures. The run trains only the short channel and
leaves out the model's own trainings, the model's figures and the idle
strobe's deck. The other block runs are those of the lane, because the short
channel's training reads every one of them (the long channel's clock deck
gives each slicer's kickback for the other decision).

11.4 Short-channel errors at ss_cold after this round's changes
---------------------------------------------------------------

The same CI run missed prbs_short at ss_cold: 16 errors in 256 bits, with
an eye of 94.8 mV at the summer outputs (worse half even), codes trim_even
108, trim_odd 127, trim_err 98, delay 58, ctle 0, and every error on one
half (bits 76 to 298 of the received stream at even positions only, from
the run's own words). tt, ss_hot and ff gave none. The run before, the
release run of commit 1f753c4, gave none at every corner. This round's
lane_short runs were at tt only (keyed draws, strobe receiver and
preamplifiers each), so the miss was first seen in CI. A decision wrong on
one half with an eye open by 95 mV at its summer points at that slicer's
threshold in the lane, not the channel: the trims come from searches in the
block runs, whose bench clock is slower than the delay line's (note 3.23),
and the preamplifier in front of each StrongARM (note 5.7) changes how its
offset follows the clock edge and the input common mode.

Single ``signoff sim`` runs of lane_short at ss_cold (2026-12-21 16:41 to
16:54 UTC, schematic, copies of the tree) narrow it down. The tree before
the preamplifiers (commit 8eaa864) gave 0 errors. Commit 33b5d51 with the
data slicer of 8eaa864 and the new error slicer gave 0 errors, and with the
error slicer of 8eaa864 and the new data slicer 5 errors. In the CI run's
waveforms the even summer output at clk0's 50 % crossing is never within
36 mV of zero at ss_cold (58 mV median for ones, -72 mV for zeros), so the
data slicer decides against an open eye. The preamplifier in front of the
data slicer was first taken for the cause, through its bandwidth. A
preamplifier 1.67 times faster (lower loads, more current) left 12 errors
(doc/attempts/prbs_short_ss_cold.rst), so bandwidth was not the cause.

A rerun of lane_short at ss_cold with the preamplifier's outputs written
(commit 82a802d with one more ``wrdata`` line, 2026-12-21 18:20 UTC) showed
the even StrongARM deciding 1 at all 16 errors with its preamplifier's output
at -53 to -63 mV, the same as at the zeros it decided rightly (-57 to -63
mV). Every error was a zero after a one. Hand runs of the even slicer's drawn
subcircuit alone, at trim code 108 with a staircase of y at the summer's
common mode (0.544 V) and a bench clock, put its threshold as follows.

==============================  ==============  ==============
Clock ramp, 0 to VDD            Trim code 108   Trim code 128
==============================  ==============  ==============
10 ps                           -82 mV          -30 mV
24 ps                           -38 mV          not run
50 ps                           -14 mV          +22 mV
==============================  ==============  ==============

The slicer's threshold therefore moves by tens of millivolts with its clock
edge. The block runs' trim searches clocked the slicers from the bench clock
buffer, whose clk0 rose in 37 ps from 20 to 80 % at ss_cold. In the lane
clk0 comes from the delay line and rose in 8.6 ps in short-channel mode. The
offset and trim step that the logic trained the trims on were therefore
those of a slower edge, and the even slicer's threshold sat near the zeros.
The error slicer's search had met the same cause (note 3.23).

The block runs' trim searches now clock the slicers through the slice's own
delay line, with the divider and deserialiser on clk0 and clk180 as in the
lane and a bench clock on ``clk_in`` (``slice_clocks`` in benches/blocks.py,
which the error slicer's search of note 3.23 also uses). In these decks clk0
rises in 16.6 ps at ss_cold. Each decision is read 1.8 UI after its slicer's
second rising edge. lane_short at ss_cold then trained the even slicer to
code 118 (108 before) and gave no error in 256 bits (``signoff sim`` on the
tree of commit 31c32ef, 2026-12-21 18:29 to 18:38 UTC, schematic). The block
runs of that run took 327 CPU s against 136 s, since each of the 32 search
decks now carries the delay line, divider and deserialiser (6 to 9 CPU s a
deck).

The searches keep the error slicers enabled, as the logic's calibration
does, while in short-channel mode ``err_en`` takes the error slicers off
clk0 and clk180 (note 5.10), and clk0 then rises faster. The calibration
search of that run, repeated by hand with ``err_en`` low, found the even
slicer at code 132 against 118 with it high. At about 2.2 mV a code there,
the trained codes carry some 30 mV of threshold into short-channel mode.
Keeping the error slicers clocked with ``en`` low was tried and not taken:
the load of their tails on clk0 still changes with the enable devices, clk0
rose in 10.5 ps against 14.9 ps, and the codes were 129 and 116. The lane
runs of note 11.5 meet the row with this shift. A data slicer whose
threshold does not follow its clock edge, or error slicers on a clock driver
of their own, would remove it. Neither was built.

11.5 Lane runs with the searches on the delay line's clock
---------------------------------------------------------

After the change of note 11.4 the lane and lane_short benches were run with
``signoff sim`` at every corner on commit 22f96c7 (2026-12-21 18:49 to 19:15
UTC, schematic, seven runs sharing the machine, so the CPU figures run high).
Every row of the two benches was met. The table gives the errors in 256
bits, the eye at the summer outputs, the trained trims and each run's CPU
seconds with its block runs.

=====================  ======  =========  ==================  ============
Run                    Errors  Eye (mV)   Trims even, odd     CPU s (block)
=====================  ======  =========  ==================  ============
lane tt                0       132.5      114, 131            552 (283)
lane ss_hot            0       94.9       115, 139            624 (339)
lane ss_cold           0       102.1      118, 141            656 (358)
lane ff                0       146.8      112, 121            712 (371)
lane_short tt          0       113.9      114, 131            607 (338)
lane_short ss_hot      0       89.1       115, 139            550 (342)
lane_short ss_cold     0       94.2       118, 141            542 (327)
lane_short ff          0       130.4      112, 121            651 (360)
=====================  ======  =========  ==================  ============

The model's gap to the lane's eye was 2.4 to 4.8 %, and 0.4 to 10.0 % with
doubled wires. Every eout bit agreed with the error slicer's searched
threshold (23 to 32 bits a run). The blocks bench at every corner met its
rows, with the stretch timing margin at 0.099 UI (ss_cold), 0.110 UI
(ss_hot), 0.182 UI (tt) and 0.238 UI (ff). The error slicer's threshold
from the block runs' offset and level step still lies 0.5 to 23 mV above
the one searched at the lane's codes (73.6 against 50.7 mV at ff), as it
did before the change (74.6 against 60.3 mV at ff in the clean-clone CI
run of commit 82a802d). Its cause was not looked into. The lane checks its
error bits against the search at its own codes, so no row reads that
estimate.

11.6 Mismatch draws and crossed corners after the change
-------------------------------------------------------

``make draws`` (eight draws at every corner and PRBS15 at ss_hot, 2026-12-21
20:18 to 20:58 UTC, tree 728dfd3, schematic, doc/draws.rst) ran all 33 lanes
without a stop or an error. The stop at ss_cold on draw 7 of the run before
(an odd slicer not steady with the pad held 30 mV from vref) did not come
back, and no run stopped in its clock decks. The eyes were 88.7 to 103.4 mV
at ss_hot, 93.4 to 112.7 mV at ss_cold, 120.7 to 145.8 mV at tt and 135.8 to
162.9 mV at ff. The model's gap on draw 5 stayed above 20 % at tt and ss_hot
(note 3.24).

Error bits unlike the error slicer's searched threshold rose from 6 bits on
three runs to 19 bits on seven runs, all on draws 4, 5 and 6. At ss_cold on
draw 5 the error slicer, at trim 91 and level 26 with a searched threshold
of 52.0 mV, decided 0 at six ones whose summer output stood at 70 to 77 mV at
the clock crossing and over the 30 ps before it, and 1 at other ones between
55 and 77 mV. Its threshold in the lane therefore moves by some 20 mV from
one decision to another, which the search with the pad held does not show.
The cause was not found. Each of these runs is on the open list.

``make crossed`` (2026-12-21 20:18 to 20:36 UTC, tree 728dfd3,
doc/crossed_corners.rst) met every row at the four crossings but two. The
stretch timing margin at fast_passives fell from 0.126 to 0.115 UI, and the
offset bench at slow_passives kept its trim reach of 4.06 sigma with one trim
at a range end, since that bench's decks were not changed. The new row
``tap1_clock_spacing`` was met at every crossing (81.4 to 85.2 ps).

12 Logic flow
=============

The byte-lane logic (``rtl/``, top ``havrix_lane``) goes through the stock
OpenROAD flow scripts on the ASAP7 platform with the settings of
``flow/config.mk``, the constraints of ``flow/constraint.sdc`` and a step
after clock tree synthesis (``flow/post_cts.tcl``) that sets the tree's flag,
reads the SDC again and repairs setup and hold on the built tree. Synthesis
maps on the slow library (``CORNER = WC``), and placement, the tree and the
repair time the slow and fast corners together (``CORNERS = slow fast``, the
platform's WC and BC NLDM libraries). The slow library is the platform's
0.63 V, 100 C view and the fast one its 0.77 V, 25 C view. The flow's ``make
lvs`` fails as installed and is not used.

The flow bench (``benches/flow.py``, bench ``flow`` of the sign-off
configuration, also run by ``make flow``) builds in a clean folder under its
own output folder and never in the flow's own tree. It runs in two parts.
The first part runs synthesis and the floorplan, and reads the constraints
that the flow loaded from the SDC that OpenSTA writes after the floorplan
(``2_1_floorplan.sdc``), in the time unit of the step's own log. When a period
or the derate breaks its row, the bench prints the figures known at that
point and stops, so a constraint slip costs about a minute and not a
whole flow. The second part runs the flow to its final report and its final
SDC, and reads the routed layout once at each corner in a session of its own
(``flow/report.tcl``, with the extracted parasitics of the final report). The
constraints printed are the looser of those read after the floorplan and
those of the final SDC.

The bench prints the figures below. Each comes from the flow's own reports
and step logs, and the bench fails when one is missing or cannot be read.

.. list-table:: Figures of the flow bench
   :header-rows: 1

   * - Figure
     - Source
   * - ``period_ns``, ``word_period_ns``, ``derate_pct``
     - ``create_clock`` and ``set_timing_derate`` lines of the SDC after the
       floorplan and of the final SDC, the looser of the two
   * - ``cells``, ``flip_flops``, ``tie_cells``
     - ``report_cell_usage`` at the end of the floorplan step
       (``flow/floorplan_cells.tcl``), after the tie-fanout repair and before
       tap cells: its total, sequential cells and tie cells
   * - ``core_area_um2``
     - the floorplan step's core area
   * - ``setup_slack_slow_ns`` to ``hold_slack_fast_ns``
     - worst slack of ``flow/report.tcl`` at each corner on the final layout
   * - ``route_violations``
     - the detailed router's last count of violations
   * - ``cpu_s``, ``peak_memory_gb``
     - user and system CPU time summed over the step logs' time lines, and
       the largest peak memory of any step (KiB of GNU time, given in
       decimal GB)

The clocks and port budgets below are those of the SDC. Times are in ps in the
SDC and in ns here.

.. list-table:: Constraints of the logic flow
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - ``clk``
     - 1.3333 ns
     - controller clock, 750 MHz
   * - ``word_clk[s]``
     - 0.6667 ns each
     - each slice's word clock, 1.5 GHz, of unknown phase to ``clk``
   * - Derate
     - 0.95 early, 1.05 late, cells and nets
     - on-chip variation
   * - ``reg_addr``, ``reg_wdata``, ``reg_write``
     - 30 % of the period at most, 0 at least, from the mean clock arrival
     - the controller's registers drive the port, and the address decode
       takes most of the cycle (12.5)
   * - ``reg_rdata``, ``rx_data``, ``rx_valid``
     - 40 % of the period at most, 0 at least, from the mean clock arrival
     - captured by the controller's registers on ``clk``
   * - Codes and controls to the slices
     - as the controller's outputs
     - static levels, held to the same budget so that no slow path hides
   * - ``dout``, ``eout`` of slice s
     - 40 % of the word period at most, 0 at least, on ``word_clk[s]``
     - the deserialiser's register and the wire to the logic
   * - FIFO crossings, both ways
     - one word period of data path, no hold check
     - Gray pointers into two-stage synchronisers, entries read only after
       their pointer has crossed
   * - ``rst_n``
     - one word period of data path, no removal check
     - asserted at once, released through each domain's synchroniser

Budgets from the mean clock arrival use ``at_mean_arrival`` of the sign-off
tool's SDC library, which gives ``-clock clk`` before the tree and adds a
reference register near the mean arrival after it, at each corner. The word
inputs count from the clock port, and hold repair pads them for the word
clock's two-buffer tree.

The flow's settings that are not the platform's defaults are listed below.

.. list-table:: Flow settings
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``ASAP7_USE_VT``, ``ABC_AREA``, ``ADDER_MAP_FILE``
     - SLVT, 1, empty
     - the calibration's arithmetic meets the period only on prefix adders
       of plain gates and SLVT cells (12.3)
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 35 %, 0.45
     - fewer passes of the detailed router (12.14)
   * - ``REMOVE_ABC_BUFFERS``
     - 1
     - no setup repair in the floorplan (12.2)
   * - ``POST_FLOORPLAN_TCL``
     - ``flow/floorplan_cells.tcl``
     - cell count after the tie-fanout repair, for the bench
   * - ``POST_PDN_TCL``
     - ``flow/place_pins.tcl``
     - pins placed with the grid, so that the placement without pins is skipped
   * - ``GPL_TIMING_DRIVEN``, ``GPL_ROUTABILITY_DRIVEN``, ``ENABLE_DPO``
     - 0, 0, 0
     - run cost
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``
     - 20 ps, 50 ps
     - cover for routed parasitics, since repair runs on placement estimates
       (12.13)
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - repair with the budgets counted from the built tree
   * - ``SKIP_INCREMENTAL_REPAIR``, ``SKIP_LAST_GASP``
     - 1, 1
     - one repair, after the tree
   * - ``DETAILED_ROUTE_ARGS``
     - the flow's own arguments with ``-no_pin_access``
     - access points taken from global routing, not found twice (12.14)
   * - ``SKIP_REPORT_METRICS``, ``PWR_NETS_VOLTAGES``, ``GND_NETS_VOLTAGES``
     - 1, empty, empty
     - no metric reports and no drop analysis
   * - ``NUM_CORES``
     - 4
     - threads of the placer and routers, the flow's share of the machine

12.1 Word buses named as two-dimensional ports
----------------------------------------------

The first SDC named a slice's word as ``dout[s][*]``, as the RTL packs it.
The synthesised netlist has flat ports ``dout[0]`` to ``dout[63]``, so OpenSTA
stopped on the name ("stoi") when the flow read the SDC. The SDC now lists bits
8s to 8s+7 of ``dout`` for slice s.

12.2 Floorplan repair spent on the reset net
--------------------------------------------

The floorplan's setup repair (``repair_timing -setup`` before placement) met
7,800 recovery ends of the synchronised reset at -865 ps after sizing, since
the net is not buffered until the design is repaired after placement, and
spent 102 s on them to no effect. ``REMOVE_ABC_BUFFERS = 1`` replaces that
repair with the removal of the synthesis buffers. The reset net is buffered
after placement and its recovery ends are met.

12.3 Calibration arithmetic at twice the period
-----------------------------------------------

With the platform's defaults (RVT cells, ABC mapped for area, the kit's
full-adder cells for adders) the worst controller path ran from a slice's
phase register through the count of ones, the running count, the distance
from half and the choice of trim to ``found_odd`` in 2.63 ns at the slow
corner after placement, against 1.29 ns required: the adders ripple through
full-adder and half-adder cells. Before placement the same netlist gave
2.06 ns. Mapping for speed with prefix adders of plain gates gave 1.41 ns on
RVT before placement, but took ABC 196 CPU s against 37. Prefix adders of plain gates (``ADDER_MAP_FILE`` empty) on SLVT
cells, mapped for area, gave 0.92 ns before placement, and are taken. The RTL
is not changed.

12.4 Port hold repair against the tree
--------------------------------------

With port budgets counted from the clock port, the first repair on the built
tree found 2,114 hold ends at -152 ps at worst, the worst of them registers that
``reg_wdata`` writes, since the controller tree's latency (five buffers deep,
5,789 sinks) was counted against data that arrives with no delay. The repair
was stopped after 120 iterations at -100 ps. The controller's budgets now count
from the mean clock arrival at the registers, as the registers at the other
end sit at the end of a tree too. The next repair found 721 hold ends at
-110 ps at worst, the word inputs into the FIFO entries, and met them with 974
buffers in 64 s.

12.5 Register read decode over its input budget
-----------------------------------------------

With 40 % of the period given to the controller's side of ``reg_addr``, the
read data path (address buffer tree, decode to every register of the block,
read multiplexer) missed setup by 242 ps after placement, and by 17 ps after
the repair on the tree. The controller's side of the register port is now
30 % of the period. The repair on the tree then met setup at +0.27 ps.

12.6 Pin layers not seen in the power-grid step
-----------------------------------------------

``flow/place_pins.tcl`` first named the platform's pin layers by their
variables (``IO_PLACER_H``, ``IO_PLACER_V``), which the flow clears before the
power-grid step, and the step stopped. The script now names M4 and M5.

12.7 CPU time and memory
------------------------

The plan's budget for the flow is 3,500 CPU s and 10 GB of memory on the
review's machine. The same work takes about 1.9 times the CPU seconds on the
machine of the runs below (the plan, section 4.7), so the budget there is
about 6,650 CPU s. Memory does not scale with the machine. The runs below
are layout runs of ``python3 benches/flow.py`` on four threads, each on the
logic of the commit named, with the settings of ``flow/config.mk`` at the
time. Their CPU times are user and system seconds from the flow's own step
logs, summed over the steps of each group.

.. list-table:: Flow runs on the lean logic, 2026-12-21
   :header-rows: 1

   * - Run
     - 1
     - 2
     - 3
   * - Started (UTC)
     - 07:52
     - 08:34
     - 09:05
   * - Logic commit
     - ``4c07f1e``
     - ``419a5c4``
     - ``1ba26c9``
   * - Utilisation, density, setup margin
     - 50 %, 0.60, 50 ps
     - 35 %, 0.45, 100 ps
     - 35 %, 0.45, 100 ps
   * - Detailed router's own pin access
     - yes
     - no
     - no
   * - Cells, flip-flops, tie cells
     - 20,899, 3,134, 107
     - 19,110, 3,147, 107
     - 19,077, 3,143, 107
   * - Core area (um2)
     - 5,855
     - 7,905
     - 7,872
   * - Synthesis (CPU s)
     - 35
     - 33
     - 33
   * - Floorplan, tap cells, power grid
     - 30
     - 27
     - 27
   * - Placement
     - 103
     - 128
     - 95
   * - Clock tree and repair
     - 77
     - 72
     - 60
   * - Global routing
     - 888
     - 519
     - 678
   * - Detailed routing
     - 7,161
     - 5,008
     - 5,188
   * - Fill and final report
     - 60
     - 64
     - 55
   * - Total CPU s
     - 8,354
     - 5,851
     - 6,137
   * - Review's machine, CPU s (total / 1.9)
     - 4,397
     - 3,080
     - 3,230
   * - Wall time
     - 40 min 20 s
     - 30 min 49 s
     - 30 min 13 s
   * - Peak memory (GB, detailed routing)
     - 7.98
     - 8.50
     - 8.50
   * - Setup and hold slack, slow (ns)
     - -0.0268, +0.0354
     - +0.0832, +0.0349
     - +0.0466, +0.0355
   * - Setup and hold slack, fast (ns)
     - +0.2625, +0.0204
     - +0.2337, +0.0203
     - +0.2067, +0.0199
   * - Violations after detailed routing
     - 0
     - 0
     - 0

Pin access in global routing took 839 CPU s of the first run's global
routing, and the detailed router found the same access points again for
about 800 CPU s more (12.14). The first two passes of the detailed router
took 1,915 and 2,539 CPU s in the first run and 1,660 and 2,057 in the
second. For about five minutes at the start of the second run's detailed
routing another flow ran beside it (12.12), so its CPU time may be a little
high.

The flow's rows stand on the third run, on the final cut of the lean logic:
every row is met, and its 6,137 CPU s are about 3,230 on the review's
machine, within the 3,500 of the budget by about 8 %, with 8.50 GB at the
peak against 10 GB. Its first two passes of the detailed router took 1,763
and 2,064 CPU s. Its global routing took 678 CPU s against 519 in the second
run on nearly the same cells. That spread between runs, about 160 CPU s, is
within the margin left. The slow corner's setup slack fell from +83 ps in the
second run to +47 ps on the new logic's paths. The figure nearest its row is
the fast corner's hold slack, +20 ps, which the repair's hold margin sets.
The same tree through sign-off (``signoff sim signoff/havrix.toml flow --out
build/flow_sim -j 4``, started 09:40 UTC) gave the same layout figures and
counts, met all ten flow rows, and logged 5,252 CPU s (about 2,760 on the
review's machine) and 8.50 GB, so the CPU time of one run of the same work
varies by about a sixth on this machine.

``doc/flow_layout.png`` is the third run's routed layout, streamed from its
final DEF and drawn by ``flow/plot_layout.py`` (``make flow-plot``,
2026-12-21 09:38 UTC, metals M1 to M9 in colour).

The first logic (48,225 cells after synthesis, 7,317 flip-flops and 5,779
tie cells) never routed. In its run of 2026-12-21 (started 01:28 UTC, three
threads) the flow took 3,014 CPU s to the end of global routing, pin access
2,215 s of it, and the detailed router's memory grew about 0.4 GB for each
percent of its first pass, to 8.8 GB at 20 %, with or without
``-no_pin_access``. Two attempts were stopped there, and that logic was
replaced (the plan, section 5).

12.8 Planted fault in the layout
--------------------------------

The layout's planted fault (``flow_word_clock_period``, patch
``tests/faults/flow_word_clock_period.patch``, row ``flow_word_period``)
creates every word clock in ``flow/constraint.sdc`` at the controller's
period, as a copied ``create_clock`` line would. The flow then loads word
clocks of 1.3333 ns against the row's 0.6667 ns. The bench reads them from
the SDC after the floorplan, prints the figures known there and stops, so the
row is missed and the rows of the routed layout get no figure. The row is
held at one corner, so sign-off runs the bench once in the patched copy, and
the fault costs synthesis and the floorplan only.

The patch was applied to a copy of the tree and the row named by the fault
was run there as sign-off's faults check runs it, with ``signoff run
signoff/havrix.toml --only =spec --items=flow_word_period -j 4``. On the
final cut of the lean logic (merge of ``1ba26c9``, 2026-12-21 09:37 UTC) it
took 47 s and 45 CPU s in the flow's steps, and the row failed with "1.3333
ns (at most 0.6667) at tt". The bench printed the line below before its
figures, among them ``word_period_ns = 1.3333`` and ``cells = 19077``::

   # constraint slip: word_period_ns 1.3333 is above its row's most 0.6667; the flow is stopped before placement

The same run on the first logic (commit ``af1f98d``) took 1 min 49 s. The
faults check itself was not run, since it plants every fault of the
configuration and reruns the circuit benches at four corners.

The first slip considered, ``set ::clock_tree_built 1`` dropped from
``flow/post_cts.tcl``, shows only as hold slack on the routed layout, so its
fault would rerun the whole flow.

12.9 Flow in sign-off
---------------------

The bench ``flow`` is in the sign-off configuration with ``no_corners``,
because the flow times the routed logic at its own slow and fast corners and
no die corner of the slice moves it. Its rows are judged at ``tt`` only. Two
project rows hold the plan's size budgets, ``flow_cells`` (at most 20,000
cells after the floorplan, tie cells included) and ``flow_tie_cells`` (at
most 200). The reader's tests (``tests/test_flow.py``) run in CI with the
other unit tests. The bench's time-out is 90 minutes, three times the wall
time of the runs in 12.7 on four threads. The flow adds about 3,230 CPU s
of the review's machine to every CI run. Its planted fault costs only
synthesis and the floorplan (12.8), because sign-off takes the clean row from
the same run's flow. Sign-off runs the clean row again in a copy when the
project's files pass 3 GB, so build folders of earlier flows (about 0.5 GB
each) must not be left in the tree that CI signs off.

12.10 Final SDC never written
-----------------------------

The bench asked the flow for ``6_report.log`` and then read ``6_final.sdc``.
The final report's target writes the final database, DEF, SPEF and netlist
but not the SDC, which only the ``finish`` target or the file's own target
copies from ``5_route.sdc``, so the bench would have stopped on a finished
route. It now asks for both files.

12.11 Figures of a stopped bench dropped by sign-off
----------------------------------------------------

The bench first printed its figures on a constraint slip and then exited
with status 1. In the patched copy of 12.8, sign-off reported the row as
unmeasured ("error flow_word_period: 1 of 1 runs gave no value ... the
command of bench flow exited with 1"), because it takes no figure from a
command that exits with a status other than 0, and a fault whose row is an
error rather than a miss is not caught. The bench now exits with status 0
after printing the figures of a slip, and the row fails as missed. ``make
flow`` fails when the bench printed no ``route_violations``.

12.12 Layout plot ran the flow again
------------------------------------

``make flow-plot`` asked the flow for its ``gds`` target, whose rule depends
on every step back to synthesis. After a merge of new RTL and a change of
``flow/config.mk`` the sources were newer than the layout, so make started
the whole flow again in the finished build folder and overwrote its first
steps, alongside a flow run in another folder. It was stopped in detailed
routing. The target now streams the final DEF with ``do-gds``, which checks
no dependency, and stops when there is no final DEF.

12.13 Setup slack lost in routing
---------------------------------

In the first run on the lean logic the repair on the built tree, with a
setup margin of 50 ps, left 52 ps of setup slack on placement parasitics,
and the routed layout gave -26.8 ps at the slow corner. The worst paths ran
from the sequencer's choice of slice (a register with a fanout of 45) through
the end-of-step unit to each slice's trim codes, 35 gates deep, and their
clock arrived 24 ps later at the launching register than at the capturing
one. The margin was raised to 100 ps. In the second run the repair reached
78 ps on placement parasitics, and the routed slow corner gave +83.2 ps.

12.14 Flow over its CPU budget
------------------------------

The first run on the lean logic took 8,354 CPU s, about 4,400 on the
review's machine against 3,500, with 20,899 cells after the floorplan.
Detailed routing took 7,161 CPU s of it, and began by finding every pin's
access points again (799 CPU s), which global routing had already found and
stored, although nothing is placed or resized after global routing and the
platform has no antenna diode to add. The detailed router now takes the
access points from the database (``-no_pin_access``), and the floorplan is
looser (35 % utilisation and a density of 0.45 in place of 50 % and 0.60),
which saved a tenth of the router's time on a cut-down copy of the first
logic (the plan, section 4.7). With these settings and 19,110 cells the second
run took 5,851 CPU s, about 3,080 on the review's machine, with a peak of
8.50 GB against 7.98.

13 CPU time
===========

The plan holds CI at 12,000 CPU s, the block runs at 150 CPU s a corner and
the lane transient at 0.5 to 0.8 CPU s a compared bit. In the whole sign-off
run of 2026-12-20 21:31 UTC the block runs took 217 to 432 CPU s in each of
their 21 runs (6,065 CPU s in all, 1,322 of them in the four runs of the
planted fault ``clk180_driver_gate``), and the 13 lane transients 0.85 to
1.13 CPU s a bit (3,122 CPU s in all). The notes below cut the block runs and
the transients without leaving out a figure that the model or a row reads.
The offset bench's decks are not changed. Hand runs of single decks were made on copies
of the decks of that whole run, on 2026-12-21, with ngspice's start-up file of
``signoff``. Every CPU figure here was taken on the shared machine, where the
same work moves by a tenth or more with the load, so each cut is judged by a
deck run beside its own reference at the same time, or by counting.

13.1 KLU for the pad, pulse, clock and idle decks
-------------------------------------------------

ngspice ran every deck with its Sparse 1.3 solver. With ``.options klu`` the
short channel's clock deck at tt took 42.5 CPU s against 51.7 s for the same
deck with Sparse, run at the same time, and its clk0 and clk180 crossings
agreed to 0.0005 ps. The idle-strobe, pad and summer pulse decks ran about a
tenth faster. A trim-search deck of a few hundred devices ran no faster, and
KLU breaks ``.noise``, so the small decks keep Sparse.

Under KLU the operating point or the first time step failed where Sparse ran
through: the long channel's clock deck at ss_hot and the short channel's at
ff, both with doubled wire loads ("Transient op failed, timestep too small"),
in ``signoff sim`` runs of the lane on 2026-12-21 (``build/attempt1``). A KLU
deck whose operating point fails, or whose time step fails before 1 ps, now
runs again with Sparse and is logged. In the runs of note 13.7 this happened
to 3 of 42 clock decks.

The lane deck at ff took 305 CPU s under KLU against 340 s with Sparse, run at
the same time, with the summer outputs and the deserialiser words within
20 uV of each other after the first 53 ps. But the lane's first time step
failed under KLU ("Timestep too small" at 0.6 fs on the even slicer's tail
node) in 6 of its 13 runs of note 13.7 (lane at tt, lane at ff with doubled
wire loads, and lane_short at every corner), each time after most of the
operating point's cost, and the reruns with Sparse left the 13 transients at
3,278 CPU s against 3,122 s in the whole run. The lane therefore keeps
Sparse.

13.2 Operating points by source stepping
----------------------------------------

ngspice reaches the operating point of a block deck through dynamic gmin
stepping, which took 549 of the 1,500 Newton iterations of a trim-search deck
at tt, and 0.9 of its 2.5 CPU s. Source stepping from the start (``.option
noopiter gminsteps=0``, as the offset bench uses) took 116. The trim-search,
level, gain, summer-level, tap-step, pad-level and noise decks now start that
way; a noise deck at ss_cold fell from 1.19 to 0.24 CPU s, with the noise
0.07 % higher. The clock decks do not: at ff source stepping failed on the
long channel's clock deck after 7 CPU s, and the whole deck ran again.

Source stepping failed on the pad deck with the DRAM driver at VDD at
ss_cold, and ngspice went on to its transient operating point and reported
success with the pad at 0.624 V, where the default route gives 0.662 V. The
reference code then moved from 38 to 31 and every later figure of that
blocks run with it (``build/cpu_blocks_ss_cold``, 2026-12-21). A deck whose
source stepping fails now runs again with ngspice's defaults and is logged;
at ss_cold the two pad decks and the noise decks do.

13.3 The short channel's clock deck ran twice at the slow corners
-----------------------------------------------------------------

At ss the strobe receiver's tail bias comes up late (note 6.18), and the
clocks on the short channel ran from 0.79 ns at ss_hot and 1.41 ns at
ss_cold, after the deck's first segment. Each run therefore simulated the
short channel's clock deck twice, 24 strobe periods and then 25 or 28. The
deck now starts with four more strobe periods ahead of its first segment at
ss (9 in place of 5), the start that ss_cold needed, and runs once. A later start still moves the segments
and runs the deck again.

13.4 Supply step on the long channel only
-----------------------------------------

Each clock deck ended with a segment at code 63 and a supply 10 mV lower,
whose clk0 move gives the clock path's supply sensitivity. Only the long
channel's is read, by the margin estimate and the printed
``clock_ps_per_mv``. The short channel's deck leaves that segment out, three
strobe periods of 24 (21 now at tt and ff, 25 at ss). The kickback is still
read up to the end of the code-63 segment.

13.5 A clock edge let out by a code change read into a phase
-------------------------------------------------------------

The phase of each delay code was read from the rising edges in the last
strobe period of its segment, which ended at the next segment's start. The
code changes 20 ps before that, and an edge still inside the line can come
out early. In the whole sign-off run of 2026-12-20 the short channel's
clk180 at tt rose at 1.3454 ns and again at 1.4333 ns, 88 ps apart, inside
the window of code 0, whose phase read 39.3 ps against 77 ps from the other
probes' trend. That phase feeds the model's sampling instants of codes 0 to
16. The period read now ends where the code change begins. Read this way
from the same records, the phases of the whole run moved by 39.4 ps at that
one probe, and by at most 1.1 ps at any other probe of the blocks runs and
the draw-2 lane. The supply segment's period ends 20 ps earlier too, which
moved the clock path's supply sensitivity at ss_cold from 0.460 to
0.517 ps/mV and at ff from 0.149 to 0.139 ps/mV (tt and ss_hot within
0.0001), and the margin estimate's jitter at ss_cold from 2.35 to 2.63 ps
(blocks runs of note 13.7 against the whole run).

13.6 Cuts tried and not taken
-----------------------------

A largest step of 3 ps in the short channel's clock deck at tt cost 50.0
CPU s against 51.7 s and moved the clock crossings by 0.6 to 2 ps, and lost
one edge at a code change. Three delay probes (0, 32 and 63) in place of five
would shorten each clock deck by six strobe periods, but the probes at 16 and
48 lie up to 2.7 ps off the straight line through the others (ss_cold,
draw 2). Two strobe periods a probe in place of three would shorten the
decks by as much, but at code 63, where the line holds about two periods,
the second period after the change lay 17 to 28 ps off the third at the slow
corners.

13.7 Runs and result
--------------------

The runs below are ``signoff sim signoff/havrix.toml BENCH --corner C --out
build/cpu_v_NAME`` or ``build/cpu_w_NAME -j 1`` on the schematic on
2026-12-21, four at once, with the lane's two wire factors as separate runs
(``--at wirefactor=1`` or ``2``); the fault's are the same on a copy with
``tests/faults/clk180_driver_gate.patch`` applied. The ``cpu_v`` runs had the
lane under KLU: the lane at tt and at ff with doubled loads and every
lane_short run fell back to Sparse after a failed start, so their lane
figures are Sparse's and their lane CPU includes the failed attempt; the
others were run again with the lane on Sparse (``cpu_w``). The table gives
the block runs' and the lane transient's CPU s beside the whole sign-off run
of 2026-12-20 21:31 UTC.

.. list-table:: CPU s by run, whole sign-off run of 2026-12-20 against the runs of 2026-12-21 (schematic)
   :header-rows: 1

   * - Bench
     - Corner
     - Block runs before
     - Block runs after
     - Lane transient before
     - Lane transient after
   * - blocks
     - tt, ss_hot, ss_cold, ff
     - 258, 286, 303, 217
     - 216, 231, 265, 255
     - 
     - 
   * - lane
     - tt, ss_hot, ss_cold, ff
     - 280, 302, 336, 244
     - 230, 214, 226, 204
     - 221, 230, 227, 279
     - 260, 259, 227, 338
   * - lane, wirefactor 2
     - tt, ss_hot, ss_cold, ff
     - 255, 302, 329, 239
     - 222, 278, 267, 260
     - 238, 221, 211, 264
     - 274, 268, 246, 311
   * - lane_draw2
     - ss_cold
     - 255
     - 198
     - 248
     - 240
   * - lane_short
     - tt, ss_hot, ss_cold, ff
     - 266, 291, 341, 237
     - 226, 250, 270, 207
     - 234, 243, 217, 289
     - 284, 301, 237, 310
   * - blocks with clk180_driver_gate
     - tt, ss_hot, ss_cold, ff
     - 260, 338, 432, 292
     - 238, 262, 262, 249
     - 
     - 

The block runs fell from 6,065 to 5,030 CPU s over the 21 runs. The lane
transients rose from 3,122 to 3,554 CPU s, although seven of them ran the
same deck with the same solver as before. The machine was shared with other
work, and the same deck took 15 to 20 % longer than in the whole run, so
these totals understate the cut. The offset bench, unchanged but for the
route of its gain deck, gave exactly the figures of the whole run at the four
corners (``build/cpu_off_*``, 2026-12-21) in 364 to 452 CPU s against 325 to
408 s, 8 to 12 % more for the same work. To measure the cut, the blocks bench of the
branch before this section and of this one were run at the same time at
ss_cold and ff (``build/cpu_ab_*``, 2026-12-21). The block runs took 363 and
267 CPU s at ss_cold, and 262 and 234 CPU s at ff: 26 % less at the slow
corners, where the short channel's clock deck no longer runs twice, and 11 %
less at ff. Scaled to the whole run's block runs, that is about 910 CPU s
less in the 11 runs at ss and 280 CPU s less in the 10 at tt and ff, so
about 1,200 CPU s a CI run, with the lane transients unchanged. That is
short of the 2,000 CPU s that CI must lose before the logic's flow goes in,
and the block runs stay above 150 CPU s a corner and the lane transient
above 0.8 CPU s a bit.

Every row that was met in the whole run is met in these runs at every
corner, and the model's gap to the transistors is 2.1 to 12.9 % (at most
20 %). The lane at ff with doubled wire loads, where no row reads the error
bits, gave one error bit unlike its own bit in 32 (none in the whole run):
its block runs led the logic to a trim_even of 150 and a level of 21 where
they had given 148 and 22. This was not looked into further. The timing
margin at ss_cold, missed before, fell from 0.017 to 0.002 UI with the
jitter of note 13.5. The idle clock path's supply current, read at the idle
deck's operating point, now found under KLU, was 5.0 uA at ss_cold against
7.1 uA before (6.05 against 6.07 uA at tt, the same at ss_hot and ff), within
its 100 uA. The fault ``clk180_driver_gate`` still fails
``eye_width_short_dfe_off`` at every corner (0.422, 0.414, 0.414 and
0.453 UI at tt, ss_hot, ss_cold and ff, against 0.55).

13.8 Trim searches on the offset bench's decision deck, withdrawn
-----------------------------------------------------------------

The plan (section 4.7) now takes a cut that moves a figure within its margin,
even one that moves a clock edge by a picosecond, and notes 13.8 to 13.16 cut
the block runs and the lane transient again. Their runs are ``signoff sim
signoff/havrix.toml BENCH --corner C --out build/NAME -j 1`` on the schematic
on 2026-12-21 between 07:27 and 09:20 UTC, two of them at a time on a machine
shared with other work (a load of 2 to 7 on its 8 cores), and hand runs of
single decks from those runs with the start-up file of ``signoff``. A deck's
time where the bench prints none is the gap between the times at which its log
and the one before were written.

The four trim searches of a block run (calibration, pad above and below vref,
and the error slicer's level) took 32 decks of three clock cycles from 60 ps,
with steps of at most 2 ps, and read the odd slicer's latch 1.8 UI after its
second edge. They were moved to the decision deck of the offset bench (notes
8.1 and 8.2), with both benches calling one function: the clocks start at
20 ps, the deck ends just before the odd clock falls and reads the odd
StrongARM's own outputs, and steps are at most 2.5 ps. A StrongARM still
resolving there runs its deck again up to the latch, which no deck of these
runs needed. The offset bench's decks stayed the same, word for word.

The trim decks took 55.8 s at tt and 63.7 s at ss_cold before
(``build/base_blocks_tt``, ``build/base_blocks_ss_cold``) and 41.2 and
44.5 s after (``build/cut1_blocks_tt``, ``build/cut1_blocks_ss_cold``, which
also hold note 13.9). Every search ended on the same code except the odd
slicer's below vref, 52 for 53 at tt and 60 for 62 at ss_cold. That moved the
odd slicer's trim step from 0.945 to 0.936 mV (tt) and from 0.884 to
0.864 mV (ss_cold), and its offset by 0.26 and 0.43 mV. The lane codes and
every printed figure stayed the same, but the timing margin, 0.10692 to
0.10694 UI at tt and 0.00210 to 0.00215 UI at ss_cold.

The lane at ff with every cut of this section (``build/last_lane_ff``,
08:53 UTC) gave 0 errors but two error bits unlike their own bit in 32, so
``eout_bit_order`` failed. The blocks runs at ff of the tree before note 13.8
(``build/exp_base/build/ab_base_ff``) and of this one with note 13.12 undone
(``build/exp_nolevel/build/nolevel_ff``), both at 09:00 UTC, show the cause.
With the shorter deck the error slicer's search above vref ended on 183 where
it had ended on 181, and the level search one code higher. The level step is
read from the difference of those two codes, about 15, and rose from 6.07 to
6.29 mV. The logic then trained the lane's level at 21 in place of 22, and the
data trims 2 and 1 codes higher. At code 21 the error slicer decided one on
two even bits of 122 and 118 mV, while the level that the bench reckons from
the measured steps lies at 156 mV, more than 25 mV above every one-level bit
of the run, so the check at ff rests on the trained code. The trim searches
of the block runs have their own deck again, as before note 13.8, and the
offset bench keeps its own. The runs of notes
13.9 to 13.14 carried the shorter deck, and their trim codes differ from this
tree's by the codes given here.

13.9 Clock decks end at their last segment
------------------------------------------

Each clock deck ran one strobe period past its last segment, which nothing
reads. It now stops at the end of that segment, 20 ps after the last period
read. ngspice's steps up to the stop do not change, and the clock phases,
kicks and supply sensitivity of ``build/cut1_blocks_tt`` equal those of
``build/base_blocks_tt`` to the last digit. The long channel's deck is 29
periods in place of 30, the short channel's 20 in place of 21 (24 for 25 at
ss).

13.10 Three delay probes
------------------------

Note 13.6 left the clock decks at five delay probes (0, 16, 32, 48 and 63)
because the phases at 16 and 48 lie up to 2.7 ps off the line through the
others. The decks now probe codes 0, 32 and 63, six strobe periods fewer on
each: 23 periods on the long channel and 14 (18 at ss) on the short. The
runs of the change (``build/exp_probes/build/probes_blocks_tt`` and
``probes_blocks_ss_cold``, on a copy of the tree of note 13.9 with the
change) against ``build/cut1_blocks_tt`` and ``build/cut1_blocks_ss_cold``
gave the figures below. The block runs took 123 against 148 CPU s at tt and
180 against 192 CPU s at ss_cold, the clock decks 39 against 68 and 67
against 81 CPU s, with more load on the machine during the ss_cold run.

.. list-table:: Figures with three delay probes against five (schematic, blocks bench)
   :header-rows: 1

   * - Figure
     - tt, five
     - tt, three
     - ss_cold, five
     - ss_cold, three
   * - Largest phase move at any code (ps)
     -
     - 2.0
     -
     - 2.3
   * - Clock path supply sensitivity (ps/mV)
     - 0.247
     - 0.246
     - 0.517
     - 0.467
   * - Estimate's jitter (ps rms)
     - 1.33
     - 1.33
     - 2.63
     - 2.39
   * - Timing margin (UI, stretch, missed)
     - 0.107
     - 0.110
     - 0.002
     - 0.014
   * - Kickback, even and odd (mV)
     - 7.2, 4.2
     - 6.8, 4.6
     - 5.6, 5.5
     - 5.6, 5.8
   * - Short channel eye, DFE off (UI, at least 0.55)
     - 0.797
     - 0.797
     - 0.789
     - 0.797
   * - Training, long channel (us, at most 40)
     - 16.00
     - 16.02
     - 15.85
     - 15.79
   * - Lane codes h1, level and dly
     - 6, 23, 21
     - 6, 23, 21
     - 8, 20, 10
     - 7, 19, 10

The supply sensitivity is read from the code-63 segment and the lowered
supply's segment after it, which now follow code 32 and fall earlier in the
deck. Four probes (0, 21, 42 and 63, ``build/exp_probes4``) gave 0.336 ps/mV
at ss_cold with phases within 3.1 ps of five, and note 13.5 moved the same
figure from 0.460 to 0.517 ps/mV by shifting its window 20 ps. The figure
depends on where the segments lie in the deck by a third of its value at
ss_cold (within 0.002 ps/mV at tt), and the estimate's supply jitter with it.
No row reads it but the stretch timing margin, which stays missed.

The first run with three probes at ss_cold took the phases' steps of 114 to
116 ps between probes, more than half the 167 ps period, as steps of about
-52 ps when it unwrapped them, and the phases between the probes were wrong
by up to 83 ps. That run still met every row it holds (the short channel's
eye 0.797 UI, training 15.9 us) and moved the trained dly from 10 to 28.
Since a higher code never gives an earlier edge, the probes' phases are now
unwrapped forwards, each from an eighth of a period before the one below it
to seven eighths after.

13.11 Pulse decks with steps of up to 3 ps
------------------------------------------

The summer-output pulse decks run no clock, and most of their steps sat at
the 2 ps limit. Hand runs of the long channel's rise deck (tt and ss_cold)
and the short channel's (tt) took 32 % fewer Newton iterations with steps of
up to 3 ps (3,670 against 5,426 on the long channel at tt), and moved the
part of each record that the bench reads by at most 0.44 and 0.15 mV (long channel,
tt and ss_cold, 186 and 145 mV peak) and 0.77 mV (short channel, 289 mV
peak), 0.02 to 0.10 mV rms. Steps of up to 4 ps moved the short channel's
record by 1.7 mV and were not taken. The pad decks keep 2 ps. With this cut
the blocks runs (``build/cut5_blocks_tt``, ``build/cut5_blocks_ss_cold``)
moved the short channel's eye from 0.797 to 0.805 UI at tt (0.797 at
ss_cold), the long channel's training from 16.02 to 16.19 us at tt, and the
DFE-on eye in the model by 0.07 and 0.16 mV against the runs of note 13.10, with the
same lane codes.

13.12 Error slicer's level search without the odd half, withdrawn
-----------------------------------------------------------------

The level search reads only the error slicer, which sits on the even summer.
Its eight decks now leave out the odd data slicer and the odd half's dummy
error slicer, as the pulse decks do, and end once the even half is read, at
3.85 UI. At ss_cold (``build/ab_final_ss_cold`` against
``build/cut5_blocks_ss_cold``) the level search gave the same code and every
figure of the run was the same. Its decks took 0.63 s each against 1.30 s for
the other searches' decks of the same run.
It was built on the shorter deck of note 13.8 and went with it.

13.13 Tap-1 deck with steps of up to 2 ps
-----------------------------------------

The tap-1 deck, which the block runs read for the settled tap-1 share and the
tap1 bench for its rows, took steps of at most 1 ps in both its runs. It now
takes 2 ps. Hand runs of the deck of the blocks runs at tt and ss_cold, two at
a time, took 9.1 against 13.6 CPU s and 9.1 against 12.8 CPU s. The tap1
bench at ss_hot (``build/tap1_final_ss_hot`` against
``build/exp_base/build/tap1_base_ss_hot``, run at the same time) gave the
figures below, with tt and ss_cold from the hand runs. Each cell gives the
figure with steps of 1 ps and then with 2 ps.

.. list-table:: Tap-1 deck with steps of up to 2 ps against 1 ps (schematic)
   :header-rows: 1

   * - Corner
     - Settling time (ps, at most 70)
     - Settled share, even half
     - Settled share, odd half
   * - tt
     - 26.53 to 26.60
     - 1.0253 to 1.0345
     - 0.9961 to 0.9953
   * - ss_hot
     - 30.95 to 30.93
     - 1.0198 to 1.0255
     - 0.9922 to 0.9940
   * - ss_hot, doubled wire loads
     - 32.80 to 32.90
     - 1.0308 to 1.0351
     - 0.9935 to 0.9928
   * - ss_cold
     - 28.85 to 28.95
     - 0.9914 to 0.9928
     - 1.0030 to 1.0016

The blocks run at ss_hot with the cuts of notes 13.8 to 13.13
(``build/ab_final_ss_hot``, 08:41 UTC, beside
``build/exp_base/build/ab_base_ss_hot`` for the tree before note 13.8) chose
CTLE code 4 for the long channel where the earlier tree chose 5. Put one at a
time into the measurements of the earlier run, only the new settled tap-1
shares (1.0255 and 0.9940 against 1.0198 and 0.9922) move that choice, so at
ss_hot it lies within 0.6 % of the tap-1 share of flipping. With code 4 the
long channel trained to h1 8 and level 19 (9 and 23 before) and the DFE-on
eye in the model fell from 101.0 to 98.4 mV. With the probes of note 13.10
the supply sensitivity went from 0.393 to 0.302 ps/mV and the timing margin
from 0.035 to 0.055 UI. The lane at ss_hot with these codes
(``build/last_lane_ss_hot``, 08:46 UTC) gave 0 errors in 256 bits, an eye of
89.2 mV against 95.8 mV in the release run of 2026-12-21 02:38 UTC (at least
50 mV), a width of 0.804 UI, a model gap of 10.3 % and 32 error bits checked
with none unlike its bit. These two ss_hot runs also carried the CTLE deck of
note 13.15 on 240 frequencies, which was then left out. With the 480 points
of the earlier run in place of the 240 the model makes the same choice, and
every later deck and the lane depend on the codes alone.

13.14 Lane transient at tt with steps of up to 3 ps
---------------------------------------------------

At tt 9,226 of the lane's 12,948 steps sat at its 2.5 ps limit and covered
85 % of the run (``build/base_lane_tt``, doubled wire loads). The lane at tt
now starts at 3 ps, as at ss; ff keeps 2 ps. Hand runs of the tt lane deck of
``build/base_lane_tt`` took 46,730 Newton iterations and 11,526 time points
with 3 ps against 52,221 and 13,000 with 2.5 ps, 10.5 % fewer iterations,
and 177 against 224 CPU s (the 3 ps run under less load). Read by the bench's
own code from both records, the lane gave 0 errors in 256 bits in both, an
eye of 124.8 against 123.1 mV, a width of 0.780 against 0.768 UI, 0.3146
against 0.3142 pJ a bit, a model gap of 8.2 against 9.7 %, and 32 error bits
checked with none unlike its bit.

13.15 Cuts tried and not taken in the second round
--------------------------------------------------

The lane at tt with steps of up to 4 ps stopped at 1.79 ns with a time step
too small on the pad node, where the first bits arrive, and would have run
again at 2.5 ps.

Hand runs of the short channel's clock deck at tt (from
``build/base_blocks_tt``) took 7,961 Newton iterations and 30.3 CPU s as
they stand. With steps of up to 3 ps and ``trtol=14`` they took 6,175 and
27.2 CPU s and moved the phases by 0.7 to 3.5 ps and the kicks by 0.5 and
0.7 mV, a tenth of them, for a tenth of the deck's time. The Gear method took
35.0 CPU s and moved the phases by 1 ps, and ``reltol=2e-3`` took the same
steps as before. None was taken.

A trim deck with steps of up to 10 ps ended its transient after 26 time
points, and one with 4 ps before the odd slicer's reading, each with no error
in its log but the failed measures, which the bench stops on.

Four delay probes in place of three (note 13.10) would keep three more strobe
periods in each clock deck, and moved the supply sensitivity at ss_cold more
than three did.

The CTLE deck on 240 frequencies in place of 480 took 5.5 against 5.1 s in
the blocks runs at ss_hot made at the same time, and 4.5 against 6.1 s in
hand runs one after the other. It moved the filtered pulses that the CTLE
choice reads by at most 0.044 % at tt and ss_cold and left the choice
unchanged there, but it saves a second or two a run where that choice is a
close one (note 13.13), and was not taken.

13.16 Runs and result of the second round
-----------------------------------------

The blocks bench of the tree before note 13.8 (commit af1f98d, unpacked in
``build/exp_base``) and of this branch were run at the same time at tt
(``build/exp_base/build/ab_base_tt``, ``build/ab_final_tt``, 08:18 UTC, with
notes 13.8 to 13.11), at ss_cold (``ab_base_ss_cold``,
``build/ab_final_ss_cold``, 08:22 UTC, with notes 13.8 to 13.12) and at
ss_hot (``ab_base_ss_hot``, ``build/ab_final_ss_hot``, 08:41 UTC, with notes
13.8 to 13.13). The whole bench counts its
block runs, the closed loop of the logic in Icarus and its Python. The runs
at 08:31 UTC and later saw less load on the machine. The lane runs use
``--at wirefactor=1``.

.. list-table:: CPU s on the developers' machine, runs of 2026-12-21 (schematic)
   :header-rows: 1

   * - Run
     - Folder, time (UTC)
     - Block runs
     - Lane transient (CPU s a bit)
     - Whole run
   * - blocks tt, tree before note 13.8
     - ``exp_base/build/ab_base_tt``, 08:18
     - 180
     -
     - 197
   * - blocks tt, notes 13.8 to 13.11
     - ``ab_final_tt``, 08:18
     - 148
     -
     - 165
   * - blocks tt, every cut
     - ``final_blocks_tt``, 08:31
     - 111
     -
     - 128
   * - blocks ss_cold, tree before note 13.8
     - ``exp_base/build/ab_base_ss_cold``, 08:22
     - 186
     -
     - 205
   * - blocks ss_cold, notes 13.8 to 13.12
     - ``ab_final_ss_cold``, 08:22
     - 157
     -
     - 174
   * - lane tt, tree before note 13.8
     - ``base_lane_tt``, 07:36
     - 150
     - 223 (0.87)
     - 380
   * - lane tt, notes 13.8 to 13.11 and 13.14
     - ``final_lane_tt``, 08:11
     - 147
     - 206 (0.81)
     - 361
   * - lane ss_cold, notes 13.8 to 13.11
     - ``final_lane_ss_cold``, 08:11
     - 175
     - 203 (0.79)
     - 385
   * - blocks ss_hot, tree before note 13.8
     - ``exp_base/build/ab_base_ss_hot``, 08:41
     - 153
     -
     - 167
   * - blocks ss_hot, notes 13.8 to 13.13
     - ``ab_final_ss_hot``, 08:41
     - 114
     -
     - 128
   * - blocks ff, every cut
     - ``final_blocks_ff``, 08:46
     - 115
     -
     - 132
   * - lane tt, every cut
     - ``last_lane_tt``, 08:34
     - 106
     - 167 (0.65)
     - 279
   * - lane ss_hot, every cut
     - ``last_lane_ss_hot``, 08:46
     - 116
     - 165 (0.65)
     - 286
   * - lane ss_cold, every cut
     - ``last_lane_ss_cold``, 08:34
     - 125
     - 162 (0.63)
     - 293
   * - lane ff, notes 13.8 to 13.14
     - ``last_lane_ff``, 08:53
     - 130
     - 204 (0.80)
     - 340
   * - lane tt, the tree as it stands
     - ``fix_lane_tt``, 09:05
     - 114
     - 198 (0.77)
     - 319
   * - lane ff, the tree as it stands
     - ``fix_lane_ff``, 09:05
     - 127
     - 274 (1.07)
     - 409
   * - lane ss_hot, the tree as it stands
     - ``fix_lane_ss_hot``, 09:13
     - 133
     - 185 (0.72)
     - 323
   * - lane ss_cold, the tree as it stands
     - ``fix_lane_ss_cold``, 09:13
     - 138
     - 155 (0.61)
     - 298

The bench's own CPU figure moved with the load by more than some cuts, so
each cut is also counted in the notes above by its decks' Newton iterations
or time points in hand runs made two at a time. Counted so, a block run at tt
of the tree as it stands, whose trim searches are those of the tree before
note 13.8, loses about 23 s in its clock decks (58 against 81 CPU s, 25 and
33 % fewer iterations), 5 s in its pulse decks and 4 s in its tap-1 deck,
about 32 of its 180 CPU s (18 %), and the lane transient at tt 10 % of its
iterations. Over the 21 block runs of a CI run (189 to 267 CPU s each in the
release run of 2026-12-21 02:38 UTC) that is about 800 CPU s on this machine,
with about 60 more in the three tt lane transients and 25 in the tap1 bench,
near 470 CPU s on the review's machine against the 3,500 of the flow.

Every row met before is met in these runs but ``eout_bit_order`` in
``last_lane_ff`` (note 13.8). The lane gave 0 errors in 256 bits in each lane
run above, and no error bit unlike its own bit but in that run. With the tree
as it stands the lane at ss_hot trained CTLE code 4, trim_err 152 and level
21 (note 13.13) and gave an eye of 89.2 mV, and at ss_cold it took the codes
of ``last_lane_ss_cold``. The planted
fault ``clk180_driver_gate`` still fails ``eye_width_short_dfe_off`` at tt
with the cuts of notes 13.8 to 13.13 (0.422 UI against 0.55, ``build/exp_fault/build/fault_tt`` on
a copy of the tree with the patch applied). A KLU deck failed its start and
ran again with Sparse 1.3 in five of these runs (the idle deck at ss_hot
twice, the short channel's clock deck at ff twice and the long channel's at
ss_hot once), as note 13.1 provides.
The lane with doubled wire loads, ``lane_draw2`` and the offset bench were not
run after the cuts, and ``lane_short`` only at tt with the cuts of notes 13.8
to 13.14 (``build/last_short_tt``, 08:53 UTC), which gave 0 errors in 256 bits
in 247 CPU s, 116 of them in its block runs and 123 in its transient (0.48 a
bit). The offset bench's decks are the same as before, word for word.

13.17 CPU time of the whole run
-------------------------------

The whole release sign-off run of 2026-12-21 09:48 UTC (commit 1f753c4,
``signoff run signoff/havrix.toml --release -j 8``) took 12,059 CPU s with
the logic's flow and its planted fault, and the clean-clone ``.ci/run`` on
commit 93714f9 beside it 11,274 CPU s, with the same row figures. The plan's
budgets are given for the review's machine, and the table below scales them
by 1.9 for this one. Every bench is within its budget, and so is CI.

.. list-table:: CPU s a run in the release run of 2026-12-21 09:48 UTC
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s a run
     - Plan budget, scaled by 1.9
   * - ``blocks`` (block runs)
     - 4
     - 125 to 168
     - 190
   * - ``lane`` (wirefactor 1 and 2)
     - 8
     - 173 to 276, block runs 74 to 91, 0.37 to 0.72 CPU s a bit
     - 532
   * - ``lane_draw2``
     - 1
     - 281
     - 532
   * - ``lane_short``
     - 4
     - 324 to 421
     - 532
   * - ``offset``
     - 4
     - 263 to 353
     - 418
   * - ``logic``
     - 1
     - 72
     - 152
   * - ``flow``
     - 1
     - 5,981, peak 8.47 GB
     - 6,650, 10 GB
   * - faults
     - 4
     - 194 s of wall time
     - 1,000

The lane runs cost a third to a half of what the same benches cost in the
release run of 02:38 UTC (517 to 601 CPU s), more than the cuts of notes
13.9 to 13.14 explain (a lane at tt fell from 380 to 319 CPU s when both
trees ran side by side), so part of the fall is the machine's own variation
between runs. The wall time is not within the plan's 30 minutes (44.7 minutes
for the clean-clone run, which shared the machine with the release run for
about 40 minutes, and 47.8 minutes and 13,238 CPU s for a last clean-clone
run on commit c420af4 with the machine to itself), because the flow starts
about 9 minutes into sign-off and takes about 33 minutes on its four threads.
Listing the flow bench first, so that it starts with the other benches, was
not tried.

14 Lean byte-lane logic
=======================

The byte-lane logic was rebuilt after the first one failed to route (note
12.7). One sequencer steps the eight slices through the phases together, one
end-of-step unit does each step's arithmetic for the slices in turn, and each
slice keeps only its FIFO, counts, votes, codes and flags (``rtl/README.rst``).
Controller-clock registers reset synchronously, and only the reset
synchronisers and each FIFO's write-side control (98 flip-flops) reset
asynchronously. The one sequencer makes ``start`` act on the whole lane, and a
code write in training is now refused and flagged rather than held, so the
case ``writes_during_training`` now expects the refusal. The notes below give
the failures met on the way. Cell counts are Yosys's generic count (Yosys
0.69, ``yosys -p "read_slang rtl/*.sv; synth -top havrix_lane; stat"``, all
run on 2026-12-21), which is logic, not layout.

The cuts measured are listed below. An asynchronously reset flip-flop is a
``$_DFF_PN0_`` or ``$_DFFE_PN0*_`` cell of that count. Commit dab756c, which
only changed comments and the layout of a port list, gives the counts of
bebdcbb.

.. list-table:: Yosys counts of the lean logic's cuts, 2026-12-21
   :header-rows: 1

   * - Commit
     - Cut
     - Cells
     - Flip-flops
     - Asynchronously reset
   * - a960a41
     - first cut
     - 17,408
     - 3,230
     - 98
   * - 1ec9b43
     - one source a code register, the unit's own state in a ring, PRBS errors in the slice's counter
     - 16,175
     - 3,134
     - 98
   * - 26b04c9
     - a code's new band centred on it (note 14.4)
     - 16,194
     - 3,134
     - 98
   * - 1c55e43
     - the slice in turn registered before the unit
     - 16,145
     - 3,194
     - 98
   * - cf7161e
     - settling only after a code moved (note 14.5)
     - 16,179
     - 3,195
     - 98
   * - 7eb14d6
     - a step's votes counted from 64 below the carried votes, with no sign extension
     - 15,848
     - 3,195
     - 98
   * - c693703
     - a code's step and band place taken from its move and range end
     - 15,767
     - 3,195
     - 98
   * - bebdcbb
     - ``start`` sent from a register
     - 15,744
     - 3,196
     - 98
   * - b65181b
     - one PRBS generator and one strobe enable for the lane, code and read decode shared
     - 15,482
     - 3,147
     - 98
   * - 419a5c4
     - held word, pair register and the unit's copy of the slice in turn without enables
     - 15,584
     - 3,147
     - 98
   * - 68e5211
     - lock count in six bits, transitions in ten, votes and counts cleared by the schedule
     - 15,469
     - 3,139
     - 98
   * - f3471fc
     - FIFO full found from the Gray pointers
     - 15,433
     - 3,139
     - 98
   * - 74cb0d2
     - the counted bits chosen from lane registers (note 14.9)
     - 15,832
     - 3,143
     - 98

At commit bebdcbb each slice took 1,699 cells (533 of them its FIFO and 123
its PRBS checker and generator), and the unit 753, the sequencer 303, the
register decode 364 and the lane's multiplexers 562 (Yosys with ``read_slang
--keep-hierarchy``). Mapped by Yosys and ABC on the kit's SLVT libraries at
the slow corner (a script outside the tree: ``synth -flatten``,
``dfflibmap``, ``abc -liberty`` on the AO, OA, INVBUF, SIMPLE and SEQ
libraries, no buffering and one shared tie cell) the same RTL gave 17,110
cells with 3,196 flip-flops, 98 of them DFFASRHQNx1. The flow's own count
after its floorplan, its tie cells and its timing were not measured here.

14.1 First cut above the cell budget
------------------------------------

The first cut gave 17,408 cells, about 20,900 at the flow's ratio of 1.2 to
the generic count, above the 20,000 of the budget. The slices' share was
1,350 cells each beside their FIFOs: the register read multiplexer took about
310 a slice, each trim, tap and level register chose between the host's data,
the unit's result and a clear, and the PRBS checker had its own 16-bit adder
and error register. The host's data and the unit's results now reach the
slices on one bus for each code (host writes are refused in training and the
unit writes only in training), the state that only the unit uses (the last
search count's side, the band places, the steps kept and the inactive steps)
moved into a ring of eight entries in the unit that turns once a slice, and the
checker's error count is now the slice's count register, added through the
same adder tree. That gave 16,175 cells.

14.2 Training words on the mission port after reset
---------------------------------------------------

The reset test counted 128 unknown output bits, all of ``rx_data``, with the
slices' data unknown. ``rx_data`` was wired to the FIFO's pair register, which
also carries training words and loaded the unknown words once the FIFOs ran.
``rx_data`` is now the pair register gated by ``rx_valid``, so it reads 0
outside mission, and the test counts 0 unknown bits.

14.3 Two constructs Icarus refused
----------------------------------

Icarus 13 stopped on a part-select of a variable-indexed element in a port
connection (``count[unit_slice][11:0]``) with "Array index expressions must
be constant here", and printed "sorry: constant selects in always_*
processes" for an ``always_comb`` of constant part-selects. The element is now
taken into a net first and the selection is a continuous assignment. Neither
construct had drawn a warning from ``read_slang``.

14.4 A band at the code's edge held convergence back
----------------------------------------------------

With a leaving code placed at the edge of its new band, the reference took 76
adaptation steps on the long channel with seed 11 against 43 for the first
logic's rule (span of the last 16 codes), because a code that had climbed to
its value sat at the top of the band it had climbed through, and its first
step up left that band. The RTL trained the blocks at typical in 13,130
cycles (17.5 us) against 11,999 before. A leaving code now gets a band
centred on it. Over seeds 100 to 129 on both channels the reference then takes
62.7 steps on average against 55.2 for the span rule, and no trained code
differs from the span rule's by more than one. This is the one change made to
the reference's convergence rule (``model/training.py``): a band of three codes
kept for 16 steps, a code held at a range end counting as kept.

14.5 One lane waits for its slowest slice
-----------------------------------------

With one sequencer, a slice whose pattern never comes holds every slice in the
pattern wait to its limit, a slice whose pattern comes late delays the others,
and the lane adapts until its slowest slice has converged. The case
``pattern_late`` had compared the late slice's training time with another
slice's, which is now the same lane count, so it now checks that adaptation
began only after its ``pattern_ready`` was written, and the slice whose
pattern never comes moved to a lane of its own (the test ``retrain``), where
it holds that lane 2,766 cycles in the pattern wait. A step of adaptation
first waited 16 cycles after every unit stage, and it now waits only when a code
of some slice moved, as the first logic and the reference do. In the
testbench's lanes of seven trained slices the training time is 19.5 to 20.2
us, against 16.3 to 17.5 us for the first logic's slices, each of which ended
on its own.

14.6 A search misled by noise near the band's edge
--------------------------------------------------

On a copy of the tree with the word-clock phases drawn from seed 7 and every
noise seed raised by 100 (outside CI), one healthy slice (short channel,
seed 118) refused its error slicer's trim and raised ``cal_timeout``. A
count of 254 at code 44, 2 below half by chance, cleared that bit, so the
search ended on codes 43 and 44, whose counts of 435 and 291 lie on the same
side of half and outside its band of 33 (the reference, with its own draws,
found 44 and 45 at 312 and 117). The acceptance rule is the plan's (section
2) and was kept, so a slice whose error slicer sits near the band's edge can
fail calibration by chance. This was not measured over more seeds. The same
copy of the final commit (bebdcbb) gave ``failures = 3`` of 20: the same
refusal in ``strobe_stopped``, and in ``line_at_vdd`` and ``reference_codes``
an h1 of 12 against the reference's 10 on the long channel (seed 111), two
codes apart where the cases allow one. A code that has converged may sit
anywhere in its band of three codes, so two runs with their own noise can end
two codes apart.

14.7 Training time against the first logic
------------------------------------------

The blocks bench at typical (``signoff sim signoff/havrix.toml blocks
--corner tt``, 2026-12-21, schematic with the logic around the model) trained
the first logic's one slice in 11,999 cycles (16.0 us). The lean logic takes
9,690 cycles for calibration against 9,390, because every step ends with a
unit stage of ten cycles. At commit bebdcbb it trained the long channel in
12,932 cycles (17.24 us) and the short channel in 12,942 cycles (17.26 us),
with trims 149, 157 and 153 against 150, 156 and 153, and level 23, h1 6 and
h2 0 on the long channel as before. The short channel ended at level 31, h1 0
and h2 0. The blocks' second post-cursor at typical is -4.5 mV, so h2 is held
at 0 on both channels there. The bench printed 182.5 CPU s for its block runs
(``block_cpu_s``) in 3 minutes 29 seconds of wall time, with a logic bench
running beside it. Its whole CPU time was not measured. At commits f3471fc
and 74cb0d2 the same run (``--out build/blocks_tt_cut`` and
``build/blocks_tt_cut2``, 2026-12-21) gave the same cycles, training times
and codes on both channels. It printed 128.4 and 160.0 CPU s for its block
runs and took 148 and 178 CPU s in all (user and system, by ``time``) in 2
minutes 30 seconds and 2 minutes 59 seconds, each with a logic bench beside
it.

14.8 Cells after the floorplan above the budget, and a generic count that misled
-----------------------------------------------------------------------------------

The flow counted 20,899 cells after its floorplan on commit 4c07f1e, against
the budget of 20,000. The flow's own synthesis and floorplan were then run on
each cut since commit bebdcbb, one thread, in trees copied under ``build/`` (``make
floorplan`` of the flow with ``flow/config.mk``, 2026-12-21, logic mapped to
the kit's cells, not placed). The cells after the floorplan are the
floorplan's instances less the synthesis buffers it removes plus its 107 tie
cells, and are listed below.

.. list-table:: Cells after the flow's floorplan, 2026-12-21
   :header-rows: 1

   * - Commit
     - Instances
     - Buffers removed
     - Cells after the floorplan
   * - dab756c
     - 21,600
     - 1,339
     - 20,368
   * - b65181b
     - 20,769
     - 1,319
     - 19,557
   * - 419a5c4
     - 20,232
     - 1,228
     - 19,111
   * - 68e5211
     - 20,102
     - 1,219
     - 18,990
   * - f3471fc
     - 20,079
     - 1,181
     - 19,005
   * - 74cb0d2
     - 20,158
     - 1,187
     - 19,078

The generic count did not follow the flow's. Taking the enables off the held
word, the pair register and the unit's copy of the slice in turn raised the
Yosys count by 102 and cut 446 cells after the floorplan, because a flip-flop
with an enable is one generic cell but in the kit, which has no such
flip-flop, a flip-flop and about two gates. Each cut is therefore judged by
the flow's floorplan count, with the Yosys count kept for the bench. Two cuts
were tried and dropped. A read bus ORed over the slices, each slice gated by
its address, raised the Yosys count by 43. A ring in the unit that turned on
every clock, with a unit stage of 16 cycles so that every stretch between
stages was a multiple of eight, raised the floorplan count by 316 and made
every step six cycles longer.

Timed by hand in OpenROAD on the flow's synthesised netlists
(``1_synth.odb`` with its SDC and the slow SLVT libraries, no wires,
2026-12-21), the worst setup slack of the controller clock was 496 ps for
both dab756c and f3471fc, on a slice's count adder, and the worst over every
clock rose from 202 to 300 ps, because the FIFO's full flag now comes from
the Gray pointers. After placement the count adder's path failed (note
14.9).

Commit 74cb0d2 is within the cell budget by 922. Scaled by cell count from
the cut-down copy of the first logic (21,327 instances in 4,394 CPU s on the
review's machine, the plan, section 4.7), a flow within its 3,500 CPU s needs
about 17,000 cells, which 74cb0d2 does not reach. Its flow was not run past
placement here, so its CPU time was not measured. The flow's hierarchical
synthesis of commit 419a5c4 (the same settings with
``SYNTH_HIERARCHICAL=1``, synthesis buffers included) puts 864 cells in each
FIFO, 1,222 in each slice's state and 146 in its PRBS checker, 1,104 in the
end-of-step unit, 979 in the lane's multiplexers and copy of the slice in
turn, 386 in the sequencer and 335 in the register decode. In each FIFO the
144 entry bits alone take about 288 gates to hold their values, and the
entries are fixed at eight of 18 bits. Closing the rest of the gap needs cuts
to what a slice counts (the transitions, the three vote accumulators, the
ones and the PRBS errors in one adder), and those change the reference's
training as well, so they were not made here.

14.9 The slicer decode in the count's adder path
------------------------------------------------

The flow's first run (commit 4c07f1e) failed setup at the slow corner by
27 ps. Its failing path was not read here. On commit f3471fc taken through
the flow's placement (``make place``, two threads, 2026-12-21) and timed in
OpenROAD with parasitics estimated from the placement at the slow corner,
the worst path ran from the sequencer's ``slicer`` register through the
calibration's choice of counted bits in every slice (fanouts of 67, 66 and
18 on the way, so that the first counted bit was ready 641 ps after the
clock) to a slice's count register, at a slack of -54 ps. The counted bits
are now chosen in the lane from registers (a mask and the mission flag), one cycle
after the phase and slicer, which no count sees, because a wait or a unit
stage follows every change of phase or slicer. The same run on commit
74cb0d2 gave a worst slack of +163 ps, on the path from the lane's PRBS
generator to a slice's count register. The choice costs 399 generic cells in
Yosys, because the masks are no longer constants in each slice, and 73 cells
after the floorplan. Neither run had the clock tree or the flow's timing
repair, so these slacks are estimates, not the flow's.
