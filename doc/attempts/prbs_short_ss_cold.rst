=================================================================
Attempts: short-channel errors at ss_cold after the preamplifiers
=================================================================

The row ``prbs_short`` (no error in 256 bits through the short channel in
short-channel mode) was missed at ss_cold with 16 errors, all on the even
half, after the data slicers took their preamplifiers (design notes 5.7 and
11.4; clean-clone CI run of commit 31c5d4d, 2026-12-21 15:38 UTC,
schematic). The tree before the preamplifiers gave no error there. Each
attempt was run with ``signoff sim`` of ``lane_short`` at ss_cold, and the
tap1 and offset benches where named. The second met the row.

1 Wider preamplifier
====================

The preamplifier's loads went from 2 kohm to 1.2 kohm and its bias resistor
from 19.2 kohm to 11.5 kohm, so its tails carry 1.67 times the current at
the same drop and its output pole is 1.67 times faster (copy of commit
fe69275, 2026-12-21 16:54 to 17:02 UTC). lane_short at ss_cold gave 12
errors in 256 bits (16 before). tap1 met every row with a kick of 1.21 to
1.40 mV and settling of 20.9 to 23.3 ps at ss_cold, ff, tt and ss_hot, and
offset at ff met every row (residual 2.67 mV, trim reach 4.81 sigma). The
errors fell by a quarter only, so the preamplifier's bandwidth is not the
whole cause. Not taken.

2 Trim searches on the delay line's clock
=========================================

The preamplifier's outputs, written in a rerun of the lane, were the same at
the errors as at the zeros decided rightly, and the even slicer's threshold
moved by tens of millivolts with the edge of a bench clock (design note
11.4). The block runs' trim searches, whose offsets and steps the logic
trains the trims on, now clock the slicers through the slice's own delay
line with its divider and deserialiser load, as the error slicer's search
does (tree of commit 31c32ef, 2026-12-21 18:29 to 18:38 UTC). lane_short at
ss_cold trained the even slicer to code 118 (108 before) and gave no error
in 256 bits. Taken; the runs at the other corners are in design note 11.5.
