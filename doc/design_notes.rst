=====================
Havrix design notes
=====================

Each note records a design failure met while the first lane was built, with
its cause, the fix taken and the run that shows it. The notes are grouped by
the part where the failure showed. Every figure comes from the schematic (the
netlists of cells/ in ngspice on the ASAP7 models, no layout) unless a note
says it comes from the model, the logic or the layout. Where a note names no
run, its figures come from single-bench runs (``signoff sim
signoff/havrix.toml BENCH --corner C``) or from copies of a bench's decks, run
when the note was written.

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
Branches that added under 1 % are pruned and the ladder refitted.

2 Model
=======

2.1 Both halves claimed the same bit
------------------------------------

Near the edge of the eye both clock edges could sit closest to the same bit's
peak, because each half's cursor was picked on its own and the clock table is
modulo 2 UI, and the delay choice then failed at some codes. The two cursors
are now chosen together as a pair of opposite parity.

2.2 Truncated pulse record
--------------------------

A 1 ns pulse record missed 16 % of the DC swing, which shifted the whole eye
by about 20 mV against the threshold. The missing share is added back as an
exponential tail, and a record that misses more than 20 % is refused.

2.3 The plan's acceptance rule refused good slicers with noise
--------------------------------------------------------------

With seeded noise at the decisions, the rule that the counts at the final
code and its neighbour must lie on opposite sides of half refused about 2 %
of slicers whose offset was well inside the trim range, where a code sits on
the threshold and noise puts its count on the wrong side. A trim is now also
accepted when a code of the pair was counted within three binomial sigmas of
half. Over 5000 seeded draws at each of five noise levels no slicer inside
the range was refused, and every refusal had its ideal code above 127. The
band did not cover a search misled early, which note 15.3 takes up.

3 Lane benches
==============

3.1 Pulse responses overlapped the previous pattern
---------------------------------------------------

The first front-end deck launched an isolated zero after 24 UI of ones, but
the long channel's tail had not settled by then, so the fall pulse summed to
1.4 times the DC swing and the model refused it. The rise and the fall pulse
now come from two decks, each from a settled operating point, and each record
starts a few UI before the pulse reaches the pad (about 1.3 ns on the long
channel).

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
the slicer clock's 50 % crossing and is gone 10 ps later, so the eye at that
instant was 30 mV at ff against 54 mV 5 ps earlier, and the model, which
carries no spike, missed by more than 20 %. The pulse decks now hold the
slicers in reset, and the kick is measured on the clock path's decks with the
real clock, because a bench clock's sharper edge moved the spike off the
crossing. The spike itself is reduced in the slicer design (notes 5.6 and
5.7).

3.6 Slicer offset spread twice the plan's budget
------------------------------------------------

The offset bench in the first whole sign-off run of 2026-12-20 gave at tt a
raw sigma of 43 mV over the drawn chain, where the plan budgets about 20 mV,
and 5 of 60 trims at a range end. A scan at tt (a script outside the
repository) that shifted one device at a time put the StrongARM's 8-fin
cross-coupled NMOS first, at about 16 mV a sigma in a data slicer and 23 mV in
the error slicer. They are now 32 fins and the trim DAC spans 0.40 VDD instead
of 0.277 VDD, and single-bench offset runs at the four corners then gave raw
sigmas of 32 to 35 mV and residuals of 3.3 to 7.5 mV with no trim at a range
end.

3.7 Warnings of the operating point taken as failures
-----------------------------------------------------

The first log check failed a run on ngspice's warnings that gmin or source
stepping had failed, although the operating point then converged by a later
method. Only errors, aborts and failed analyses fail a run now.

3.8 Residual larger at ff than the step explains
------------------------------------------------

In the single-bench offset run at ff of note 3.6 nearly every residual is
positive, up to 7.5 mV, against at most one trim step (2.5 mV for a data
slicer). For seed 118, in trim searches run by a script on that run's drawn
netlist, a search with the pad driven from 50 ohm at vref ended two codes
away from the search under calibration, while the operating points of the two
states gave the same summer output to within 2 uV, so the difference is
dynamic. Its cause is not found.

3.9 First decision after the clocks start
-----------------------------------------

The residual ramp counted the first evaluation after the clocks started,
before any kick had moved the summer outputs to where every later evaluation
finds them, and at ff a trimmed slicer's first decision came out one on a
ramp of zeros and stopped the bench. The ramp now leaves out the first
evaluation, as the trim search does, and the wider second ramp reads only the
slicers that the first one missed.

3.10 First deserialiser word caught between levels
--------------------------------------------------

In the first whole sign-off run of 2026-12-20 the lane bench at ss_hot
stopped because dout7 was at 0.16 V (0.24 VDD) at the first word-clock edge.
That word is latched while the divider starts, by latches that held no
clocked data before, and carries only preamble bits, while every later word
was at full levels. The bench now starts its bit comparison and level check
at the second word.

3.11 Time step too small on the pad node
----------------------------------------

After the slicers were resized, the lane deck at ff and at tt with doubled
wire loads (single-bench ``signoff sim`` runs) stopped with a time step too
small on the pad node. Gear, tighter tolerances, a shunt conductance and a
capacitor at the stub's open end did not help, while steps of at most 2 ps ran
through (copies of the deck, one change each). The cause is not found. The
lane bench reruns a transient that stops on a time step too small at 2 ps and
then 1.5 ps, logging each rerun and counting its CPU time.

3.12 Pad shifts set in volts at the pad
---------------------------------------

The clock-phase decks held the pad 100 mV from vref, only about 15 mV at the
summer at the slow corners, and the review of the first lane met a draw whose
odd slicer did not decide both ways. Every pad shift is now sized from the
same run's measurements (``benches/sizing.py``). The room is 0.9 of the nearer
half of the received swing, the step searches use it and halve it at most
twice while both of a slicer's searches end at a range end, and the clock
decks hold the pad (2e + 6) trim steps from vref at the summer, divided by the
measured gain, where e is one plus the codes between the calibration code and
the driven code at vref, never beyond the room.

3.13 Lane time step chosen by process
-------------------------------------

Superseded for tt by note 13.14, which starts tt at 3 ps.

The lane reran at 2 ps whenever it stopped at ff (note 3.11), so ff paid for a
failed run in every sign-off. The largest step is now set by process, 2 ps at
ff, 2.5 ps at tt and 3 ps at the slow corners, with the reruns kept as the
logged fallback. The draw-2 lane at ss_hot (``signoff sim`` of ``lane_draw2``,
2026-12-20) took 467 CPU s with its block runs at 2.5 ps, over the 450 CPU s
allowed a lane run, and 457 CPU s at 3 ps with an eye 0.09 mV higher and the
same width.

3.14 Lane over more draws and a second pattern
----------------------------------------------

``make draws`` runs the lane at ss_hot over draws 3 to 6 and at draw 1 with
PRBS15 in place of PRBS7 on the victim, outside CI. On the joined tree of
commit 267978d (2026-12-20, schematic, build/final/draws, 256 bits a run) no
run made an error, with eye heights of 81.8 to 100.5 mV against 95.8 mV for
the lane's own draw, and the eout mismatches of draw 3 came from the check's
reference (note 3.17). The second draw runs in CI as the row
``prbs_long_draw2`` at ss_cold.

3.15 Crossed corners
--------------------

``make crossed`` runs the shortest bench of each block once at four crossings
of the specification's ranges that no locked corner holds, as corners of a
configuration of its own because signoff refuses rscale and cscale with
``--at`` on the ctle and tap1 decks, and writes the document Havrix crossed
corners. The runs of 2026-12-20 (schematic) missed the CTLE's top code (note
4.13), tap-1 settling at slow_passives (note 4.14), the slicer residual there,
the blocks bench at slow_cold_high (note 6.18) and the idle strobe at
fast_hot_low (note 6.23). On commit ac9d446 (2026-12-21 15:29 to 15:51 UTC)
every bench ran, but the offset run at slow_passives missed the trim's reach
(4.06 sigma), because the preamplifier raised the raw sigma there to 38.0 mV
(note 5.9). doc/crossed_corners.rst holds the later run of note 11.6.

3.16 Lane thresholds not referred to the summer's level
-------------------------------------------------------

Each slicer's offset is referred to the summer's output at vref, but the lane
took the eye width and the error level against the absolute summer output, so
a summer 16 mV off at vref put the threshold at the eye's edge (a printed
width of 0.012 UI with no error). The blocks stage now measures each summer's
output at vref with the slicers in reset, and the lane adds it to the
threshold and the error slicer's level, which gives widths of 0.732 to 0.792
UI over the draws of note 3.14. The model may carry the same error, which was
not checked.

3.17 Error bits checked against a level read at other trim codes
----------------------------------------------------------------

Superseded by note 3.20.

In ``make draws`` at ss_hot (2026-12-20, schematic) draw 3 gave 16 of 31 eout
bits unlike the sign of y less the level, with no error, because the check's
level step was read near trim codes 187 to 219, where it was 5.05 mV a code
against 2.4 to 3.1 mV near the centre. A pad search at the lane's own codes
saw the error slicer decide 0 even with the pad at VDD at every corner
(``signoff sim`` runs of the lane, 2026-12-20), so the level step was kept in
that round.

3.18 Lane operating point with the strobe receiver enabled
----------------------------------------------------------

The lane deck held ``wck_en`` high from the start, so its operating point was
found with the strobe receiver running (note 6.10), and with the slvt pass
device tried in note 6.18 the draw-2 lane at ss_cold stopped on it. The lane
deck now finds its operating point with ``wck_en`` low and raises it at 50 ps,
before the strobe starts at 100 ps, as the clock decks do.

3.19 Mismatch draws followed netlist order
------------------------------------------

Each device's threshold draw was the next number of one generator in netlist
order, so a device added to one cell moved every later draw. Each device now
draws from a generator of its own, seeded from the SHA-256 hash of the seed
and its instance path (``1/xsum_e.nin1``), and unit tests check that an added
device moves no other draw, the sigma over 400 seeds and the two copies of a
cell. The offset bench at every corner (commit c34869e, 2026-12-21, schematic)
and the lane at tt and in lane_draw2 (commit 3dfaca6) met every row they hold
on the new draws. The lane at the other corners, the blocks bench, lane_short
away from tt and the planted faults were not run on them in that round.

