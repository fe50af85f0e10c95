======================
Havrix crossed corners
======================

This file is written by ``make crossed`` (``reports/crossed.py``) from its runs and is
not edited by hand. The runs are ``signoff sim`` on the schematic (the netlists of
cells/ in ngspice on the ASAP7 models, no layout), each bench once at each crossing,
in ../rec16/crossed, from 2026-12-21 20:18 to 20:36 UTC on the tree 728dfd3.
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

=================================  ======  ==========================================================================================================  ====================================  =========  ===================================
Where                              Bench   Row                                                                                                         Limit                                 Worst      Status
=================================  ======  ==========================================================================================================  ====================================  =========  ===================================
slow_cold_high                     ctle    CTLE boost at 6 GHz, highest code                                                                           at least 6 dB                         7.1722     met on the schematic
slow_cold_high                     ctle    CTLE boost at 6 GHz, lowest code                                                                            at most 0 dB                          -0.034289  met on the schematic
slow_cold_high temp=105 vdd=0.665  ctle    CTLE boost at 6 GHz, highest code, fast process at 105 C with the low supply                                at least 6 dB                         6.4519     met on the schematic
slow_cold_high                     tap1    20 mV resolved and tap-1 settled at the summer                                                              at most 70 ps                         19.796     met on the schematic
slow_cold_high wirefactor=2        tap1    20 mV resolved and tap-1 settled at the summer, doubled wire loads                                          at most 70 ps                         21.894     met on the schematic
slow_cold_high                     tap1    20 mV resolved and tap-1 settled at the summer, at the corners the specification's row leaves out           at most 70 ps                         19.796     met on the schematic
slow_cold_high                     tap1    Largest move of a summer output from 10 ps before its clock's 50 % crossing to the split of its slicer      at most 5 mV                          1.231      met on the schematic
slow_cold_high                     tap1    clk0 rising to the next clk180 rising at the delay line's drivers, input edges one UI apart, worst of four  at least 80.3334, at most 86.3333 ps  84.791     met on the schematic
slow_cold_high                     blocks  Eye width, short channel, DFE off, model                                                                    at least 0.55 UI                      0.8125     met on the schematic
slow_cold_high                     blocks  Calibration and adaptation time, long channel, model                                                        at most 40 us                         16.989     met on the schematic
slow_cold_high                     blocks  Calibration and adaptation time, short channel, model                                                       at most 40 us                         16.539     met on the schematic
slow_cold_high                     blocks  Timing margin at 1e-12, long channel, model estimate                                                        at least 0.15 UI                      0.16309    met on the schematic (stretch)
slow_cold_high                     blocks  Input-referred noise assumed by the estimate                                                                no limit mV                           2.156      measured on the schematic (stretch)
slow_cold_high                     blocks  Random jitter assumed by the estimate                                                                       no limit ps                           1.5785     measured on the schematic (stretch)
slow_cold_high                     blocks  Clock edges with both strobe pads idle at VDD and wck_en low                                                at most 0 edges                       0          met on the schematic
slow_cold_high                     blocks  Clock path supply current with both strobe pads idle at VDD and wck_en low                                  at most 100 uA                        9.0393     met on the schematic
slow_cold_high                     blocks  wck_en rising to the first clk0 edge with the strobe at the pads, later of two starts                       at most 0.6 ns                        0.31965    met on the schematic
slow_cold_high                     blocks  Strobe starts whose word phase differs from the first start's                                               at most 0 starts                      0          met on the schematic
slow_cold_high                     offset  Slicer offset after trim, worst of the mismatch run                                                         at most 8 mV                          4.286      met on the schematic
slow_cold_high                     offset  Mismatch samples in the offset run                                                                          at least 20                           20         met on the schematic
slow_cold_high                     offset  Threshold sigma of a one-fin device in the mismatch run                                                     at least 40 mV                        40         met on the schematic
slow_cold_high                     offset  Slicer offset before trim, sigma over the mismatch run                                                      no limit mV                           31.14      measured on the schematic (stretch)
slow_cold_high                     offset  Slicer offset before trim, largest magnitude                                                                no limit mV                           90.83      measured on the schematic (stretch)
slow_cold_high                     offset  Largest slicer trim step at the summer output, on the slice with no draw                                    at most 2.5 mV                        1.667      met on the schematic
slow_cold_high                     offset  Least slicer trim range, 128 steps each way, over the raw sigma of the offset run                           at least 4.5 sigma                    6.227      met on the schematic
slow_cold_high                     offset  Trims of the offset run that ended at either end of the range                                               at most 0 trims                       0          met on the schematic
fast_hot_low                       ctle    CTLE boost at 6 GHz, highest code                                                                           at least 6 dB                         6.3694     met on the schematic
fast_hot_low                       ctle    CTLE boost at 6 GHz, lowest code                                                                            at most 0 dB                          -0.23698   met on the schematic
fast_hot_low temp=105 vdd=0.665    ctle    CTLE boost at 6 GHz, highest code, fast process at 105 C with the low supply                                at least 6 dB                         6.3694     met on the schematic
fast_hot_low                       tap1    20 mV resolved and tap-1 settled at the summer                                                              at most 70 ps                         21.028     met on the schematic
fast_hot_low wirefactor=2          tap1    20 mV resolved and tap-1 settled at the summer, doubled wire loads                                          at most 70 ps                         23.045     met on the schematic
fast_hot_low                       tap1    20 mV resolved and tap-1 settled at the summer, at the corners the specification's row leaves out           at most 70 ps                         21.028     met on the schematic
fast_hot_low                       tap1    Largest move of a summer output from 10 ps before its clock's 50 % crossing to the split of its slicer      at most 5 mV                          1.9106     met on the schematic
fast_hot_low                       tap1    clk0 rising to the next clk180 rising at the delay line's drivers, input edges one UI apart, worst of four  at least 80.3334, at most 86.3333 ps  83.234     met on the schematic
fast_hot_low                       blocks  Eye width, short channel, DFE off, model                                                                    at least 0.55 UI                      0.82812    met on the schematic
fast_hot_low                       blocks  Calibration and adaptation time, long channel, model                                                        at most 40 us                         16.379     met on the schematic
fast_hot_low                       blocks  Calibration and adaptation time, short channel, model                                                       at most 40 us                         16.461     met on the schematic
fast_hot_low                       blocks  Timing margin at 1e-12, long channel, model estimate                                                        at least 0.15 UI                      0.1686     met on the schematic (stretch)
fast_hot_low                       blocks  Input-referred noise assumed by the estimate                                                                no limit mV                           2.3358     measured on the schematic (stretch)
fast_hot_low                       blocks  Random jitter assumed by the estimate                                                                       no limit ps                           1.3204     measured on the schematic (stretch)
fast_hot_low                       blocks  Clock edges with both strobe pads idle at VDD and wck_en low                                                at most 0 edges                       0          met on the schematic
fast_hot_low                       blocks  Clock path supply current with both strobe pads idle at VDD and wck_en low                                  at most 100 uA                        31.182     met on the schematic
fast_hot_low                       blocks  wck_en rising to the first clk0 edge with the strobe at the pads, later of two starts                       at most 0.6 ns                        0.20566    met on the schematic
fast_hot_low                       blocks  Strobe starts whose word phase differs from the first start's                                               at most 0 starts                      0          met on the schematic
fast_passives                      ctle    CTLE boost at 6 GHz, highest code                                                                           at least 6 dB                         6.2487     met on the schematic
fast_passives                      ctle    CTLE boost at 6 GHz, lowest code                                                                            at most 0 dB                          -0.12355   met on the schematic
fast_passives temp=105 vdd=0.665   ctle    CTLE boost at 6 GHz, highest code, fast process at 105 C with the low supply                                at least 6 dB                         6.2487     met on the schematic
fast_passives                      tap1    20 mV resolved and tap-1 settled at the summer                                                              at most 70 ps                         22.111     met on the schematic
fast_passives wirefactor=2         tap1    20 mV resolved and tap-1 settled at the summer, doubled wire loads                                          at most 70 ps                         24.911     met on the schematic
fast_passives                      tap1    20 mV resolved and tap-1 settled at the summer, at the corners the specification's row leaves out           at most 70 ps                         22.111     met on the schematic
fast_passives                      tap1    Largest move of a summer output from 10 ps before its clock's 50 % crossing to the split of its slicer      at most 5 mV                          1.083      met on the schematic
fast_passives                      tap1    clk0 rising to the next clk180 rising at the delay line's drivers, input edges one UI apart, worst of four  at least 80.3334, at most 86.3333 ps  85.212     met on the schematic
fast_passives                      blocks  Eye width, short channel, DFE off, model                                                                    at least 0.55 UI                      0.8125     met on the schematic
fast_passives                      blocks  Calibration and adaptation time, long channel, model                                                        at most 40 us                         15.992     met on the schematic
fast_passives                      blocks  Calibration and adaptation time, short channel, model                                                       at most 40 us                         15.829     met on the schematic
fast_passives                      blocks  Timing margin at 1e-12, long channel, model estimate                                                        at least 0.15 UI                      0.11547    missed on the schematic (stretch)
fast_passives                      blocks  Input-referred noise assumed by the estimate                                                                no limit mV                           2.222      measured on the schematic (stretch)
fast_passives                      blocks  Random jitter assumed by the estimate                                                                       no limit ps                           1.7978     measured on the schematic (stretch)
fast_passives                      blocks  Clock edges with both strobe pads idle at VDD and wck_en low                                                at most 0 edges                       0          met on the schematic
fast_passives                      blocks  Clock path supply current with both strobe pads idle at VDD and wck_en low                                  at most 100 uA                        19.524     met on the schematic
fast_passives                      blocks  wck_en rising to the first clk0 edge with the strobe at the pads, later of two starts                       at most 0.6 ns                        0.35938    met on the schematic
fast_passives                      blocks  Strobe starts whose word phase differs from the first start's                                               at most 0 starts                      0          met on the schematic
slow_passives                      ctle    CTLE boost at 6 GHz, highest code                                                                           at least 6 dB                         7.4524     met on the schematic
slow_passives                      ctle    CTLE boost at 6 GHz, lowest code                                                                            at most 0 dB                          -0.32582   met on the schematic
slow_passives temp=105 vdd=0.665   ctle    CTLE boost at 6 GHz, highest code, fast process at 105 C with the low supply                                at least 6 dB                         6.5608     met on the schematic
slow_passives                      tap1    20 mV resolved and tap-1 settled at the summer                                                              at most 70 ps                         25.342     met on the schematic
slow_passives wirefactor=2         tap1    20 mV resolved and tap-1 settled at the summer, doubled wire loads                                          at most 70 ps                         27.304     met on the schematic
slow_passives                      tap1    20 mV resolved and tap-1 settled at the summer, at the corners the specification's row leaves out           at most 70 ps                         25.342     met on the schematic
slow_passives                      tap1    Largest move of a summer output from 10 ps before its clock's 50 % crossing to the split of its slicer      at most 5 mV                          3.1683     met on the schematic
slow_passives                      tap1    clk0 rising to the next clk180 rising at the delay line's drivers, input edges one UI apart, worst of four  at least 80.3334, at most 86.3333 ps  81.371     met on the schematic
slow_passives                      blocks  Eye width, short channel, DFE off, model                                                                    at least 0.55 UI                      0.78906    met on the schematic
slow_passives                      blocks  Calibration and adaptation time, long channel, model                                                        at most 40 us                         17.2       met on the schematic
slow_passives                      blocks  Calibration and adaptation time, short channel, model                                                       at most 40 us                         17.149     met on the schematic
slow_passives                      blocks  Timing margin at 1e-12, long channel, model estimate                                                        at least 0.15 UI                      0.19949    met on the schematic (stretch)
slow_passives                      blocks  Input-referred noise assumed by the estimate                                                                no limit mV                           2.4938     measured on the schematic (stretch)
slow_passives                      blocks  Random jitter assumed by the estimate                                                                       no limit ps                           1.0142     measured on the schematic (stretch)
slow_passives                      blocks  Clock edges with both strobe pads idle at VDD and wck_en low                                                at most 0 edges                       0          met on the schematic
slow_passives                      blocks  Clock path supply current with both strobe pads idle at VDD and wck_en low                                  at most 100 uA                        11.384     met on the schematic
slow_passives                      blocks  wck_en rising to the first clk0 edge with the strobe at the pads, later of two starts                       at most 0.6 ns                        0.20562    met on the schematic
slow_passives                      blocks  Strobe starts whose word phase differs from the first start's                                               at most 0 starts                      0          met on the schematic
slow_passives                      offset  Slicer offset after trim, worst of the mismatch run                                                         at most 8 mV                          3.042      met on the schematic
slow_passives                      offset  Mismatch samples in the offset run                                                                          at least 20                           20         met on the schematic
slow_passives                      offset  Threshold sigma of a one-fin device in the mismatch run                                                     at least 40 mV                        40         met on the schematic
slow_passives                      offset  Slicer offset before trim, sigma over the mismatch run                                                      no limit mV                           37.95      measured on the schematic (stretch)
slow_passives                      offset  Slicer offset before trim, largest magnitude                                                                no limit mV                           153.6      measured on the schematic (stretch)
slow_passives                      offset  Largest slicer trim step at the summer output, on the slice with no draw                                    at most 2.5 mV                        1.235      met on the schematic
slow_passives                      offset  Least slicer trim range, 128 steps each way, over the raw sigma of the offset run                           at least 4.5 sigma                    4.063      missed on the schematic
slow_passives                      offset  Trims of the offset run that ended at either end of the range                                               at most 0 trims                       1          missed on the schematic
=================================  ======  ==========================================================================================================  ====================================  =========  ===================================

