==============================================
Attempts: CTLE top code at the crossed corners
==============================================

The project row ``ctle_boost_max_fast_hot_low`` holds the CTLE's highest code
to at least 6 dB of boost at 6 GHz at ff with 0.665 V and 105 C. The cell of
this design gives 5.61 dB there and 5.42 dB at ss_hot with rscale and cscale
0.85 (``make crossed``, 2026-12-20, schematic). Each attempt below was made
on a copy of ``cells/ctle.sp`` and run with the ``ctle`` bench at the four
locked corners and at the crossings (single-bench ``signoff sim`` runs of
2026-12-20, schematic). The step limit of 1.5 dB applies at tt.

1 Reweighted branches
=====================

The boost switches were made three times wider, because their on-resistance
at ss, 105 C and 0.665 V took much of the top code, and the boost capacitors
were doubled. Code 7 reached 6.0 dB at fast_passives, but the step from code
3 to code 4 at tt grew to 1.59 dB. With the three branch weights solved for
1.47 dB steps at tt, code 7 at fast_passives fell to 5.76 dB, and to 5.81 dB
with the capacitors doubled again. Cause: the boost in dB flattens as the
branch conductance grows, so three binary branches trade the top code
against the steps at tt.

2 Larger degeneration
=====================

With the reweighted branches of attempt 1, the degeneration resistor was
raised from 520 ohm to 560 and 600 ohm. Code 7 at fast_passives reached 5.92
and 6.04 dB, for 0.5 and 0.9 dB less DC gain from the pad to the summer and
still a 1.59 dB step at tt at 600 ohm. Cause: more degeneration lifts every
code together, so it buys the top code with the slow-corner eye's gain and
the tt step.

3 Decoded fourth branch
=======================

A fourth branch of 90 fF and 1 kohm, switched through two series devices on
``ctle_code2`` and ``ctle_code1`` so that it is on for codes 6 and 7 only,
was added to the wider switches and doubled capacitors. It needs no port or
logic change. Code 7 gave 6.30 dB at fast_hot_low, 6.26 dB at fast_passives
and 6.57 to 7.04 dB at the locked corners, code 0 at most -0.05 dB, and every
step at tt under 1.5 dB, with the DC gain and the saturation margins
unchanged. A lane run at ss_hot with it gave no error in 256 bits and an eye
of 93.0 mV. It was not taken into the design in this round: its two devices
moved the lane's fixed mismatch draw on every later device, and with that
draw the lane at ss_cold first stopped on a late clock start (design note
6.18) and the lane at ff then stopped in its long-channel clock
deck on unsteady even-slicer decisions (design note 6.19), whose cause is not
found. The branch waits for that clock-deck fault to be understood.

4 Taken into the design
=======================

The decoded fourth branch of attempt 3 was taken into ``cells/ctle.sp`` with
new sizes (design note 4.15): 200 fF and 950 ohm, switched by two devices of
120 fins, with the three binary branches reweighted around it (switches of
30, 55 and 110 fins, capacitors of 62, 105 and 220 fF) for steps of at most
1.46 dB at tt. Every boost switch node also has a 1 Mohm bleed to source_ref,
which the operating point needs at ss_cold (design note 4.16). Code 7 gives
6.37 dB at fast_hot_low, 6.25 dB at fast_passives and 6.64 to 7.16 dB at the
locked corners, and code 0 at most -0.03 dB (single-bench ``signoff sim`` runs
of 2026-12-21 on commit c121c98, schematic). The row
``ctle_boost_max_fast_hot_low`` is met and has left the open list, and so has
the fast_passives crossing.

The lane's mismatch draw still follows netlist order in this design, so the
branch's two devices move every later draw, as in attempt 3. The lane at
ss_hot with it gave no error in 256 bits and an eye of 93.7 mV, but missed
the error-bit check (design note 4.15), which held with every other device's
draw kept. The lanes at ss_cold and ff, which stopped on attempt 3's draw,
were not run.