3.20 Error bits checked at the error slicer's measured threshold
----------------------------------------------------------------

The lane at tt on the tree of the search that stopped in note 3.17 (commit
aa275ba, ``signoff sim``, 2026-12-21, other corners not run) trained the error
slicer's trim to 154 and its level to 23, where copies of the search deck
decided 0 at every pad level, though at level 8 the slicer turned between 46
and 75 mV. The level's working range (note 8.6) therefore depends on the trim
code, and with the trim 26 codes above its centre it ends between level codes
12 and 16. The check now measures the error slicer's threshold on y at the
lane's own codes (benches/eout.py), keeps it as a bound where the whole pad
range gives one decision, and checks only bits 10 mV or more on the bound's
side (``eout_checked``). No error bit disagreed then on the project's two
draws. The model still reads the block runs' level step, and this is not
changed.

3.21 Lane over draws at every corner
------------------------------------

``make draws`` (reports/draws.py) now runs the lane at every corner over draws
1 to 8, and at draw 1 with PRBS15 at ss_hot, outside CI, writes the document
Havrix mismatch draws (doc/draws.rst) and prints every stop, error or eout
mismatch as a row for the open list under ``draws:``. The run on tree ac9d446
(2026-12-21 15:29 to 16:35 UTC, schematic) gave no error in 32 of 33 runs,
with a stop at ss_cold on draw 7 (note 6.19), model gaps over 20 % on draw 5
(note 3.24) and eout mismatches on draws 5 and 6 (note 3.23). doc/draws.rst
now holds the run of note 11.6.

3.22 Tap-1 bench on the slice's own front end and clocks
--------------------------------------------------------

The tap1 bench drove each summer from an ideal source through a bench clock
buffer and read it at the clock's 50 % crossing, inside the slicer's kick at
ff (note 9.2), without the shared CTLE output, the delay line's drivers or the
tap-1 crossing wires (design review DR26). The deck now holds the slice's own
front end, both summers with every slicer and wire capacitor, and the delay
line's clock drivers, and reads every summer and the settled shares 10 ps
before the clock's 50 % crossing. Against the old bench (2026-12-21, a copy of
commit e349797 against f01a77e, schematic) settling at ff fell from 81.15 to
25.40 ps and every settling row is met, while the kick of 8.6 to 23.1 mV
missed ``tap1_kick`` until note 5.7. The measured run takes 1 ps steps,
because 2 ps read the kick 9 % low at tt and 18 % low at ff, and costs 17 to
27 CPU s against the plan's 10 CPU s on the review's machine.

3.23 Error slicer's search clocked with a slower edge than the lane
-------------------------------------------------------------------

The lane over draws 1 to 8 at ff and ss_cold (``reports/draws.py`` on commit
33f1a79, 2026-12-21, schematic) gave eout bits unlike the search of note 3.20
on three draws, 16 of 31 at ff draw 4, because the search's bench clock had a
31.8 ps edge at ff against 16.9 ps from the delay line, and the slicer's
threshold depends on the clock edge. The search now clocks its slicers through
the slice's own delay line at the lane's ``dly`` code (``lane_clocks`` in
benches/eout.py), which by hand on commit cb748d1 left no mismatch at ff draw
4 and 5 on the two ss_cold draws, not explained. Note 11.4 moved the trim
searches to the delay line too.

3.24 Model eye read both halves on the even summer
--------------------------------------------------

The model gap on draw 5 (32.6 % at ff, 24.2 % at ss_cold, in the run of note
3.23) comes from the odd half. The front end's pulses (``front_end_pulse`` in
benches/blocks.py) are recorded on the even summer only and applied to both
halves, while on draw 5 the odd summer's gain is lower, a slope of 0.571
against 0.663 at ff by operating points of the stored netlists. Recording the
pulses on both summers is not built, so the model gap stays above the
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
moved vref by 1.14 mV peak to peak at ff with 2 pF of decoupling, and 3 pF
gives 0.78 mV. The attenuator had a 0.36 dB shelf from the follower's gate
capacitance, which 7 fF more on the top capacitor removes.

4.7 Front end attenuated the long channel's eye
-----------------------------------------------

The first lane's pad-to-summer DC gain was 0.141 (-17 dB) at ss_cold and its
eye about 30 mV at the slow corners against the 50 mV row. The divider to vref
now goes 0.75 towards vdd, the common-gate load is 300 ohm on 520 ohm of
degeneration, and the summer pair (64 fins, 250 ohm between the sources) gives
a gain near 1.7. The ``ctle`` bench (``signoff sim``, 2026-12-20, schematic)
gives -5.99 dB at ss_cold and a least Vds less Vdsat over every tail at both
ends of the swing of 65.7 mV there, and lane runs of the same day gave eyes of
92.0 mV (ss_hot) to 138.0 mV (ff).

4.8 Follower sink in triode at the low end of the swing
-------------------------------------------------------

An operating point of the first lane's CTLE at ss_cold (a hand-run copy of
the ``ctle`` deck) put the follower's source at 0.155 V with the pad at
0.313 V, against a Vdsat of 0.16 V for the sink, which ran from the slice's
nbias at 10 uA a fin. The sink and the summer tails now run at about 3 uA a
fin from their own resistor-referenced diodes, where Vdsat is near 0.1 V, and
nbias is left to the strobe receiver.

4.9 Boost fell with the common-gate current
-------------------------------------------

Halving the common-gate stage's current for a larger load raised its 1/gm,
which sits in series with the degeneration, so the top code gave only 5.3 dB
at ss_cold. The stage now runs at 0.67 mA, the branches of code bits 0, 1 and
2 have 1.08, 1.07 and 1.11 times the first lane's admittance, and Ctop was
raised from 204 fF to 235 fF, which lifts every code alike until code 0 is
just under 0 dB at ss_cold.

4.10 Bench amplitudes set for the first lane's gain
---------------------------------------------------

Superseded for the tap1 bench by note 3.22, which calibrates each launch in a
run of its own.

With the new gain the ``tap1`` bench's calibration decisions no longer
followed its pattern, and the block runs' trim searches ended at a range end.
The ``tap1`` bench then aimed from a gain of 1.6 and the trim searches moved
the pad by 0.06 V (about 30 mV at the summer), and the ``tap1`` row gave
31.1 ps at ss_hot and 29.3 ps at ss_cold.

4.11 CTLE code chosen before the taps were known
------------------------------------------------

The first lane chose the CTLE code for an ideal DFE, because the tap steps
were measured after the choice, and at ss_cold h1 adapted to 1 or 2 codes. The
block runs now measure the tap steps, the settled tap-1 share and every code's
noise first, and the choice counts what the built taps leave. At ss_cold the
long channel's code is 6 and h1 adapts to 9 codes. Post-cursor 2 stays
negative (-2.9 mV at ss_cold), so tap-2 adapts to 0. A signed tap-2 would open
the eye by at most about 6 mV there and was not built.

4.12 Error slicer residual at ss_hot with the 7-bit trim
--------------------------------------------------------

With the new front end and the first lane's 7-bit trims, single-bench offset
runs of 2026-12-20 (schematic, 20 draws) gave residuals of 3.06 to 4.42 mV,
but at ss_hot one draw (seed 107) left the error slicer 9.64 mV from its
trim, more than three of its steps. The cause was the error slicer's
incomplete precharge (note 8.5). With 8-fin precharge devices and the 8-bit
trims the same draw is within 2 mV, and the worst residual at ss_hot is
2.45 mV.

4.13 Top code short of 6 dB at the crossed corners
--------------------------------------------------

Superseded by note 4.15, which takes a fourth branch into the cell.

``make crossed`` (2026-12-20, schematic) gave 5.61 dB on code 7 at
fast_hot_low and 5.42 dB at fast_passives, because low R and C raise the
branch corners and the switches' on-resistance takes much of the top code.
Reweighting the branches or more degeneration reached 6 dB only with a 1.59 dB
step at tt, and a fourth branch that reached it moved the lane's mismatch
draw, on which the lane at ff stopped (note 6.19), so it was not taken then
(doc/attempts).

4.14 Tap-1 bench read the slicer's kickback at slow passives
------------------------------------------------------------

Superseded by note 3.22, whose bench gives 31.5 ps at this crossing.

At slow_passives (``make crossed``, 2026-12-20, schematic) the tap1 bench
stopped on its own checks, because at ff the slicer already decides at the
middle of its clock edge and its kickback moves the summer by 15 to 20 mV
where the bench read it. A copy that read the summer where the clock starts
to rise passed every check, but that reading also moves the settled tap-1
fraction that the model reads, so it was not taken in that round.

4.15 Fourth boost branch for the top code
-----------------------------------------

The CTLE now has a fourth boost branch of 200 fF and 950 ohm, on for codes 6
and 7 only through two series devices of 120 fins, because the binary steps
above code 4 were only 0.44 to 0.64 dB at tt (note 4.13), and the binary
branches were reweighted for steps of at most 1.46 dB at tt. In ``signoff
sim`` runs of the ctle bench (2026-12-21, commits 76417f5 before and c121c98
after, schematic) code 7 rose to 6.64 to 7.16 dB at the locked corners, 6.37
dB at fast_hot_low and 6.25 dB at fast_passives (5.61 and 5.42 dB before). The
lane at ss_hot with the new cell (commit c121c98) gave no error but missed
``eout_bit_order`` (9 of 27), because the branch moved every later draw
(design review DR28) and the check was then wrong on other draws (note 3.17).
The lane was not run at the other corners.

4.16 Operating point through ngspice's transient fallback
---------------------------------------------------------

At ss_cold the ctle bench reached two of its 39 operating points only through
ngspice's transient fallback, because with its switch off the node between
each boost resistor and its switch had only 2 to 20 pS of leakage to hold it,
close to ngspice's gmin of 1 pS, and at slow_passives the old cell gave a
wrong operating point with no warning. A 1 Mohm bleed now ties every switch
node to source_ref. Over 1,404 operating points at 36 settings the old cell
needed source stepping 4 times and the transient fallback twice, and the new
cell neither.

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

Superseded by note 5.7, which removes the clock capacitors.

