======================
Havrix crossed corners
======================

This file is written by ``make crossed`` (``benches/crossed.py``) from its runs and is
not edited by hand. The runs are ``signoff sim`` on the schematic (the netlists of
cells/ in ngspice on the ASAP7 models, no layout), each bench once at each crossing,
in build/rob_x3/crossed, from 2026-12-20 17:06 to 17:30 UTC on the tree 44a72fc-dirty.
Causes and remedies of the failures are kept in the design notes, section
Lane benches, note Crossed corners.

1 Crossings
===========

Each crossing is a locked corner with some of its settings moved to the other end
of the specification's range, as the table gives.

==============  =======  ========================  =================================================
Crossing        Corner   Settings                  Crosses
==============  =======  ========================  =================================================
slow_cold_high  ss_cold  vdd 0.735                 slow process at 0 C with the high supply
fast_hot_low    ff       vdd 0.665, temp 105       fast process at 105 C with the low supply
fast_passives   ss_hot   rscale 0.85, cscale 0.85  fast resistors and capacitors on slow transistors
slow_passives   ff       rscale 1.15, cscale 1.15  slow resistors and capacitors on fast transistors
==============  =======  ========================  =================================================

The benches and the blocks that each is the shortest run of are these.

======  ===========================================================================================  =============================
Bench   Blocks                                                                                       Crossings
======  ===========================================================================================  =============================
ctle    CTLE                                                                                         all
tap1    summers, data slicers and the tap-1 path                                                     all
blocks  termination, reference, bias, strobe receiver, delay line, divider, deserialiser, trim step  all
offset  trim range and residual after trim                                                           slow_cold_high, slow_passives
======  ===========================================================================================  =============================

2 Rows
======

The table holds every row that signoff judged on each run, with its status as
signoff gave it. signoff exits with status 1 when a row is missed. A run that
stopped has no rows and is listed in section 3.