3 Runs
======

Every run is listed with its exit status and what it printed or why it stopped.

slow_cold_high, ctle
--------------------

Ran through (exit status 0), and signoff printed:

::

    row ctle_boost_max, met on the schematic: 7.17216 dB (at least 6) at slow_cold_high; 3 values from 7.1722 to 7.299
    row ctle_boost_min, met on the schematic: -0.0342886 dB (at most 0) at slow_cold_high; 3 values from -0.094218 to -0.034289
    row ctle_boost_max_fast_hot_low, met on the schematic: 6.45192 dB (at least 6) at slow_cold_high temp=105 vdd=0.665; 3 values from 6.4519 to 6.6013

slow_cold_high, tap1
--------------------

Ran through (exit status 0), and signoff printed:

::

    row tap1_settle, met on the schematic: 19.7958 ps (at most 70) at slow_cold_high
    row tap1_settle_wire2x, met on the schematic: 21.8942 ps (at most 70) at slow_cold_high wirefactor=2
    row tap1_settle_typical_fast, met on the schematic: 19.7958 ps (at most 70) at slow_cold_high
    row tap1_kick, met on the schematic: 1.231 mV (at most 5) at slow_cold_high
    row tap1_clock_spacing, met on the schematic: 84.7913 ps (at least 80.3334, at most 86.3333) at slow_cold_high

