=====================
Havrix mismatch draws
=====================

This file is written by ``make draws`` (``reports/draws.py``) from its runs and is not
edited by hand. The runs were made in ../rec16/draws by the command below, from
2026-12-21 20:18 to 2026-12-21 20:58 UTC on the tree 728dfd3.

::

    python3 reports/draws.py ../rec16/draws --jobs 6

Each run is ``signoff sim`` of the whole lane on the schematic (the netlists of cells/
in ngspice on the ASAP7 models, no layout) at one corner and one fixed mismatch draw,
with PRBS7 on the victim unless the table names another pattern. Draw 1 is the lane
bench's own and draw 2 that of lane_draw2. Causes and remedies of failures are kept in
the design notes, section Lane benches.

1 Runs
======

The table gives each run's figures as the lane bench printed them. Eye height and
width are at the summer output on the long channel, the model gap is the model's eye
height against the transistors', and the eout columns count the error bits unlike
the error slicer's measured threshold at their own bit and the error bits checked.
CPU s is the run's own figure with its block runs.

=======  ====  =======  ======  ====  ===============  ==============  =============  ===============  ============  =====
Corner   Draw  Pattern  Errors  Bits  Eye height (mV)  Eye width (UI)  Model gap (%)  eout mismatches  eout checked  CPU s
=======  ====  =======  ======  ====  ===============  ==============  =============  ===============  ============  =====
tt       1     PRBS7    0       256   132.5            0.720           2.8            0                31            577
ss_hot   1     PRBS7    0       256   94.9             0.744           4.8            0                23            493
ss_cold  1     PRBS7    0       256   102.1            0.732           3.6            0                32            522
ff       1     PRBS7    0       256   146.8            0.756           2.4            0                32            571
tt       2     PRBS7    0       256   134.7            0.756           6.4            0                32            538
ss_hot   2     PRBS7    0       256   97.5             0.744           12.9           0                31            480
ss_cold  2     PRBS7    0       256   107.4            0.744           6.6            0                24            508
ff       2     PRBS7    0       256   155.0            0.768           7.6            0                32            534
tt       3     PRBS7    0       256   130.9            0.744           5.5            0                31            509
ss_hot   3     PRBS7    0       256   95.9             0.744           11.8           0                17            447
ss_cold  3     PRBS7    0       256   109.6            0.720           4.8            0                17            501
ff       3     PRBS7    0       256   152.1            0.768           6.1            0                32            556
tt       4     PRBS7    0       256   124.2            0.756           5.3            1                30            390
ss_hot   4     PRBS7    0       256   94.4             0.732           9.0            1                16            388
ss_cold  4     PRBS7    0       256   102.8            0.732           2.1            0                17            380
ff       4     PRBS7    0       256   144.7            0.756           4.3            1                19            439
tt       5     PRBS7    0       256   125.0            0.732           22.6           0                32            402
ss_hot   5     PRBS7    0       256   92.7             0.720           24.0           5                26            336
ss_cold  5     PRBS7    0       256   104.2            0.720           19.4           6                27            330
ff       5     PRBS7    0       256   150.4            0.756           16.4           3                32            353
tt       6     PRBS7    0       256   145.8            0.720           3.6            0                19            333
ss_hot   6     PRBS7    0       256   103.4            0.732           10.1           0                26            281
ss_cold  6     PRBS7    0       256   110.7            0.744           5.5            0                19            313
ff       6     PRBS7    0       256   162.9            0.768           5.3            2                29            346
tt       7     PRBS7    0       256   120.7            0.720           11.1           0                20            298
ss_hot   7     PRBS7    0       256   88.7             0.720           16.7           0                27            254
ss_cold  7     PRBS7    0       256   93.4             0.720           10.1           0                29            261
ff       7     PRBS7    0       256   135.8            0.744           12.3           0                32            319
tt       8     PRBS7    0       256   137.9            0.756           5.6            0                19            334
ss_hot   8     PRBS7    0       256   98.9             0.744           11.4           0                15            270
ss_cold  8     PRBS7    0       256   112.7            0.756           1.9            0                22            295
ff       8     PRBS7    0       256   160.9            0.768           4.9            0                32            325
ss_hot   1     PRBS15   0       256   92.5             0.756           8.6            0                24            291
=======  ====  =======  ======  ====  ===============  ==============  =============  ===============  ============  =====

2 Stopped runs
==============

Every run gave its figures.
