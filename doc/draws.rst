=====================
Havrix mismatch draws
=====================

This file is written by ``make draws`` (``reports/draws.py``) from its runs and is not
edited by hand. The runs were made in build/smoke2/draws by the command below, from
2026-12-21 13:27 to 2026-12-21 13:34 UTC on the tree 739d486.

::

    python3 reports/draws.py build/smoke2/draws --jobs 2 --corners tt --draws 1,2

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

======  ====  =======  ======  ====  ===============  ==============  =============  ===============  ============  =====
Corner  Draw  Pattern  Errors  Bits  Eye height (mV)  Eye width (UI)  Model gap (%)  eout mismatches  eout checked  CPU s
======  ====  =======  ======  ====  ===============  ==============  =============  ===============  ============  =====
tt      1     PRBS7    0       256   120.4            0.744           8.6            0                29            362
tt      2     PRBS7    0       256   127.3            0.780           5.0            0                32            373
======  ====  =======  ======  ====  ===============  ==============  =============  ===============  ============  =====

2 Stopped runs
==============

Every run gave its figures.