slow_cold_high, blocks
----------------------

Ran through (exit status 0), and signoff printed:

::

    row eye_width_short_dfe_off, met on the schematic: 0.8125 UI (at least 0.55) at slow_cold_high
    row training_time_long, met on the schematic: 16.9893 us (at most 40) at slow_cold_high
    row training_time_short, met on the schematic: 16.5387 us (at most 40) at slow_cold_high
    row timing_margin, met on the schematic: 0.163093 UI (at least 0.15) at slow_cold_high
    row stated_noise, measured on the schematic: 2.156 mV (no limit) at slow_cold_high
    row stated_jitter, measured on the schematic: 1.57849 ps (no limit) at slow_cold_high
    row idle_strobe_edges, met on the schematic: 0 edges (at most 0) at slow_cold_high
    row idle_strobe_supply, met on the schematic: 9.03928 uA (at most 100) at slow_cold_high
    row clock_start, met on the schematic: 0.319645 ns (at most 0.6) at slow_cold_high
    row word_phase_restart, met on the schematic: 0 starts (at most 0) at slow_cold_high

slow_cold_high, offset
----------------------

Ran through (exit status 0), and signoff printed:

::

    row offset_residual, met on the schematic: 4.286 mV (at most 8) at slow_cold_high
    row offset_samples, met on the schematic: 20 (at least 20) at slow_cold_high
    row offset_sigma, met on the schematic: 40 mV (at least 40) at slow_cold_high
    row offset_raw_sigma, measured on the schematic: 31.14 mV (no limit) at slow_cold_high
    row offset_raw_max, measured on the schematic: 90.83 mV (no limit) at slow_cold_high
    row offset_trim_step, met on the schematic: 1.667 mV (at most 2.5) at slow_cold_high
    row offset_trim_range, met on the schematic: 6.227 sigma (at least 4.5) at slow_cold_high
    row offset_trims_at_range_end, met on the schematic: 0 trims (at most 0) at slow_cold_high