=================================  ======  ============================================================================  ================  =========  ===================================
Where                              Bench   Row                                                                           Limit             Worst      Status
=================================  ======  ============================================================================  ================  =========  ===================================
slow_cold_high                     ctle    CTLE boost at 6 GHz, highest code                                             at least 6 dB     6.6582     met on the schematic
slow_cold_high                     ctle    CTLE boost at 6 GHz, lowest code                                              at most 0 dB      -0.099112  met on the schematic
slow_cold_high temp=105 vdd=0.665  ctle    CTLE boost at 6 GHz, highest code, fast process at 105 C with the low supply  at least 6 dB     5.9455     missed on the schematic
slow_cold_high                     tap1    20 mV resolved and tap-1 settled at the summer                                at most 70 ps     27.425     met on the schematic
slow_cold_high                     blocks  Eye width, short channel, DFE off, model                                      at least 0.55 UI  0.82031    met on the schematic
slow_cold_high                     blocks  Calibration and adaptation time, long channel, model                          at most 40 us     11.584     met on the schematic
slow_cold_high                     blocks  Calibration and adaptation time, short channel, model                         at most 40 us     11.755     met on the schematic
slow_cold_high                     blocks  Timing margin at 1e-12, long channel, model estimate                          at least 0.15 UI  0.098936   missed on the schematic (stretch)
slow_cold_high                     blocks  Input-referred noise assumed by the estimate                                  no limit mV       1.6118     measured on the schematic (stretch)
slow_cold_high                     blocks  Random jitter assumed by the estimate                                         no limit ps       0.5        measured on the schematic (stretch)
slow_cold_high                     offset  Slicer offset after trim, worst of the mismatch run                           at most 8 mV      3.51       met on the schematic
slow_cold_high                     offset  Mismatch samples in the offset run                                            at least 20       20         met on the schematic
slow_cold_high                     offset  Threshold sigma of a one-fin device in the mismatch run                       at least 40 mV    40         met on the schematic
slow_cold_high                     offset  Slicer offset before trim, sigma over the mismatch run                        no limit mV       28.54      measured on the schematic (stretch)
slow_cold_high                     offset  Slicer offset before trim, largest magnitude                                  no limit mV       94.09      measured on the schematic (stretch)
fast_hot_low                       ctle    CTLE boost at 6 GHz, highest code                                             at least 6 dB     5.9899     missed on the schematic
fast_hot_low                       ctle    CTLE boost at 6 GHz, lowest code                                              at most 0 dB      -0.2505    met on the schematic
fast_hot_low temp=105 vdd=0.665    ctle    CTLE boost at 6 GHz, highest code, fast process at 105 C with the low supply  at least 6 dB     5.9899     missed on the schematic
fast_hot_low                       tap1    20 mV resolved and tap-1 settled at the summer                                at most 70 ps     25.532     met on the schematic
fast_hot_low                       blocks  Eye width, short channel, DFE off, model                                      at least 0.55 UI  0.84375    met on the schematic
fast_hot_low                       blocks  Calibration and adaptation time, long channel, model                          at most 40 us     11.584     met on the schematic
fast_hot_low                       blocks  Calibration and adaptation time, short channel, model                         at most 40 us     11.989     met on the schematic
fast_hot_low                       blocks  Timing margin at 1e-12, long channel, model estimate                          at least 0.15 UI  0.078573   missed on the schematic (stretch)
fast_hot_low                       blocks  Input-referred noise assumed by the estimate                                  no limit mV       1.8433     measured on the schematic (stretch)
fast_hot_low                       blocks  Random jitter assumed by the estimate                                         no limit ps       0.5        measured on the schematic (stretch)
fast_passives                      ctle    CTLE boost at 6 GHz, highest code                                             at least 6 dB     5.577      missed on the schematic
fast_passives                      ctle    CTLE boost at 6 GHz, lowest code                                              at most 0 dB      -0.20319   met on the schematic
fast_passives temp=105 vdd=0.665   ctle    CTLE boost at 6 GHz, highest code, fast process at 105 C with the low supply  at least 6 dB     5.577      missed on the schematic
fast_passives                      tap1    20 mV resolved and tap-1 settled at the summer                                at most 70 ps     26.171     met on the schematic
fast_passives                      blocks  Eye width, short channel, DFE off, model                                      at least 0.55 UI  0.84375    met on the schematic
fast_passives                      blocks  Calibration and adaptation time, long channel, model                          at most 40 us     11.477     met on the schematic
fast_passives                      blocks  Calibration and adaptation time, short channel, model                         at most 40 us     11.669     met on the schematic
fast_passives                      blocks  Timing margin at 1e-12, long channel, model estimate                          at least 0.15 UI  0          missed on the schematic (stretch)
fast_passives                      blocks  Input-referred noise assumed by the estimate                                  no limit mV       1.7149     measured on the schematic (stretch)
fast_passives                      blocks  Random jitter assumed by the estimate                                         no limit ps       0.5        measured on the schematic (stretch)
slow_passives                      ctle    CTLE boost at 6 GHz, highest code                                             at least 6 dB     7.7232     met on the schematic
slow_passives                      ctle    CTLE boost at 6 GHz, lowest code                                              at most 0 dB      -0.17036   met on the schematic
slow_passives temp=105 vdd=0.665   ctle    CTLE boost at 6 GHz, highest code, fast process at 105 C with the low supply  at least 6 dB     6.8376     met on the schematic
slow_passives                      tap1    20 mV resolved and tap-1 settled at the summer                                at most 70 ps     82.612     missed on the schematic
slow_passives                      blocks  Eye width, short channel, DFE off, model                                      at least 0.55 UI  0.79688    met on the schematic
slow_passives                      blocks  Calibration and adaptation time, long channel, model                          at most 40 us     11.819     met on the schematic
slow_passives                      blocks  Calibration and adaptation time, short channel, model                         at most 40 us     12.352     met on the schematic
slow_passives                      blocks  Timing margin at 1e-12, long channel, model estimate                          at least 0.15 UI  0.11076    missed on the schematic (stretch)
slow_passives                      blocks  Input-referred noise assumed by the estimate                                  no limit mV       1.9734     measured on the schematic (stretch)
slow_passives                      blocks  Random jitter assumed by the estimate                                         no limit ps       0.5        measured on the schematic (stretch)
slow_passives                      offset  Slicer offset after trim, worst of the mismatch run                           at most 8 mV      11.09      missed on the schematic
slow_passives                      offset  Mismatch samples in the offset run                                            at least 20       20         met on the schematic
slow_passives                      offset  Threshold sigma of a one-fin device in the mismatch run                       at least 40 mV    40         met on the schematic
slow_passives                      offset  Slicer offset before trim, sigma over the mismatch run                        no limit mV       37.52      measured on the schematic (stretch)
slow_passives                      offset  Slicer offset before trim, largest magnitude                                  no limit mV       153.6      measured on the schematic (stretch)
=================================  ======  ============================================================================  ================  =========  ===================================