About 130 mV of common-mode kick met the unequal loads of the tap pairs in
their two states and moved the threshold by up to 27 mV with the decisions.
Capacitors from the clock to the inputs (0.55 fF on the data slicer, 1.4 fF
on the error slicer) left about 2.5 mV. Note 5.6 raised them.

5.4 Trim weight followed the summer common mode
-----------------------------------------------

On a tail shared with the input pair the trim's weight changed 2.6 times over
0.43 to 0.55 V of input common mode. The trim pair now has its own tail, and
its weight varies by 6 %. A degenerated buffer for a symmetric trim drive was
dropped, because its step spread 1.3 times between ff and ss_cold.

5.5 Level pair curvature
------------------------

With 32 fins the level L turned back down above code 40, and with 48 fins it
grew faster than linear. 40 fins is close to linear at tt.

5.6 Kick pulled the summer output at the sampling instant
---------------------------------------------------------

Superseded by note 5.7, which puts a preamplifier before each StrongARM and
removes the clock capacitors.

With the slicers resized, the lane at ff gave an eye of 35.9 mV at the clock's
50 % crossing against 52.6 mV 5 ps earlier, because the slicers' clock kick
pulled the summer for 10 ps from the crossing. Clock-to-input capacitors of
1.5 fF on the data slicer and 2.6 fF on the error slicer gave 45.3 mV in the
whole sign-off run of the first lane's final cells, but left the error
slicer's worst residual at 7.36 mV against the 8 mV row.

5.7 Slicer kick landed on the summer outputs
--------------------------------------------

The tap1 bench of note 3.22 read ``kick_mv`` at 9.6 to 23.1 mV against the 5
mV of ``tap1_kick``, because as the StrongARM's tail turned on its input pair
drew channel charge from the summer outputs. Each slicer now has a static
preamplifier between the summer and its StrongARM (a cascoded NMOS pair of 32
fins, degenerated tails, resistor loads and its own bias), with a gain of 1.7
to 2.3 for the data slicers and 1.2 to 1.6 for the error slicer, and the clock
capacitors are gone. On commit 37c97f5 (``signoff sim``, 2026-12-21 15:00 to
16:02 UTC, schematic) the tap1 bench met ``tap1_kick`` and every settling row
at every corner, with kicks of 1.15 to 2.36 mV and settling of 20.37 to 28.68
ps against 25.40 to 37.00 ps before. The lane at every corner gave no error,
and the blocks bench's stretch timing margin at 1e-12 rose to 0.173, 0.118,
0.099 and 0.227 UI at tt, ss_hot, ss_cold and ff. The lane with doubled wire
loads away from tt, lane_draw2, lane_short away from tt and the planted faults
were not run with the new slicers.

5.8 Cascodes at vdd passed the kick
-----------------------------------

A preamplifier with no cascodes left 5.7 mV of kick at ff on the design deck
of note 5.7, because the StrongARM pulls its outputs down by about 150 mV and
the pair's Cgd passes that on. Cascodes with their gates at vdd sat in triode
and gave 3.2 mV. With the gates at 0.87 vdd from a divider they have 0.17 to
0.22 V across them at every corner and the kick came to about 1 mV. The
divider's 100 fF holds the gates against the kick that reaches them through
Cgs.

5.9 Offset spread and trim reach after the preamplifier
-------------------------------------------------------

The first preamplifier (gain 1.2 to 1.6) raised the raw sigma at ss_hot and ff
to 36.4 and 35.5 mV, and the data slicer's trim reached only 4.39 and 3.84
sigma (offset runs of 2026-12-21 13:16 UTC, schematic). A scan at ss_hot (a
script outside the repository) showed that the preamplifier adds its own
offset and lifts the StrongARM's input common mode by about 80 mV, where the
latch's offset is larger. The degeneration is now 400 ohm (gain 1.7 to 2.3)
and the data slicer's trim pair 60 fins, and the offset bench on commit
37c97f5 met every offset row with raw sigmas of 32.2 to 35.5 mV and a reach of
5.01 to 6.12 sigma.

5.10 Error slicers clocked while powered down
---------------------------------------------

In short-channel mode ``err_en`` turned off the error slicer's tails, but clk0
and clk180 still drove its clock gates, in the error slicer and in the odd
half's dummy. The error slicer now takes its clock through a pass gate that
``en`` opens, with the inner clock held low while ``en`` is low, and ``en``
also takes the supply off the preamplifier's bias. In lane_short at tt the
error slicer and its dummy drew 22.9 uA against 21.0 uA in section 11, nearly
all of it in their static ladders.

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
run after that change, clk0 and clk180 swung only from 0.03 to 0.62 V at
ss_hot (0.665 V supply), and the divider gave word clock periods from 164 to
669 ps. The output drivers are now 16 and 13 fins (from 10 and 8), the
splitter stage 5 fins (from 3) and the matching resistor 2 kohm (from
3.3 kohm). In a single-bench lane run at ss_hot (``signoff sim``) the clocks
swing rail to rail with word periods of 666 to 673 ps.

6.8 Single-ended strobe conversion turned mismatch into spacing error
---------------------------------------------------------------------

The first receiver converted only one side of its input amplifier, and clk180
was clk0 inverted, so a threshold draw on its one-fin replica moved the clk0
to clk180 spacing by 13.6 ps per sigma. The receiver now converts from both
pads through a CML stage, a self-biased complementary stage that takes both of
its outputs, a NAND with ``wck_en`` and an output driver, with a CML pair of
512 fins a side. The receiver and delay line are drawn in the lane's mismatch
draw.

6.9 An idle strobe clocked the slice
------------------------------------

With both pads at VDD the first receiver sat at its trip point with a gain of
about 320, so noise could clock the slice. While ``wck_en`` is low the
receiver's tail is now off and the NAND holds the delay line's input low, so
every clock sits at a rail. The blocks bench counts every clock's edges and
the clock path's current in this case at every corner (``idle_clock_edges``,
``idle_clock_supply_ua``, held at 0 edges and 100 uA), and gave no edge and
4.9 to 33.3 uA of leakage, against 394 uA with ``wck_en`` raised (tt,
2026-12-20).

6.10 Operating point at the receiver's trip point
-------------------------------------------------

With ``wck_en`` high at the start and the pads near their crossing, the
operating point of the receiver, the delay line and the divider failed for
some draws (seed 4 at code 63), likely because every stage of the path sat
near its trip point. The benches now find the operating point with ``wck_en``
low and raise it 50 ps later, as the logic raises it before calibration.

6.11 Strobe start-up skewed the pad crossings
---------------------------------------------

The clock decks started the two strobe drivers at opposite levels, and the
long channel's tail then held a difference at the pads for nanoseconds, so
the spacing sweep's deck read -8.28 ps (code 0) and -8.70 ps (code 63) against
half a period on the undrawn clock path. The drivers now idle near half the
supply, 4 % of it apart so that the receiver holds a level until the strobe
arrives, and the same deck read +0.46 ps and +0.70 ps.

6.12 Deserialiser outputs for the logic's pin
---------------------------------------------

Four of the nine word outputs were the storage nodes of clocked latches, and
the other outputs and the word clock were one- and two-fin inverters, which
the 10 fF of the logic's input pin and wire would have slowed and loaded. Each
storage node now drives a one-fin and a four-fin inverter, every inverted
output and the word clock buffer have four fins, and every output is static.

6.13 Supply sensitivity of the clock path
-----------------------------------------

The long channel's clock deck ends with a segment at the highest delay code
and a supply 10 mV lower, and the move of the clk0 edge gives the clock path's
sensitivity (``clock_ps_per_mv``), 0.241 ps/mV at tt in the blocks run of
2026-12-20. The estimate at 1e-12 now assumes 5 mV rms of supply noise on the
clock path and adds the sensitivity times that noise to the strobe path's 0.5
ps rms in quadrature, 1.31 ps rms in all at tt. That run estimated a timing
margin of 0.073 UI at tt (model), against 0.096 UI in the run before, which
had the first lane's clock path.

6.14 Spacing of clk0 and clk180 over mismatch draws
---------------------------------------------------

The spacing sweep (``make clock-spacing``, tt, 2026-12-20, schematic) draws
the whole netlist for seeds 1 to 20 and measures the mean clk0-to-clk180
spacing less half a period at delay codes 0 and 63. The plan asks for half a
period within +-3 ps over the draws. This is not met, since 8 of the 20 draws
fall outside, the worst by 6.24 ps, likely through the single-ended stages
after the CML stage, each of which turns an unbalanced draw into opposite
moves of its two edges. The fix left open is a duty-cycle correction that
senses clk0 and clk180 at the delay line's output and trims the CML stage.

6.15 Nets between blocks carried no wire load
---------------------------------------------

In the first lane only the reference net carried a wire capacitor in the slice
top. Every net between blocks now carries ``cwire``, and those that join the
summers, the slicers and the tap-1 path carry ``cwire*wirefactor``: the four
summer outputs, ``d_e``, ``d_eb``, ``d_o``, ``d_ob``, ``e_even`` and the
dummy's output, and a second capacitor on each decision for its crossing wire
to the other half's tap-1 pair. The lane at tt (``signoff sim``, 2026-12-20,
schematic) gave an eye of 41.4 mV, and 40.6 mV with doubled wire loads.

6.16 CPU time of the block runs
-------------------------------

The plan gives the block runs 150 CPU s a corner, and they are not within it.
The lane run of note 6.15 took 264 CPU s in 46 decks, about 137 s of them in
decks that this change does not touch, so even free clock decks would leave
the block runs near 150 s. The clock decks grew because every deck runs at
steps of at most 2 ps and each probed code holds for three strobe periods,
since the first period after a change read up to 54 ps off. The blocks runs of
2026-12-20 took 251 CPU s at tt and 266 CPU s at ss_hot on a shared machine.

6.17 Delay line range and step
------------------------------

Only tt was run with the delay line of note 6.8. In the blocks run of
2026-12-20 the long channel's clock deck gave a range of 150 ps (1.80 UI) from
code 0 to 63 and a mean step of 2.39 ps, with 2.46 ps as the largest mean over
one of the four 16-code spans between probes. Single steps were not measured.
The line's 54 devices against a budget of 30 and its step above 4 ps at both
slow corners (note 6.1) are not mended.

6.18 Strobe receiver started late at ss_cold
--------------------------------------------

Superseded for the pass device by note 6.20.

