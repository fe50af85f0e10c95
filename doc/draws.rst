=====================
Havrix mismatch draws
=====================

This file is written by ``make draws`` (``reports/draws.py``) from its runs and is not
edited by hand. The runs were made in /work/rec/draws by the command below, from
2026-12-21 15:29 to 2026-12-21 16:35 UTC on the tree ac9d446.

::

    python3 reports/draws.py /work/rec/draws --jobs 5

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

=======  ====  =======  =======  ====  ===============  ==============  =============  ===============  ============  =====
Corner   Draw  Pattern  Errors   Bits  Eye height (mV)  Eye width (UI)  Model gap (%)  eout mismatches  eout checked  CPU s
=======  ====  =======  =======  ====  ===============  ==============  =============  ===============  ============  =====
tt       1     PRBS7    0        256   132.5            0.732           2.8            0                31            364
ss_hot   1     PRBS7    0        256   93.5             0.732           9.2            0                25            318
ss_cold  1     PRBS7    0        256   102.1            0.732           3.5            0                15            324
ff       1     PRBS7    0        256   146.8            0.756           2.6            0                31            384
tt       2     PRBS7    0        256   134.7            0.756           6.2            0                28            374
ss_hot   2     PRBS7    0        256   97.5             0.732           12.9           0                25            354
ss_cold  2     PRBS7    0        256   107.4            0.744           6.3            0                17            369
ff       2     PRBS7    0        256   155.0            0.768           6.6            0                31            428
tt       3     PRBS7    0        256   129.6            0.756           6.8            0                27            421
ss_hot   3     PRBS7    0        256   95.9             0.732           11.8           0                15            366
ss_cold  3     PRBS7    0        256   109.6            0.720           5.0            0                19            412
ff       3     PRBS7    0        256   152.1            0.756           6.9            0                32            426
tt       4     PRBS7    0        256   125.1            0.732           2.0            0                32            425
ss_hot   4     PRBS7    0        256   94.4             0.732           9.0            0                31            371
ss_cold  4     PRBS7    0        256   102.4            0.732           2.8            0                32            380
ff       4     PRBS7    0        256   144.6            0.756           3.6            0                32            485
tt       5     PRBS7    0        256   125.0            0.732           22.8           1                18            463
ss_hot   5     PRBS7    0        256   92.7             0.720           23.9           0                25            394
ss_cold  5     PRBS7    0        256   104.2            0.696           19.5           0                23            419
ff       5     PRBS7    0        256   150.4            0.756           16.4           4                32            499
tt       6     PRBS7    0        256   145.8            0.720           3.4            0                29            416
ss_hot   6     PRBS7    0        256   103.5            0.732           10.5           0                27            354
ss_cold  6     PRBS7    0        256   110.6            0.744           5.6            0                18            400
ff       6     PRBS7    0        256   160.2            0.756           5.5            1                22            445
tt       7     PRBS7    0        256   120.7            0.732           10.7           0                22            421
ss_hot   7     PRBS7    0        256   88.8             0.732           13.3           0                27            323
ss_cold  7     PRBS7    stopped
ff       7     PRBS7    0        256   135.7            0.756           12.0           0                29            481
tt       8     PRBS7    0        256   137.9            0.756           5.7            0                32            440
ss_hot   8     PRBS7    0        256   96.5             0.744           16.7           0                32            387
ss_cold  8     PRBS7    0        256   112.0            0.744           4.6            0                32            383
ff       8     PRBS7    0        256   160.9            0.768           5.0            0                32            483
ss_hot   1     PRBS15   0        256   89.8             0.744           12.4           0                26            379
=======  ====  =======  =======  ====  ===============  ==============  =============  ===============  ============  =====

2 Stopped runs
==============

Every run that gave no figures is listed with the cause read from its log.

=======  ====  =======  ======================================================================
Corner   Draw  Pattern  Cause
=======  ====  =======  ======================================================================
ss_cold  7     PRBS7    clock path: the odd slicer's decision was not steady with the pad held
=======  ====  =======  ======================================================================