fast_hot_low, ctle
------------------

Ran through (exit status 0), and signoff printed:

::

    row ctle_boost_max, met on the schematic: 6.36939 dB (at least 6) at fast_hot_low; 3 values from 6.3694 to 6.7118
    row ctle_boost_min, met on the schematic: -0.236977 dB (at most 0) at fast_hot_low; 3 values from -0.28079 to -0.23698
    row ctle_boost_max_fast_hot_low, met on the schematic: 6.36939 dB (at least 6) at fast_hot_low temp=105 vdd=0.665; 3 values from 6.3694 to 6.7118

fast_hot_low, tap1
------------------

Ran through (exit status 0), and signoff printed:

::

    row tap1_settle, met on the schematic: 21.0283 ps (at most 70) at fast_hot_low
    row tap1_settle_wire2x, met on the schematic: 23.0448 ps (at most 70) at fast_hot_low wirefactor=2
    row tap1_settle_typical_fast, met on the schematic: 21.0283 ps (at most 70) at fast_hot_low
    row tap1_kick, met on the schematic: 1.9106 mV (at most 5) at fast_hot_low
    row tap1_clock_spacing, met on the schematic: 83.2338 ps (at least 80.3334, at most 86.3333) at fast_hot_low

fast_hot_low, blocks
--------------------