3 Runs
======

Every run is listed with its exit status and what it printed or why it stopped.

slow_cold_high, ctle
--------------------

Ran through (exit status 1), and signoff printed:

::

    row ctle_boost_max, met on the schematic: 6.65821 dB (at least 6) at slow_cold_high; 3 values from 6.6582 to 6.7265
    row ctle_boost_min, met on the schematic: -0.0991122 dB (at most 0) at slow_cold_high; 3 values from -0.11524 to -0.099112
    row ctle_boost_max_fast_hot_low, missed on the schematic: 5.94545 dB (at least 6) at slow_cold_high temp=105 vdd=0.665; 3 values from 5.9455 to 6.0461, 1 outside

slow_cold_high, tap1
--------------------

Ran through (exit status 0), and signoff printed:

::

    row tap1_settle, met on the schematic: 27.4248 ps (at most 70) at slow_cold_high

slow_cold_high, blocks
----------------------

Ran through (exit status 0), and signoff printed:

::

    row eye_width_short_dfe_off, met on the schematic: 0.820312 UI (at least 0.55) at slow_cold_high
    row training_time_long, met on the schematic: 11.584 us (at most 40) at slow_cold_high
    row training_time_short, met on the schematic: 11.7547 us (at most 40) at slow_cold_high
    row timing_margin, missed on the schematic: 0.0989357 UI (at least 0.15) at slow_cold_high
    row stated_noise, measured on the schematic: 1.61176 mV (no limit) at slow_cold_high
    row stated_jitter, measured on the schematic: 0.5 ps (no limit) at slow_cold_high

slow_cold_high, offset
----------------------

Ran through (exit status 0), and signoff printed:

::

    row offset_residual, met on the schematic: 3.51 mV (at most 8) at slow_cold_high
    row offset_samples, met on the schematic: 20 (at least 20) at slow_cold_high
    row offset_sigma, met on the schematic: 40 mV (at least 40) at slow_cold_high
    row offset_raw_sigma, measured on the schematic: 28.54 mV (no limit) at slow_cold_high
    row offset_raw_max, measured on the schematic: 94.09 mV (no limit) at slow_cold_high

fast_hot_low, ctle
------------------

Ran through (exit status 1), and signoff printed:

::

    row ctle_boost_max, missed on the schematic: 5.98989 dB (at least 6) at fast_hot_low; 3 values from 5.9899 to 6.1591, 1 outside
    row ctle_boost_min, met on the schematic: -0.250497 dB (at most 0) at fast_hot_low; 3 values from -0.26593 to -0.2505
    row ctle_boost_max_fast_hot_low, missed on the schematic: 5.98989 dB (at least 6) at fast_hot_low temp=105 vdd=0.665; 3 values from 5.9899 to 6.1591, 1 outside

fast_hot_low, tap1
------------------

Ran through (exit status 0), and signoff printed:

::

    row tap1_settle, met on the schematic: 25.5321 ps (at most 70) at fast_hot_low

fast_hot_low, blocks
--------------------

Ran through (exit status 0), and signoff printed:

::

    row eye_width_short_dfe_off, met on the schematic: 0.84375 UI (at least 0.55) at fast_hot_low
    row training_time_long, met on the schematic: 11.584 us (at most 40) at fast_hot_low
    row training_time_short, met on the schematic: 11.9893 us (at most 40) at fast_hot_low
    row timing_margin, missed on the schematic: 0.0785731 UI (at least 0.15) at fast_hot_low
    row stated_noise, measured on the schematic: 1.84332 mV (no limit) at fast_hot_low
    row stated_jitter, measured on the schematic: 0.5 ps (no limit) at fast_hot_low

fast_passives, ctle
-------------------

Ran through (exit status 1), and signoff printed:

::

    row ctle_boost_max, missed on the schematic: 5.57705 dB (at least 6) at fast_passives; 3 values from 5.577 to 5.6815, 3 outside
    row ctle_boost_min, met on the schematic: -0.20319 dB (at most 0) at fast_passives; 3 values from -0.22718 to -0.20319
    row ctle_boost_max_fast_hot_low, missed on the schematic: 5.57705 dB (at least 6) at fast_passives temp=105 vdd=0.665; 3 values from 5.577 to 5.6815, 3 outside

fast_passives, tap1
-------------------

Ran through (exit status 0), and signoff printed:

::

    row tap1_settle, met on the schematic: 26.171 ps (at most 70) at fast_passives

fast_passives, blocks
---------------------

Ran through (exit status 0), and signoff printed:

::

    row eye_width_short_dfe_off, met on the schematic: 0.84375 UI (at least 0.55) at fast_passives
    row training_time_long, met on the schematic: 11.4773 us (at most 40) at fast_passives
    row training_time_short, met on the schematic: 11.6693 us (at most 40) at fast_passives
    row timing_margin, missed on the schematic: 0 UI (at least 0.15) at fast_passives
    row stated_noise, measured on the schematic: 1.71489 mV (no limit) at fast_passives
    row stated_jitter, measured on the schematic: 0.5 ps (no limit) at fast_passives

slow_passives, ctle
-------------------

Ran through (exit status 0), and signoff printed:

::

    row ctle_boost_max, met on the schematic: 7.72315 dB (at least 6) at slow_passives; 3 values from 7.7232 to 7.9081
    row ctle_boost_min, met on the schematic: -0.170356 dB (at most 0) at slow_passives; 3 values from -0.18234 to -0.17036
    row ctle_boost_max_fast_hot_low, met on the schematic: 6.83762 dB (at least 6) at slow_passives temp=105 vdd=0.665; 3 values from 6.8376 to 7.1972

slow_passives, tap1
-------------------

Ran through (exit status 1), and signoff printed:

::

    row tap1_settle, missed on the schematic: 82.6115 ps (at most 70) at slow_passives

slow_passives, blocks
---------------------

Ran through (exit status 0), and signoff printed:

::

    row eye_width_short_dfe_off, met on the schematic: 0.796875 UI (at least 0.55) at slow_passives
    row training_time_long, met on the schematic: 11.8187 us (at most 40) at slow_passives
    row training_time_short, met on the schematic: 12.352 us (at most 40) at slow_passives
    row timing_margin, missed on the schematic: 0.110756 UI (at least 0.15) at slow_passives
    row stated_noise, measured on the schematic: 1.97339 mV (no limit) at slow_passives
    row stated_jitter, measured on the schematic: 0.5 ps (no limit) at slow_passives

slow_passives, offset
---------------------

Ran through (exit status 1), and signoff printed:

::

    row offset_residual, missed on the schematic: 11.09 mV (at most 8) at slow_passives
    row offset_samples, met on the schematic: 20 (at least 20) at slow_passives
    row offset_sigma, met on the schematic: 40 mV (at least 40) at slow_passives
    row offset_raw_sigma, measured on the schematic: 37.52 mV (no limit) at slow_passives
    row offset_raw_max, measured on the schematic: 153.6 mV (no limit) at slow_passives