The blocks bench at slow_cold_high (``make crossed``, 2026-12-20, schematic)
stopped with "clock path: no rising clock edge in segment 0", and so did the
lane at ss_cold on another draw, where clk0 first rose 1.6 ns after
``wck_en``, because the receiver's tail gate charged late through its lvt pass
device. An slvt NMOS pass device lost the operating point at ff (note 6.22),
so the cell kept the lvt device then. The clock decks now find the first
rising edge from which every period lies within 10 % of two UI, and run again
with their segments moved back, at most three runs in all, when the clocks
start late.

6.19 Even slicer decisions not steady in the ff clock deck on another draw
--------------------------------------------------------------------------

With the lane's mismatch draw moved by the fourth CTLE branch of note 4.13,
the blocks stage at ff stopped in the long-channel clock deck with "the even
slicer's decision was not steady with the pad held" (``signoff sim`` of the
lane, 2026-12-20, schematic), the even slicer deciding 0 on 2 of 20 clk0
edges. The kick of the odd half's reset on the shared CTLE output is the first
suspect, and it was not checked. The lane's own draw does not show it, and it
is not mended. No run of note 11.6 stopped in its clock decks.

6.20 Strobe receiver's tail gate charged late at the cold end
-------------------------------------------------------------

The receiver's 48-fin tail took its gate from nbias through a 2-fin lvt NMOS
with about 0.24 V of drive at ss_cold, so the gate charged for over a
nanosecond after ``wck_en`` rose. It now takes nbias through an slvt PMOS of 8
fins with ``en_b`` on its gate, with about 0.4 V of drive at every corner and
no change to the delay line's mismatch draw. The first clk0 edge now comes
0.180 to 0.379 ns after ``wck_en`` at the four corners and 0.326 ns at
slow_cold_high (note 6.24), against 0.313 to 0.850 ns and 0.511 ns with the
old cell (hand runs on commit 76417f5). The stop of note 6.18 at
slow_cold_high did not show on commit 76417f5 either, and its cause was not
found.

6.21 A local mirror made the clock path follow the supply
---------------------------------------------------------

The first fix tried was a local mirror, an 8-fin diode fed from the supply
through 3.75 kohm. Its current is (VDD - Vgs)/R and its gate settles in about
0.1 ns, so the tail current followed the supply, and in blocks runs at tt,
ss_cold and ff (``signoff sim``, 2026-12-21) it raised the clock path's supply
sensitivity from 0.246, 0.467 and 0.122 ps/mV to 0.333, 0.537 and 0.213 ps/mV
and cut the timing margin at ff from 0.151 to 0.106 UI. The mirror was not
taken.

6.22 Operating point lost with an slvt pass device
--------------------------------------------------

The blocks bench with a 4-fin slvt NMOS pass device (an export of commit
d763b9c) stopped at ff in the long channel's clock deck with "Transient op
failed, timestep too small" under Sparse 1.3. On copies with one change each,
KLU among them, dynamic gmin stepping converged, so the device only moved an
operating point that ngspice reaches at the edge of convergence, likely
through the latches that nothing sets while the clocks are parked. The clock
decks now run under KLU first and fall back to Sparse 1.3 when that fails at
the start.

6.23 Parked divider floated and started at any word phase
---------------------------------------------------------

With ``wck_en`` low at ff, 0.665 V and 105 C, the slvt leakage lifted the TSPC
divider's nodes to 0.21 to 0.42 V, so it drew 63.3 uA of crossing current, and
with no reset each start took its own word phase. The divider now takes
``wck_en``, and while it is low two pull-downs hold q1 and q2 at ground, so
every node sits at a rail and every start takes the same word phase. The
blocks bench at fast_hot_low (``signoff sim`` with ``--at``) now gives no edge
and 41.1 uA with the strobe idle, against 4 edges and 100.6 uA in the crossed
run of 2026-12-20.

6.24 Strobe starts in the blocks bench
--------------------------------------

The blocks bench runs a start deck at every corner, in which ``wck_en`` rises,
falls and rises again at the same strobe phase. It prints the later time from
``wck_en`` to the first clk0 edge as ``clock_start_ns`` and the starts with
another word phase as ``word_phase_changes``, held by the rows ``clock_start``
(at most 0.6 ns) and ``word_phase_restart`` (at most 0). The blocks runs of
commit c59e1ba (``signoff sim``, 2026-12-21 13:47 to 14:17 UTC, schematic,
crossings with ``--at``) gave starts of 0.180 ns (ff) to 0.379 ns (ss_hot) and
0.326 ns at slow_cold_high, with no word phase change and no idle edge, and
met every row at the four corners but the stretch timing margin, met at ff
only.

6.25 Idle current read with a slicer latch between its states
-------------------------------------------------------------

The idle deck reads the clock path's current at the operating point. At
ss_cold it read 7.06 uA on the cells of note 6.24 against 5.00 uA on commit
76417f5, because that operating point held the error slicer's SR latch between
its two states (e_even at 0.338 V, its complement at 0.330 V) and the
deserialiser's retiming latch behind it drew crossing current. Which state
the solver finds moves with small changes anywhere in the deck. The row's
100 uA holds either way, and the deck is not changed.

7 Logic
=======

The notes below come from the byte lane's RTL in Icarus 13 under cocotb
(logic), in hand runs and in single-bench runs of the logic bench (``signoff
sim signoff/havrix.toml logic``) on 2026-12-20.

7.1 The lane simulated at 4 ms a controller cycle
-------------------------------------------------

Every slice's calibration, activity, adaptation and PRBS blocks saw every pair
from its FIFO and ran their counting loops again on each one, in every phase.
Eight busy slices took 37.6 CPU s for 10,000 controller cycles in Icarus, and
the first cocotb training of eight slices 107 CPU s. Each block now sees the
pairs only in its own phase, the counts are written out as sums, the PRBS
prediction is a chain of XOR gates, and the register block has one process a
slice. The same 10,000 cycles take 3.5 CPU s, and the whole bench 53 CPU s.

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

Superseded by section 14, whose lean logic replaced these engines (note 14.4
gives its band rule).

Keeping the last 16 values of each adapted code and finding their span took
about 3,300 of the 5,100 generic cells of a slice's engine in Yosys. A code
moves at most one LSB a step, so each code kept only the steps since it was
last one, two and three LSB above and below its present value, which gave the
stored history's verdict at every step of 20,000 random walks of 300 steps and
200,000 of 40 steps, checked in Python by hand, and the lane took 39,500
cells.

7.7 The line-at-VDD case passed without its settling wait
---------------------------------------------------------

On a copy with both settling waits cut to 10 cycles every case still passed,
because the line-at-VDD case's even slicer sat 95 mV off, where the dumped
charge pushes the first search step the way it goes anyway. The case now uses
an even slicer 1 mV above the centre code's threshold, where the charge turns
the first step and the search ends on a pair that it refuses. Without the
waits both of its slices raise cal_timeout, and with them they trim to code
127 like the reference.

7.8 Termination left on through calibration
-------------------------------------------

The engine drove odt code 0 during calibration as termination off, but the
termination legs are PMOS switches that conduct while their bit is low, so
code 0 turns all five legs on. Nothing caught it, because the other benches
trim at code 31 and the closed loop's word source did not read odt. The engine
now drives code 31 while ``cal_short`` is high, and the word source reads odt
from the lane's ports and refuses a calibration word with any other code. On a
copy with the old code 0 the logic bench (``python3 benches/logic.py``,
2026-12-21) failed 15 of 15 cases, and with code 31 none.

8 Slicer offset and trim
========================

The slicer trims are 8 bits with the centre at code 128. The notes of this
section name their runs, all ``signoff sim signoff/havrix.toml offset`` on the
schematic on 2026-12-20, and the hand decks that were run beside them.

8.1 Offset bench over its CPU budget
------------------------------------

The offset bench took 722 CPU s at tt (``build/trim_off_tt1``) against 400 s a
corner in the plan, because each deck reached its operating point by dynamic
gmin stepping, the nominal slice also ran a level search that the bench never
reads, and the residual ramp ran 12 cycles. The bench now runs its own
decision decks, which go straight to source stepping and take steps of up to
2.5 ps, and it reads the residual on a ramp of 7 cycles. Note 8.7 gives the
CPU time that is left.

8.2 Odd decision still resolving when it was read
-------------------------------------------------

With the decision decks cut to end 1 UI after the odd half's second clock
edge, the odd latch output was read at 0.15 V of 0.665 V in a trim search at
ss_hot, because near its threshold the StrongARM takes longer than that to
resolve there. The deck now reads the odd StrongARM's own outputs just before
the odd clock falls, and where they have not split by half the supply it runs
again to 1.8 UI after the edge and reads the latch, which one of 176 decks
needed in the next run (``build/trim_off_sh2``).

8.3 Residual windows read on the wrong side
-------------------------------------------

The first ss_hot run with the window search gave error slicer residuals of
39.4 mV on two draws, as bounds, because a window's bound was taken as a
signed value against vref rather than against the window's own middle, and the
search went on upward. The direction is now taken against the window's middle,
and a threshold between two windows is placed by one more ramp half as wide.
The border case and both directions are unit tests.

8.4 Data slicer trim short of 4.5 sigma after the front end's gain
------------------------------------------------------------------

After the front end's gain change (note 4.7) the data slicer's trim reached
only 123 to 135 mV against 4.5 sigma of 137 mV. Its trim pair and tail are now
1.25 times larger. With this trim and the precharge of note 8.5 the offset
bench (``build/trim_off_tt6``, ``trim_off_sh8``, ``trim_off_sc5``,
``trim_off_ff3``) gave raw sigmas of 28.2 to 30.5 mV, steps of 1.27 to 1.70 mV
and no trim at a range end, and the data slicer's least range, 160 mV at
ss_hot, holds 4.5 of the largest raw sigma. The reach at the end codes was not
measured through the real input path.

8.5 Error slicer held its last decision at ss_hot
-------------------------------------------------