Ran through (exit status 0), and signoff printed:

::

    row eye_width_short_dfe_off, met on the schematic: 0.828125 UI (at least 0.55) at fast_hot_low
    row training_time_long, met on the schematic: 16.3787 us (at most 40) at fast_hot_low
    row training_time_short, met on the schematic: 16.4613 us (at most 40) at fast_hot_low
    row timing_margin, met on the schematic: 0.168596 UI (at least 0.15) at fast_hot_low
    row stated_noise, measured on the schematic: 2.3358 mV (no limit) at fast_hot_low
    row stated_jitter, measured on the schematic: 1.32037 ps (no limit) at fast_hot_low
    row idle_strobe_edges, met on the schematic: 0 edges (at most 0) at fast_hot_low
    row idle_strobe_supply, met on the schematic: 31.1819 uA (at most 100) at fast_hot_low
    row clock_start, met on the schematic: 0.205658 ns (at most 0.6) at fast_hot_low
    row word_phase_restart, met on the schematic: 0 starts (at most 0) at fast_hot_low

fast_passives, ctle
-------------------

Ran through (exit status 0), and signoff printed:

::

    row ctle_boost_max, met on the schematic: 6.24874 dB (at least 6) at fast_passives; 3 values from 6.2487 to 6.398
    row ctle_boost_min, met on the schematic: -0.12355 dB (at most 0) at fast_passives; 3 values from -0.15566 to -0.12355
    row ctle_boost_max_fast_hot_low, met on the schematic: 6.24874 dB (at least 6) at fast_passives temp=105 vdd=0.665; 3 values from 6.2487 to 6.398

fast_passives, tap1
-------------------

Ran through (exit status 0), and signoff printed:

::

    row tap1_settle, met on the schematic: 22.1112 ps (at most 70) at fast_passives
    row tap1_settle_wire2x, met on the schematic: 24.9106 ps (at most 70) at fast_passives wirefactor=2
    row tap1_settle_typical_fast, met on the schematic: 22.1112 ps (at most 70) at fast_passives
    row tap1_kick, met on the schematic: 1.08295 mV (at most 5) at fast_passives
    row tap1_clock_spacing, met on the schematic: 85.2119 ps (at least 80.3334, at most 86.3333) at fast_passives

