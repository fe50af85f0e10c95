=================================================================
Attempts: short-channel errors at ss_cold after the preamplifiers
=================================================================

The row ``prbs_short`` (no error in 256 bits through the short channel in
short-channel mode) is missed at ss_cold with 16 errors, all on the even
half, since the data slicers took their preamplifiers (design notes 5.7 and
11.4; clean-clone CI run of commit 31c5d4d, 2026-12-21 15:38 UTC,
schematic). The tree before the preamplifiers gave no error there. Each
attempt is a copy of ``cells/slicer.sp`` run with ``signoff sim`` of
``lane_short`` at ss_cold, and the tap1 and offset benches where named.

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
whole cause. Not taken. The next attempts are the trim and level searches
of the block runs clocked through the slice's own delay line, as the error
slicer's search is (note 3.23), and the preamplifier's offset and gain at
the summer common mode of short-channel mode, where the taps carry no
current.