With the 8-bit trims the error slicer's residual at ss_hot reached about 8 mV
on seeds 107 and 111 (seed 107 is the draw of note 4.12), because its outputs
still held 14 mV of the last decision 30 ps before the next clock edge (seed
107's residual deck, run by hand). Its precharge devices carry the drains of
three pairs and were the data slicer's 4 fins. At 8 fins the two draws gave
-0.3 and -1.8 mV, and the whole run at ss_hot a worst residual of 3.3 mV
(``build/trim_off_sh5``).

8.6 Error slicer level short of 200 mV
--------------------------------------

The error slicer's level is meant to span 0 to 200 mV at the summer output. In
a hand deck of the error slicer alone (trim at code 128) it reached 145.5 mV
at tt and 150.0 mV at ss_hot at code 48 and 125.5 mV at ff at code 40, and
above those codes the slicer never decided one, because the level pair asks
for more imbalance than the input pair gives before its decision turns back.
The level therefore stops near 125 mV at ff and 150 mV at the other corners.
This is not fixed, and the turn-back is not explained (the tail nodes are the
first suspect).

8.7 Offset bench CPU time
-------------------------

In the runs of note 8.4 the offset bench's own CPU figure (ngspice and
Python) was 338 s at tt, 285 s at ss_hot, 405 s at ss_cold and 379 s at ff
against 400 s a corner, so it is missed by 5 s at ss_cold. The runs shared the
machine, and repeat runs at ss_hot and ss_cold (``build/trim_off_sh9``,
``build/trim_off_sc6``) took 327 and 409 s with the same results. The
calibration searches take about 60 % of it and the residual ramps about 20 %.

8.8 Model calibration searched seven bits
-----------------------------------------

With the trims at 8 bits and the centre at code 128, the model's calibration
(``calibrate`` in model/training.py) still took seven search steps, so it
reached codes 0 to 127 only, and the blocks bench at tt
(``build/trim_blocks_tt``) ended calibration in a time-out on both channels.
The search now takes its step count from TRIM_MAX (eight steps and the
neighbour's count, as the logic's calibration does).

9 Doubled wire loads
====================

The nets of the summers, slicers and tap-1 path carry ``cwire*wirefactor``.
``make wire-margins`` ran the lane, offset and tap1 benches at every corner
with ``wirefactor`` 1 and 2, and the ctle bench once a corner (schematic,
2026-12-20, ``build/wire_margins``, figures in ``doc/wire_margins.rst``). With
doubled loads the lane gave 0 errors in 256 bits at every corner, the eye
moved by -4.2 mV at ss_hot and by less than 1.5 mV elsewhere, and tap-1
settling rose to at most 32.8 ps against the 70 ps of ``tap1_settle_wire2x``.

9.1 CTLE bench refuses the wire factor
--------------------------------------

``signoff sim ... ctle --at wirefactor=2`` stopped at every corner with
"SIGNOFF ERROR: the deck of bench ctle never uses {wirefactor}, which this row
or its corners set", because signoff looks for the parameter in the deck
itself, which names ``cwire`` only, while the summers that load the CTLE carry
``cwire*wirefactor``. No change was made. The CTLE boost is given at
``wirefactor`` 1 only, the report lists the four refused runs, and the lane
runs at ``wirefactor`` 2 carry the CTLE with its doubled summer loads.

9.2 Tap-1 settling read at 81.6 ps at ff
----------------------------------------

Superseded by note 3.22, whose bench reads the summer 10 ps before the clock's
50 % crossing and gives 25.4 ps at ff.

At ff the tap1 bench gave 81.6 ps with the wire loads as drawn and 81.8 ps
doubled, both from the even half, and the row holds the slow corners only. A
copy of the ff deck (``build/wire_tap1_ff_probe``) showed the even summer
settled until clk0 began to rise and the even slicer's kickback pulled it out
of the 10 % band, 1.7 ps before clk0 reached half the supply. This is the
kickback of note 4.14, which at ff already arrives inside the window, and the
settled fraction that the model read at ff held part of it.

9.3 Record read-back stopped on the crossed CTLE run
----------------------------------------------------

The first read-back of ``make wire-margins`` stopped with "2 run folders for
ctle, expected one", and the target exited with status 1 before it wrote the
record, because a ctle run also runs the project row
``ctle_boost_max_fast_hot_low`` in a second folder. The script now takes the
log of the corner's own folder and records a log that cannot be read as a
stopped run. The record was then read back from the same run folders by the
script's ``collect`` step, and the report says so.

10 Planted faults
=================

A planted fault is a patch in ``tests/faults/`` whose first lines say that it
is a deliberate test bug. Sign-off applies it to a copy of the tree and reruns
the row that its ``[[fault]]`` entry names, and the fault is caught when the
row fails on the copy and passes on the tree, so a bench that stops before it
prints the row's figure catches nothing. The faults are ``logic_h1_sign``
(h1's vote takes the opposite sign), ``ctle_boost_return`` (note 10.1),
``clk180_driver_gate`` (notes 10.2 and 10.4) and the layout's (note 12.8).
Notes 10.1 and 10.2 come from the faults check's sub-run for each fault
(``signoff run ... --only =spec --items=ROW -j 1 --seed 0``) on 2026-12-20.

10.1 CTLE boost branch returned to vss
--------------------------------------

With ctle_code2 set, the branch of Cboost2 and Rboost2 returns to vss instead
of source_ref, so its current no longer reaches the common-gate stage. The row
``ctle_boost_max`` fell from 6.10 to 6.51 dB to 2.06 to 2.48 dB and fails at
every corner (schematic), while the ``blocks`` bench at tt met every row.
Remade on the CTLE of note 4.15, the patch still fails the row at every corner
with 3.36 to 3.99 dB (``signoff run ... --items=ctle_boost_max``, 2026-12-21,
schematic). The whole faults check was not run for it.

10.2 clk180 driver on the clk0 driver's stage
---------------------------------------------

Superseded for its row by note 10.4, where the fault names
``tap1_clock_spacing``.

With the clk180 driver's gate on s15, clk180 rises on the same strobe edge as
clk0, 4.0 to 5.7 ps ahead of it against 77 to 87 ps behind on the tree. Every
block deck ran to its end, and the model's short-channel eye with the DFE off
fell from 0.781 to 0.836 UI to 0.414 to 0.453 UI, below 0.55 at every corner
(model figures on schematic block runs). The fault's sub-run took 1,354 s on
one core for the four corners.

10.3 Slips tried and not taken
------------------------------

On patched copies with the ``blocks`` bench at tt (schematic and model), a
trim ladder with its ends swapped stopped the bench in its tap-1 deck before
any model figure, and the tap-1 enable left off would have done the same (not
run). Rtop of the CTLE at 500 ohm instead of 500 kohm, and the follower sink
gated from nbias, met every row. The model refers each slicer's threshold to a
summer output of zero while the lane adds the summer's output at vref (note
3.16), so a slip that only moves that level would be caught by the model's
simplification rather than by the circuit, and none was taken.

10.4 Delay-line fault caught by the tap1 bench's clock spacing
--------------------------------------------------------------

The clean-clone CI run on commit 31c5d4d (2026-12-21 15:38 UTC) did not catch
``clk180_driver_gate``, because under the fault the tap-1 deck's calibration
reads broke the pattern, and the blocks bench, which runs that deck since note
3.22, exited with status 1. The tap1 deck now writes its calibration run's
clocks first and, where the reads break the pattern, records the reason and
ends with status 0, so ``benches/tap1.py`` prints ``clock_spacing_ps`` while
the settling and kick rows fail for want of a value. The row
``tap1_clock_spacing`` holds that spacing within 3 ps of half a period (the
plan, section 3), and the fault now names it. ``signoff sim ... tap1`` at
every corner (2026-12-21 18:30 to 18:36 UTC, commit b14eb0b, schematic) gave
82.97 to 84.94 ps on the tree and 328.64 to 329.78 ps on a patched copy, at 17
to 28 CPU s a corner. The deck run again at each corner with and without its
clock table (18:36 to 18:41 UTC) gave the same figures, with CPU times up to 6
s apart either way. The faults check was not run for this fault.

11 Short-channel mode
=====================

In short-channel mode the CTLE runs at code 0, ``tap_en`` and ``err_en`` are
low and every trained code is kept. The ``lane_short`` bench trains one slice
of the RTL on the short channel around the model, writes ``short_mode`` in
mission and drives the transistor slice with the lane's own ports. Its runs of
2026-12-20 (``signoff sim ... lane_short``, schematic, draw 1) gave no error
in 256 bits at every corner and eyes of 92.6 to 131.3 mV, with the error
slicers drawing 20.1 to 25.8 uA (21.0 uA at tt), nearly all of it in their
trim and level ladders.

11.1 Error slicers' supply read with the wrong sign
---------------------------------------------------

The first run at tt (``build/short_tt_first``) printed -21.0 uA for the error
slicers, because ngspice counts a source's current from its positive node
through the source, so the ammeter reads positive where the slice's supply
source reads negative. The ammeter is now read as drawn, and a share below
zero or above the whole supply stops the bench.

11.2 Trained taps at code 0 hide the enable
-------------------------------------------

At the short channel's CTLE code the model puts both post-cursors below zero
(-18.0 and -13.5 mV at tt), so the sign-sign loops took h1 and h2 to code 0 at
every corner, every leg's gate sits at 0 V, and the lane's tap current (2 to
127 nA) shows the codes and not the enable. The bench therefore also finds
the operating point of both summers at full-scale h1 and h2 with ``tap_en``
low and high, which gave 0.019 to 0.599 uA low against 212.2 to 321.2 uA high.

11.3 lane_short over its CPU budget
-----------------------------------

The runs of section 11 took 398 (tt), 528 (ss_hot), 460 (ss_cold) and 526 CPU
s (ff) against 450 s a run, counted by the bench over ngspice, the Icarus
closed loop and Python, so the budget was met at tt only. The block runs took
218 to 304 CPU s of it, because the short channel's training reads every one
of the lane's block runs, and the short channel's clock deck ran twice for a
late clock start at ss_hot and ss_cold (note 13.3). In the release run of
note 13.17 lane_short took 324 to 421 CPU s a run.

11.4 Short-channel errors at ss_cold after this round's changes
---------------------------------------------------------------