fast_passives, blocks
---------------------

Ran through (exit status 0), and signoff printed:

::

    row eye_width_short_dfe_off, met on the schematic: 0.8125 UI (at least 0.55) at fast_passives
    row training_time_long, met on the schematic: 15.992 us (at most 40) at fast_passives
    row training_time_short, met on the schematic: 15.8293 us (at most 40) at fast_passives
    row timing_margin, missed on the schematic: 0.115475 UI (at least 0.15) at fast_passives
    row stated_noise, measured on the schematic: 2.22196 mV (no limit) at fast_passives
    row stated_jitter, measured on the schematic: 1.79781 ps (no limit) at fast_passives
    row idle_strobe_edges, met on the schematic: 0 edges (at most 0) at fast_passives
    row idle_strobe_supply, met on the schematic: 19.5241 uA (at most 100) at fast_passives
    row clock_start, met on the schematic: 0.359377 ns (at most 0.6) at fast_passives
    row word_phase_restart, met on the schematic: 0 starts (at most 0) at fast_passives

slow_passives, ctle
-------------------

Ran through (exit status 0), and signoff printed:

::

    row ctle_boost_max, met on the schematic: 7.45244 dB (at least 6) at slow_passives; 3 values from 7.4524 to 7.8759
    row ctle_boost_min, met on the schematic: -0.32582 dB (at most 0) at slow_passives; 3 values from -0.51212 to -0.32582
    row ctle_boost_max_fast_hot_low, met on the schematic: 6.5608 dB (at least 6) at slow_passives temp=105 vdd=0.665; 3 values from 6.5608 to 7.1734

slow_passives, tap1
-------------------

Ran through (exit status 0), and signoff printed:

::

    row tap1_settle, met on the schematic: 25.3423 ps (at most 70) at slow_passives
    row tap1_settle_wire2x, met on the schematic: 27.304 ps (at most 70) at slow_passives wirefactor=2
    row tap1_settle_typical_fast, met on the schematic: 25.3423 ps (at most 70) at slow_passives
    row tap1_kick, met on the schematic: 3.16834 mV (at most 5) at slow_passives
    row tap1_clock_spacing, met on the schematic: 81.3713 ps (at least 80.3334, at most 86.3333) at slow_passives

slow_passives, blocks
---------------------

Ran through (exit status 0), and signoff printed:

::

    row eye_width_short_dfe_off, met on the schematic: 0.789062 UI (at least 0.55) at slow_passives
    row training_time_long, met on the schematic: 17.2 us (at most 40) at slow_passives
    row training_time_short, met on the schematic: 17.1493 us (at most 40) at slow_passives
    row timing_margin, met on the schematic: 0.199489 UI (at least 0.15) at slow_passives
    row stated_noise, measured on the schematic: 2.49379 mV (no limit) at slow_passives
    row stated_jitter, measured on the schematic: 1.0142 ps (no limit) at slow_passives
    row idle_strobe_edges, met on the schematic: 0 edges (at most 0) at slow_passives
    row idle_strobe_supply, met on the schematic: 11.3842 uA (at most 100) at slow_passives
    row clock_start, met on the schematic: 0.205616 ns (at most 0.6) at slow_passives
    row word_phase_restart, met on the schematic: 0 starts (at most 0) at slow_passives

slow_passives, offset
---------------------

Ran through (exit status 1), and signoff printed:

::

    row offset_residual, met on the schematic: 3.042 mV (at most 8) at slow_passives
    row offset_samples, met on the schematic: 20 (at least 20) at slow_passives
    row offset_sigma, met on the schematic: 40 mV (at least 40) at slow_passives
    row offset_raw_sigma, measured on the schematic: 37.95 mV (no limit) at slow_passives
    row offset_raw_max, measured on the schematic: 153.6 mV (no limit) at slow_passives
    row offset_trim_step, met on the schematic: 1.235 mV (at most 2.5) at slow_passives
    row offset_trim_range, missed on the schematic: 4.063 sigma (at least 4.5) at slow_passives
    row offset_trims_at_range_end, missed on the schematic: 1 trims (at most 0) at slow_passives
