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

The offset bench in the whole sign-off run that opened the session of
2026-12-20 gave at tt a raw sigma of 43 mV over the drawn chain, where the plan budgets about 20 mV, and 5 of 60 trims ended at a range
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
2026-12-20 that closes the session, with the capacitors of note 5.6, gives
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

In the whole sign-off run that opened the session of 2026-12-20, the lane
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
--------------------------------------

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
PRBS15 in place of PRBS7 on the victim; it is not part of CI. The draw-2 lane
is a project row (``prbs_long_draw2``) and is listed with them. Every run
below is schematic, at ss_hot, with 3 ps steps unless marked, and compares
256 bits after a 40-bit preamble; the folder is the run's under the
target's output folder (``make draws OUT=build/rob_dr``, 2026-12-20), or the
run named. The column "width as printed" is the figure the lane printed in
that run; "width at vref" is the eye width recomputed from the same
waveforms with the threshold referred to each summer's own output at vref
(note 3.16), measured by an operating point of that run's drawn netlist.

The lane over the draws gives these figures.

==================  ======  ====  ===============  =================  =============  ======
Run                 Errors  Bits  Eye height (mV)  Width as printed   Width at vref  CPU s
==================  ======  ====  ===============  =================  =============  ======
draw 2, 2.5 ps [1]  0       256   28.9             0.432              not computed   467
draw 2 [2]          0       256   29.0             0.432              0.792          457
draw 3              0       256   30.1             0.540              0.744          512
draw 4              0       256   30.0             0.012              0.744          520
draw 5              0       256   26.6             0.396              0.756          488
draw 6              0       256   26.4             0.468              0.780          461
draw 1, PRBS15      0       256   26.1             0.552              0.732          490
==================  ======  ====  ===============  =================  =============  ======

[1] ``signoff sim`` of ``lane_draw2``, folder build/rob_d2_sh, before the
slow corners moved to 3 ps. [2] The same, folder build/rob_d2_sh3.

No run made an error, and the eye height moved between 26.1 and 30.1 mV. The
clock decks held the pad 119 to 152 mV from vref. The widths as printed,
0.012 to 0.54 UI, came almost wholly from the threshold error of note 3.16,
and at vref the widths lie between 0.732 and 0.792 UI.

The row ``prbs_long_draw2`` runs the draw-2 lane at ss_cold. Draw 2 was run
at every corner (``signoff sim`` of ``lane_draw2``, 2026-12-20, the runs at
ss_cold, tt and ff after the change of note 3.16), and the table gives its
figures, with the ss_hot width recomputed at vref. The width is least at
ss_cold and tt alike, and ss_cold has the lower eye, so ss_cold holds the
row.

=======  ======  ====  ===============  ==============  ======
Corner   Errors  Bits  Eye height (mV)  Eye width (UI)  CPU s
=======  ======  ====  ===============  ==============  ======
tt       0       256   40.4             0.744           404
ff       0       256   45.1             0.828           444
ss_hot   0       256   29.0             0.792           457
ss_cold  0       256   29.5             0.744           443
=======  ======  ====  ===============  ==============  ======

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
that closes the session gives 45.3 mV at ff with the model within 7.7 %, and
7.36 mV as the worst residual. The residual that grows with the capacitor is
likely the decision-dependent shift of note 5.3: during a trim search the data
slicers decide on their own trial codes, during the residual ramp they flip
together with the error slicer, and a kick that is not cancelled meets the tap
pairs in different states. This is not yet measured on its own, and 7.4 mV
leaves little room under the 8 mV row.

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