The clean-clone CI run of commit 31c5d4d (note 10.4) missed prbs_short at
ss_cold with 16 errors in 256 bits, all on the even half, with the eye at the
summer outputs open by 94.8 mV. Runs on copies of the tree (``signoff sim``,
2026-12-21 16:41 to 16:54 UTC, schematic) put the errors on the new data
slicer, and a faster preamplifier did not help
(doc/attempts/prbs_short_ss_cold.rst). In hand runs of that slicer alone its
threshold moved from -82 to -14 mV as its clock ramp went from 10 to 50 ps,
while the block runs' trim searches had clocked it with a 37 ps edge against
8.6 ps from the delay line. The trim searches now clock the slicers through
the slice's own delay line with the divider and deserialiser (``slice_clocks``
in benches/blocks.py), and lane_short at ss_cold then gave no error (commit
31c32ef, 2026-12-21 18:29 to 18:38 UTC, schematic). With ``err_en`` low, as in
short-channel mode, the search moves by some 30 mV, and a slicer whose
threshold does not follow its clock edge was not built.

11.5 Lane runs with the searches on the delay line's clock
----------------------------------------------------------

After the change of note 11.4 the lane and lane_short benches at every corner
(commit 22f96c7, ``signoff sim``, 2026-12-21 18:49 to 19:15 UTC, schematic)
met every row, with no error in 256 bits and every eout bit agreeing with the
searched threshold. The blocks bench met its rows at every corner, with the
stretch timing margin at 0.099 UI (ss_cold), 0.110 UI (ss_hot), 0.182 UI (tt)
and 0.238 UI (ff). The error slicer's threshold estimated from the block runs
still lies up to 23 mV above the searched one, for a cause not looked into,
but no row reads it.

11.6 Mismatch draws and crossed corners after the change
--------------------------------------------------------

``make draws`` (2026-12-21 20:18 to 20:58 UTC, tree 728dfd3, schematic,
doc/draws.rst) ran all 33 lanes with no stop or error, but error bits unlike
the searched threshold rose to 19 on seven runs, all on draws 4, 5 and 6. At
ss_cold on draw 5 the error slicer, with a searched threshold of 52.0 mV,
decided 0 at six ones whose summer output stood at 70 to 77 mV at the clock
crossing and over the 30 ps before it, and 1 at others between 55 and 77 mV,
so its threshold in the lane moves by some 20 mV from one decision to another.
The cause was not found. ``make crossed`` on the same tree missed only the
stretch timing margin at fast_passives (0.115 UI) and the trim's reach at
slow_passives (4.06 sigma).

12 Logic flow
=============

The byte-lane logic (``rtl/``, top ``havrix_lane``) goes through the stock
OpenROAD flow scripts on the ASAP7 platform with the settings of
``flow/config.mk`` and the constraints of ``flow/constraint.sdc``, and
``flow/post_cts.tcl`` repairs setup and hold once on the built tree at the
platform's slow (0.63 V, 100 C) and fast (0.77 V, 25 C) corners. The SDC holds
the controller clock at 1.3333 ns and each word clock at 0.6667 ns of unknown
phase, with a derate of 0.95 and 1.05, port budgets from the mean clock
arrival, and one word period of data path on the FIFO crossings and ``rst_n``.
The flow bench (``benches/flow.py``, also ``make flow``) stops after the
floorplan when a period or the derate in the SDC breaks its row, and otherwise
times the routed layout with its extracted parasitics (``flow/report.tcl``).
It fails when a figure is missing from the flow's reports or cannot be read.
The flow's ``make lvs`` fails as installed and is not used.

12.1 Word buses named as two-dimensional ports
----------------------------------------------

The first SDC named a slice's word as ``dout[s][*]``, as the RTL packs it, but
the synthesised netlist has flat ports ``dout[0]`` to ``dout[63]``, so OpenSTA
stopped on the name ("stoi"). The SDC now lists bits 8s to 8s+7 of ``dout``
for slice s.

12.2 Floorplan repair spent on the reset net
--------------------------------------------

The floorplan's setup repair met 7,800 recovery ends of the synchronised
reset at -865 ps, since the net is not buffered until the repair after
placement, and spent 102 s on them to no effect. ``REMOVE_ABC_BUFFERS = 1``
replaces that repair with the removal of the synthesis buffers, and the reset
net's recovery ends are met after placement.

12.3 Calibration arithmetic at twice the period
-----------------------------------------------

With the platform's defaults (RVT cells, ABC mapped for area, the kit's
full-adder cells) the worst controller path, through the calibration's counts
and trim choice, took 2.63 ns at the slow corner after placement against 1.29
ns required, because the adders ripple. Mapping for speed on RVT gave 1.41 ns
before placement and took ABC 196 CPU s against 37. Prefix adders of plain
gates (``ADDER_MAP_FILE`` empty) on SLVT cells, mapped for area, gave 0.92 ns
before placement and are taken. The RTL is not changed.

12.4 Port hold repair against the tree
--------------------------------------

With port budgets counted from the clock port, the first repair on the built
tree found 2,114 hold ends at -152 ps at worst, because the controller tree's
latency was counted against data that arrives with no delay. The controller's
budgets now count from the mean clock arrival at the registers, as the
registers at the other end sit at the end of a tree too. The next repair found
721 hold ends, at the word inputs into the FIFO entries, and met them with 974
buffers in 64 s.

12.5 Register read decode over its input budget
-----------------------------------------------

With 40 % of the period given to the controller's side of ``reg_addr``, the
read data path missed setup by 242 ps after placement and by 17 ps after the
repair on the tree. The controller's side of the register port is now 30 % of
the period, and the repair met setup at +0.27 ps.

12.6 Pin layers not seen in the power-grid step
-----------------------------------------------

``flow/place_pins.tcl`` first named the platform's pin layers by variables
that the flow clears before the power-grid step, and the step stopped. The
script now names M4 and M5.

12.7 CPU time and memory
------------------------

The plan's budget for the flow is 3,500 CPU s and 10 GB on the review's
machine, about 6,650 CPU s on this one (the plan, section 4.7). The flow's
rows stand on the third of three layout runs of ``python3 benches/flow.py`` on
four threads (logic commit 1ba26c9, 2026-12-21 09:05 UTC, 19,077 cells), which
routed with no violation and met every row in 6,137 CPU s (about 3,230 on the
review's machine), 30 min 13 s and 8.50 GB. The first, on commit 4c07f1e, had
taken 40 min 20 s (notes 12.13 and 12.14). The first logic (48,225 cells after
synthesis) never routed. Its detailed router's memory reached 8.8 GB at 20 %
of its first pass (2026-12-21 01:28 UTC), two attempts were stopped there, and
that logic was replaced (the plan, section 5).

12.8 Planted fault in the layout
--------------------------------

The layout's planted fault (``flow_word_clock_period``, row
``flow_word_period``) creates every word clock in ``flow/constraint.sdc`` at
the controller's period. The bench reads word clocks of 1.3333 ns after the
floorplan and stops there, so the fault costs synthesis and the floorplan
only. Run on a patched copy as the faults check runs it (``signoff run ...
--only =spec --items=flow_word_period -j 4``, 2026-12-21 09:37 UTC), it took
47 s, and the row failed with "1.3333 ns (at most 0.6667) at tt". The faults
check itself was not run.

12.9 Flow in sign-off
---------------------

The bench ``flow`` has ``no_corners`` in the sign-off configuration, because
the flow times the routed logic at its own corners, so its rows are judged at
``tt`` only. The rows ``flow_cells`` (at most 20,000 cells after the
floorplan) and ``flow_tie_cells`` (at most 200) hold the plan's size budgets,
and the bench's time-out is 90 minutes. Sign-off runs the clean row again in a
copy when the project's files pass 3 GB, so build folders of earlier flows
(about 0.5 GB each) must not be left in the tree that CI signs off.

12.10 Final SDC never written
-----------------------------

The bench asked the flow for ``6_report.log`` and then read ``6_final.sdc``,
which that target does not write, so the bench would have stopped on a
finished route. It now asks for both files.

12.11 Figures of a stopped bench dropped by sign-off
----------------------------------------------------

The bench first printed its figures on a constraint slip and then exited with
status 1. Sign-off takes no figure from a command that exits with a status
other than 0, so it reported the row of note 12.8 as unmeasured, and a fault
whose row is an error rather than a miss is not caught. The bench now exits
with status 0 after printing the figures of a slip, and the row fails as
missed. ``make flow`` fails when the bench printed no ``route_violations``.

12.12 Layout plot ran the flow again
------------------------------------

``make flow-plot`` asked the flow for its ``gds`` target, whose rule depends
on every step back to synthesis, so after a merge of new RTL make started the
whole flow again in the finished build folder, beside a flow run in another
folder, and it was stopped. The target now streams the final DEF with
``do-gds``, which checks no dependency, and stops when there is no final DEF.

12.13 Setup slack lost in routing
---------------------------------

In the first run on the lean logic the repair on the built tree, with a setup
margin of 50 ps, left 52 ps of setup slack on placement parasitics, and the
routed layout gave -26.8 ps at the slow corner on paths from the sequencer's
choice of slice through the end-of-step unit to each slice's trim codes, 35
gates deep. The margin was raised to 100 ps, and in the second run the routed
slow corner gave +83.2 ps.

12.14 Flow over its CPU budget
------------------------------

The first run on the lean logic took 8,354 CPU s, about 4,400 on the review's
machine against 3,500, of which detailed routing took 7,161 CPU s, beginning
with 799 CPU s to find every pin's access points again after global routing
had stored them. The detailed router now takes them from the database
(``-no_pin_access``), and the floorplan is looser (35 % utilisation and a
density of 0.45 in place of 50 % and 0.60). The second run then took 5,851 CPU
s, about 3,080 on the review's machine.

13 CPU time
===========

The plan holds CI at 12,000 CPU s, the block runs at 150 CPU s a corner and
the lane transient at 0.5 to 0.8 CPU s a compared bit. In the whole sign-off
run of 2026-12-20 21:31 UTC the 21 block runs took 6,065 CPU s (217 to 432
each) and the 13 lane transients 3,122 CPU s (0.85 to 1.13 a bit). The notes
below cut them without leaving out a figure that the model or a row reads. The
machine was shared and the same work moves by a tenth or more with the load,
so each cut is judged against a reference run beside it, or by counting.

13.1 KLU for the pad, pulse, clock and idle decks
-------------------------------------------------

