=====================
Havrix design notes
=====================

Each note records a design failure met while the first lane was built, with
its cause and the fix taken. They are grouped by the part where they showed.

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
measured at code 16.