With ``.options klu`` in place of Sparse 1.3 the short channel's clock deck at
tt took 42.5 against 51.7 CPU s with its crossings within 0.0005 ps, and the
idle, pad and pulse decks ran about a tenth faster, while KLU breaks
``.noise``. A KLU deck whose operating point or first time step fails, as two
clock decks did (``build/attempt1``, 2026-12-21), now runs again with Sparse
and is logged. The lane keeps Sparse, because its first time step failed under
KLU in 6 of its 13 runs of note 13.7.

13.2 Operating points by source stepping
----------------------------------------

Dynamic gmin stepping took 549 of the 1,500 Newton iterations of a trim-search
deck at tt, and source stepping from the start (``.option noopiter
gminsteps=0``) 116, so the trim-search, level, gain, summer-level, tap-step,
pad-level and noise decks now start that way, but not the clock decks. A deck
whose source stepping fails runs again with ngspice's defaults and is logged,
because on the pad deck at ss_cold ngspice then reported success from its
transient operating point with the pad at 0.624 V against 0.662 V
(``build/cpu_blocks_ss_cold``, 2026-12-21).

13.3 The short channel's clock deck ran twice at the slow corners
-----------------------------------------------------------------

At ss the strobe receiver's tail bias comes up late (note 6.18), and the
clocks on the short channel ran from 0.79 ns at ss_hot and 1.41 ns at ss_cold,
after the deck's first segment, so each run simulated that deck twice. The
deck now starts with 9 strobe periods ahead of its first segment at ss in
place of 5, and runs once. A later start still moves the segments and runs
the deck again.

13.4 Supply step on the long channel only
-----------------------------------------

Each clock deck ended with a segment at code 63 and a supply 10 mV lower for
the clock path's supply sensitivity, but only the long channel's is read. The
short channel's deck leaves that segment out, three strobe periods of 24. The
kickback is still read up to the end of the code-63 segment.

13.5 A clock edge let out by a code change read into a phase
------------------------------------------------------------

The phase of each delay code was read from the edges in the last strobe period
of its segment, but the code changes 20 ps before the segment ends and an edge
still inside the line can come out early. In the whole sign-off run of
2026-12-20 that put the phase of code 0 of the short channel's clk180 at tt at
39.3 ps against 77 ps from the other probes' trend. The period read now ends
where the code change begins, which also moved the supply sensitivity at
ss_cold from 0.460 to 0.517 ps/mV.

13.6 Cuts tried and not taken
-----------------------------

Superseded for the delay probes by note 13.10.

A largest step of 3 ps in the short channel's clock deck at tt took 50.0
against 51.7 CPU s and lost one edge at a code change. Two strobe periods a
probe in place of three left the second period after a change 17 to 28 ps off
the third at code 63 at the slow corners. Three delay probes in place of five
were held back because the probes at 16 and 48 lie up to 2.7 ps off the line
through the others.

13.7 Runs and result
--------------------

The runs (``signoff sim``, schematic, 2026-12-21, four at once) cut the block
runs from 6,065 to 5,030 CPU s over the 21 runs of the whole sign-off run of
2026-12-20, while the lane transients rose on the shared machine. Run side by
side with the branch before this section, the block runs took 26 % less at the
slow corners and 11 % less at ff, about 1,200 CPU s a CI run, short of the
2,000 that CI must lose before the logic's flow goes in. Every row met before
is met. The lane at ff with doubled wire loads gave one error bit unlike its
own bit in 32, which no row reads and which was not looked into further.

13.8 Trim searches on the offset bench's decision deck, withdrawn
-----------------------------------------------------------------

The plan (section 4.7) now takes a cut that moves a figure within its margin,
and notes 13.8 to 13.16 cut the block runs again (``signoff sim`` runs on
2026-12-21 from 07:27 to 09:20 UTC, schematic). Moving the trim searches to
the offset bench's shorter decision deck (notes 8.1 and 8.2) cut their decks
from 55.8 to 41.2 s at tt, but the lane at ff (``build/last_lane_ff``) then
failed ``eout_bit_order`` with two error bits in 32, because a search ending
one code higher moved the level step and the trained level. The trim searches
have their own deck again.

13.9 Clock decks end at their last segment
------------------------------------------

Each clock deck ran one strobe period past its last segment, which nothing
reads. It now stops at the end of that segment, and the clock phases, kicks
and supply sensitivity of ``build/cut1_blocks_tt`` equal those of
``build/base_blocks_tt`` to the last digit.

13.10 Three delay probes
------------------------

The clock decks now probe delay codes 0, 32 and 63 in place of five codes,
which took the block runs at tt from 148 to 123 CPU s and moved the phases by
at most 2.3 ps (``build/exp_probes``). The supply sensitivity, read from the
segments after code 63, which now fall earlier in the deck, moved from 0.517
to 0.467 ps/mV at ss_cold, and four probes gave 0.336 ps/mV. The figure
therefore depends on where the probes and segments lie in the deck by a third
of its value at ss_cold, and the estimate's supply jitter with it. No row
reads it but the stretch timing margin.

13.11 Pulse decks with steps of up to 3 ps
------------------------------------------

The summer-output pulse decks run no clock, and most of their steps sat at the
2 ps limit. Steps of up to 3 ps took 32 % fewer Newton iterations in hand runs
and moved the part of each record that the bench reads by at most 0.77 mV on
145 to 289 mV peaks, while 4 ps moved it by 1.7 mV and was not taken. The
blocks runs (``build/cut5_blocks_tt``, ``build/cut5_blocks_ss_cold``) kept
the same lane codes.

13.12 Error slicer's level search without the odd half, withdrawn
-----------------------------------------------------------------

The level search reads only the error slicer, which sits on the even summer,
so its eight decks left out the odd half and ended at 3.85 UI, at 0.63 s a
deck against 1.30 s, with the same code and every figure the same at ss_cold.
It was built on the shorter deck of note 13.8 and went with it.

13.13 Tap-1 deck with steps of up to 2 ps
-----------------------------------------

The tap-1 deck now takes steps of up to 2 ps in place of 1 ps, 9.1 against
13.6 CPU s at tt, which moved the settling time at tt from 26.53 to 26.60 ps
and the even half's settled share from 1.0253 to 1.0345. At ss_hot
(``build/ab_final_ss_hot``) the new shares moved the long channel's CTLE
choice from code 5 to 4, within 0.6 % of the share of flipping, and the lane
with these codes (``build/last_lane_ss_hot``) gave 0 errors in 256 bits and an
eye of 89.2 mV against 95.8 mV in the release run of 2026-12-21 02:38 UTC (at
least 50 mV).

13.14 Lane transient at tt with steps of up to 3 ps
---------------------------------------------------

At tt 9,226 of the lane's 12,948 steps sat at its 2.5 ps limit
(``build/base_lane_tt``), so the lane at tt now starts at 3 ps, as at ss,
while ff keeps 2 ps. Hand runs of that deck took 10.5 % fewer Newton
iterations with 3 ps, and read by the bench's own code they gave 0 errors in
256 bits in both, an eye of 124.8 against 123.1 mV and a width of 0.780
against 0.768 UI.

13.15 Cuts tried and not taken in the second round
--------------------------------------------------

The lane at tt with steps of up to 4 ps stopped on a time step too small on
the pad node. Looser steps or tolerances in the short channel's clock deck
saved a tenth of its time but moved the phases by 0.7 to 3.5 ps. Trim decks
with longer steps ended early with failed measures, which the bench stops on.
Four delay probes would keep three more strobe periods in each clock deck.
The CTLE deck on 240 frequencies in place of 480 saves a second or two a run
where the CTLE choice is a close one (note 13.13). None was taken.

13.16 Runs and result of the second round
-----------------------------------------

The blocks bench of the tree before note 13.8 (commit af1f98d) and of this
branch, run side by side, and the lane at every corner (2026-12-21 08:11 to
09:13 UTC) show that a block run at tt loses about 32 of its 180 CPU s (18 %)
and the lane transient at tt 10 % of its iterations. Every row met before is
met but ``eout_bit_order`` in ``last_lane_ff`` (note 13.8). The lane with
doubled wire loads, ``lane_draw2`` and the offset bench were not run after the
cuts, and ``lane_short`` only at tt.

13.17 CPU time of the whole run
-------------------------------

The release sign-off run of 2026-12-21 09:48 UTC (commit 1f753c4, ``signoff
run signoff/havrix.toml --release -j 8``) took 12,059 CPU s with the logic's
flow, and the clean-clone ``.ci/run`` on commit 93714f9 beside it 11,274 CPU
s, with the same row figures. Every bench is within the plan's budget scaled
by 1.9 for this machine, and so is CI, with block runs of 125 to 168 CPU s,
lane runs of 173 to 276 CPU s, lane_short runs of 324 to 421 CPU s, offset
runs of 263 to 353 CPU s, 72 CPU s for the logic bench, 5,981 CPU s and 8.47
GB for the flow and 194 s of wall time for the faults check. The wall time is
not within the plan's 30 minutes, 44.7 minutes for that clean-clone run, which
shared the machine, and 47.8 minutes for a last one on commit c420af4 with the
machine to itself, because the flow starts about 9 minutes into sign-off and
takes about 33 minutes on its four threads. Listing the flow bench first was
not tried; note 13.18 takes the flow's rows to the head of the locked file and
the flow off four threads.

13.18 Flow on one thread under sign-off
---------------------------------------

With ``NUM_CORES`` taken from ``nproc``, the flow under ``signoff sim`` logged
one thread, because sign-off gives its benches ``OMP_NUM_THREADS=1`` and
``nproc`` obeys it. The cores are now counted with that variable and
``OMP_THREAD_LIMIT`` removed (flow bench runs of 2026-12-22, 00:16 UTC on one
thread, stopped, and 00:18 UTC on eight).

13.19 OpenMP threads spinning on shared cores
---------------------------------------------

With other work on the cores, global placement on eight threads took 287 CPU s
and 48.8 s of wall time with the default wait policy and 241 CPU s with
``OMP_WAIT_POLICY=ACTIVE``, against 10 CPU s on one thread, because idle
threads spin. With ``PASSIVE``, which ``flow/config.mk`` now sets, it took 13
CPU s and 15.8 s, and every placement was the same instance for instance (hand
runs of the placement step on a copy of the flow, 2026-12-22 about 00:27 UTC).

13.20 Router memory on eight threads
------------------------------------

On eight threads the detailed router peaked at 10.09 GB, over the plan's
10 GB, against 8.61 GB on four. The flow now takes the machine's cores up to
six: 9.24 GB, 4,602 CPU s (about 2,420 on the review's machine) and 17.1
minutes, with a final DEF identical to the eight-thread run's and every flow
row at the figures of the record (flow bench runs of 2026-12-22 00:18 and
00:36 UTC, logic of commit c45ed5d). With the locked file now listing the
flow's rows first, the flow starts with sign-off and shares the cores that the
other benches leave. The clean-clone CI runs of 2026-12-22 00:57 and 01:32 UTC
(commits 88893ca and 9b1729d) ended SIGNOFF PASS in 26.3 and 28.2 minutes,
with 10,495 and 11,299 CPU s, against 30.6 and 49.3 minutes before. A third,
of 02:04 UTC on commit a807045, took 30.5 minutes and 12,191 CPU s for the
same work, so the margin to 30 minutes is small on this machine.

14 Lean byte-lane logic
=======================

The byte-lane logic was rebuilt after the first one failed to route (note
12.7). One sequencer steps the eight slices together, one end-of-step unit
does each step's arithmetic for the slices in turn, and each slice keeps only
its FIFO, counts, votes, codes and flags (``rtl/README.rst``). Cell counts are
Yosys's generic count (Yosys 0.69, ``synth -top havrix_lane`` after
``read_slang``, 2026-12-21), which is logic, not layout. It fell from 17,408
cells at the first cut (commit a960a41) to 15,433 at f3471fc and rose to
15,832 at 74cb0d2 with note 14.9, with 98 flip-flops reset asynchronously
throughout.

14.1 First cut above the cell budget
------------------------------------

The first cut gave 17,408 cells, about 20,900 at the flow's ratio of 1.2 to
the generic count, above the 20,000 of the budget. Beside its FIFO each slice
took 1,350 cells, about 310 of them in the register read multiplexer. The
host's data and the unit's results now reach the slices on one bus for each
code, the state that only the unit uses moved into a ring of eight entries in
the unit, and the PRBS checker's error count is now the slice's count
register. That gave 16,175 cells.

14.2 Training words on the mission port after reset
---------------------------------------------------

The reset test counted 128 unknown bits on ``rx_data``, which was wired to the
FIFO's pair register and so also carried the unknown training words.
``rx_data`` is now the pair register gated by ``rx_valid``, so it reads 0
outside mission, and the test counts 0 unknown bits.

14.3 Two constructs Icarus refused
----------------------------------

Icarus 13 stopped on a part-select of a variable-indexed element in a port
connection (``count[unit_slice][11:0]``), and printed "sorry: constant selects
in always_* processes" for an ``always_comb`` of constant part-selects. The
element is now taken into a net first and the selection is a continuous
assignment. Neither construct had drawn a warning from ``read_slang``.

14.4 A band at the code's edge held convergence back
----------------------------------------------------

With a leaving code placed at the edge of its new band, the reference took 76
adaptation steps on the long channel with seed 11 against 43 for the first
logic's span rule, because a code that had climbed to its value sat at the top
of its band and its first step up left it. A leaving code now gets a band
centred on it, and over seeds 100 to 129 the reference takes 62.7 steps on
average against 55.2, with no trained code more than one from the span rule's.
This is the one change made to the reference's convergence rule
(``model/training.py``).

14.5 One lane waits for its slowest slice
-----------------------------------------

With one sequencer, a slice whose pattern never comes holds every slice in the
pattern wait to its limit, and the lane adapts until its slowest slice has
converged. The case ``pattern_late`` now checks that adaptation began only
after its ``pattern_ready``, and the slice whose pattern never comes moved to
a lane of its own (the test ``retrain``). In the testbench's lanes of seven
trained slices the training time is 19.5 to 20.2 us, against 16.3 to 17.5 us
for the first logic's slices, each of which ended on its own.

14.6 A search misled by noise near the band's edge
--------------------------------------------------

On a copy of the tree with the word-clock phases drawn from seed 7 and every
noise seed raised by 100 (outside CI), one healthy slice refused its error
slicer's trim and raised ``cal_timeout``, because a count 2 below half by
chance sent the search outside the band of the plan's acceptance rule (section
2), which was kept. A slice whose error slicer sits near the band's edge can
therefore fail calibration by chance, and this was not measured over more
seeds.

14.7 Training time against the first logic
------------------------------------------

The blocks bench at typical (``signoff sim signoff/havrix.toml blocks --corner
tt``, 2026-12-21, schematic with the logic around the model) trained the first
logic's one slice in 11,999 cycles (16.0 us). The lean logic takes 9,690
cycles for calibration against 9,390, because every step ends with a unit
stage of ten cycles, and at commit bebdcbb it trained the long channel in
12,932 cycles (17.24 us) and the short channel in 12,942 cycles, with trims
within one code of the first logic's. Commits f3471fc and 74cb0d2 gave the
same cycles and codes.

14.8 Cells after the floorplan above the budget, and a generic count that misled
--------------------------------------------------------------------------------

The flow counted 20,899 cells after its floorplan on commit 4c07f1e, against
the budget of 20,000. The flow's own synthesis and floorplan (``make
floorplan``, one thread, 2026-12-21, not placed) then gave 20,368 cells for
commit dab756c and 19,078 for 74cb0d2, within the budget by 922. The generic
count did not follow, because a flip-flop with an enable is one generic cell
but a flip-flop and about two gates in the kit, so each cut is judged by the
floorplan count. A flow within 3,500 CPU s needs about 17,000 cells by the
plan's scaling (section 4.7), and the flow of 74cb0d2 was not run past
placement here.

14.9 The slicer decode in the count's adder path
------------------------------------------------

On commit f3471fc taken through the flow's placement (``make place``,
2026-12-21) and timed in OpenROAD with estimated parasitics, the worst path
ran from the sequencer's ``slicer`` register through the choice of counted
bits in every slice to a count register, at -54 ps. The counted bits are now
chosen in the lane from registers one cycle after the phase and slicer, which
no count sees, and the same run on commit 74cb0d2 gave +163 ps. Neither run
had the clock tree or the flow's repair, so these slacks are estimates.

15 Word crossing, checker and trim search
=========================================

15.1 Word FIFO one entry from full, pairs dropped unflagged
-----------------------------------------------------------

The read side started at half full (four pairs), and the write side sees the
read pointer through two synchronisers and a word clock late, so it saw 8 of 8
entries stored. In the case ``fifo_word_clock_drift`` (crossing delays of 150,
300 and 600 ps, six starting phases, the word clock moved by ±700 ps after
lock) a copy of commit ba45b17 dropped a pair in 24 of 36 runs with nothing
flagged. The read side now starts at two pairs, and a write into a full FIFO
flips a toggle that crosses to the controller clock and sets the sticky
``fifo_overflow`` bit and the flag of the phase. The logic bench of
2026-12-22 on commit 384dd67 dropped no pair in 36 runs, with at most 7 of 8
seen stored at 600 ps and 6 of 8 at 150 and 300 ps.

15.2 Checker locked for ever after a slip
-----------------------------------------

Lock fell only when the checker was disabled, so after a dropped pair the old
checker stayed locked and counted 2,073 to 4,628 errors (the drift case on the
copy of ba45b17). It now seeds again after 8 cycles in a row with at least 3
of 16 bits wrong and sets the sticky ``prbs_relock`` bit. A majority rule
never met a slip, because any 16 bits of PRBS7 hold 3 to 11 ones, so the
shifted sequence that a slip leaves as errors has too few. The case
``prbs_bit_slip_relock`` on commit 384dd67 counted 65 errors for a slipped bit
and 64 for a lost pair (bound 81), and 341 bits inverted at 1e-2 exactly, with
no relock.

15.3 Trim search refused healthy slicers
----------------------------------------

The search has no redundant step, so one count misjudged near half ends it on
a pair that lies on one side of half, which the rule refused. The logic's own
record shows it: the error slicer counted 254 at code 44 early in the search,
then 435 at 43 and 291 at 44 (half 256, band 33). A one-sided pair now moves
one code toward half and counts again, at most three times, and is refused
only at a range end or after the third move. The walk is bounded because a
trim of the wrong polarity walks away from half and, unbounded, would hold
the whole lane for up to 255 steps; the plan asks for a refusal only at a
range end, and the bound departs from it by a refusal probability of at most
4.1e-7 a healthy slicer (exact sum over the search's paths at 0.5 to 4 sigma a
code, against 5.1e-3 with no walk). The case ``trim_search_sweep`` on commit
c72e5e7 refused 0 of 6,656 searches against a bound of 2, and a copy with the
old rule refused 16. The blocks bench at tt on commit bfe796d gave training
times of 16.73 and 16.71 us, unchanged, with no search walking.

15.4 FIFO left near full after an overflow
------------------------------------------

``start`` cleared the flags but not the occupancy, so after an overflow the
write side still saw 7 of 8 stored (the extended ``fifo_overflow_flagged`` on
a copy of ba45b17). A jump of the read pointer to the write pointer changes
several Gray bits at once, and an enumeration of old pointers, new pointers
and write positions found mixes that read as full, while a step of one entry
a cycle never drains a FIFO that is written every cycle. On ``start`` the read
side now stops and walks its pointer by the longest step that changes one Gray
bit and does not pass the write pointer, and starts again at two pairs. On
commit 6021d43 the case saw at most 5 of 8 stored after ``start``, no move of
more than one Gray bit and no error; a copy with a direct jump made one such
move in each phase.

15.5 Timing margin at ss_cold moved with a step of h1
-----------------------------------------------------

The model's timing margin at 1e-12 at ss_cold fell from 0.099 UI to 0.093 UI
with the crossing repair. The two-pair start delivers each word two pairs
sooner, so the logic's noise falls differently against the code moves, and
adaptation at ss_cold stopped at h1 10 in place of 9, within its ±1 LSB
dither; every other code was the same. The blocks bench at ss_cold gave 0.0994
UI with h1 9 on the tree before the repair (``signoff sim`` of 2026-12-22,
commit 3034388) and 0.0928 UI with h1 10 in the clean-clone CI run of commit
88893ca. The stretch row was missed at ss_cold before and is still missed.
