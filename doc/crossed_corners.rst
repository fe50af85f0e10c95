======================
Havrix crossed corners
======================

This file is written by ``make crossed`` (``reports/crossed.py``) from its runs and is
not edited by hand. The runs are ``signoff sim`` on the schematic (the netlists of
cells/ in ngspice on the ASAP7 models, no layout), each bench once at each crossing,
in build/final/crossed, from 2026-12-20 18:09 to 18:23 UTC on the tree 5702f41.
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

=================================  ======  =================================================================================  ==================  =========  ===================================
Where                              Bench   Row                                                                                Limit               Worst      Status
=================================  ======  =================================================================================  ==================  =========  ===================================
slow_cold_high                     ctle    CTLE boost at 6 GHz, highest code                                                  at least 6 dB       6.4487     met on the schematic
slow_cold_high                     ctle    CTLE boost at 6 GHz, lowest code                                                   at most 0 dB        -0.045387  met on the schematic
slow_cold_high temp=105 vdd=0.665  ctle    CTLE boost at 6 GHz, highest code, fast process at 105 C with the low supply       at least 6 dB       5.7359     missed on the schematic
slow_cold_high                     tap1    20 mV resolved and tap-1 settled at the summer                                     at most 70 ps       26.37      met on the schematic
                                   blocks  Eye width, short channel, DFE off, model                                           at least 0.55 UI               not measured
                                   blocks  Calibration and adaptation time, long channel, model                               at most 40 us                  not measured
                                   blocks  Calibration and adaptation time, short channel, model                              at most 40 us                  not measured
                                   blocks  Timing margin at 1e-12, long channel, model estimate                               at least 0.15 UI               not measured (stretch)
                                   blocks  Input-referred noise assumed by the estimate                                       no limit mV                    not measured (stretch)
                                   blocks  Random jitter assumed by the estimate                                              no limit ps                    not measured (stretch)
                                   blocks  Clock edges with both strobe pads idle at VDD and wck_en low                       at most 0 edges                not measured
                                   blocks  Clock path supply current with both strobe pads idle at VDD and wck_en low         at most 100 uA                 not measured
slow_cold_high                     offset  Slicer offset after trim, worst of the mismatch run                                at most 8 mV        3.049      met on the schematic
slow_cold_high                     offset  Mismatch samples in the offset run                                                 at least 20         20         met on the schematic
slow_cold_high                     offset  Threshold sigma of a one-fin device in the mismatch run                            at least 40 mV      40         met on the schematic
slow_cold_high                     offset  Slicer offset before trim, sigma over the mismatch run                             no limit mV         28.33      measured on the schematic (stretch)
slow_cold_high                     offset  Slicer offset before trim, largest magnitude                                       no limit mV         76.43      measured on the schematic (stretch)
slow_cold_high                     offset  Largest slicer trim step at the summer output, on the slice with no draw           at most 2.5 mV      1.786      met on the schematic
slow_cold_high                     offset  Least slicer trim range, 128 steps each way, over the raw sigma of the offset run  at least 4.5 sigma  6.454      met on the schematic
slow_cold_high                     offset  Trims of the offset run that ended at either end of the range                      at most 0 trims     0          met on the schematic
fast_hot_low                       ctle    CTLE boost at 6 GHz, highest code                                                  at least 6 dB       5.6146     missed on the schematic
fast_hot_low                       ctle    CTLE boost at 6 GHz, lowest code                                                   at most 0 dB        -0.24656   met on the schematic
fast_hot_low temp=105 vdd=0.665    ctle    CTLE boost at 6 GHz, highest code, fast process at 105 C with the low supply       at least 6 dB       5.6146     missed on the schematic
fast_hot_low                       tap1    20 mV resolved and tap-1 settled at the summer                                     at most 70 ps       23.848     met on the schematic
fast_hot_low                       blocks  Eye width, short channel, DFE off, model                                           at least 0.55 UI    0.8125     met on the schematic
fast_hot_low                       blocks  Calibration and adaptation time, long channel, model                               at most 40 us       15.828     met on the schematic
fast_hot_low                       blocks  Calibration and adaptation time, short channel, model                              at most 40 us       15.977     met on the schematic
fast_hot_low                       blocks  Timing margin at 1e-12, long channel, model estimate                               at least 0.15 UI    0.085563   missed on the schematic (stretch)
fast_hot_low                       blocks  Input-referred noise assumed by the estimate                                       no limit mV         2.3032     measured on the schematic (stretch)
fast_hot_low                       blocks  Random jitter assumed by the estimate                                              no limit ps         1.242      measured on the schematic (stretch)
fast_hot_low                       blocks  Clock edges with both strobe pads idle at VDD and wck_en low                       at most 0 edges     4          missed on the schematic
fast_hot_low                       blocks  Clock path supply current with both strobe pads idle at VDD and wck_en low         at most 100 uA      100.55     missed on the schematic
fast_passives                      ctle    CTLE boost at 6 GHz, highest code                                                  at least 6 dB       5.4197     missed on the schematic
fast_passives                      ctle    CTLE boost at 6 GHz, lowest code                                                   at most 0 dB        -0.13283   met on the schematic
fast_passives temp=105 vdd=0.665   ctle    CTLE boost at 6 GHz, highest code, fast process at 105 C with the low supply       at least 6 dB       5.4197     missed on the schematic
fast_passives                      tap1    20 mV resolved and tap-1 settled at the summer                                     at most 70 ps       26.289     met on the schematic
fast_passives                      blocks  Eye width, short channel, DFE off, model                                           at least 0.55 UI    0.82031    met on the schematic
fast_passives                      blocks  Calibration and adaptation time, long channel, model                               at most 40 us       15.743     met on the schematic
fast_passives                      blocks  Calibration and adaptation time, short channel, model                              at most 40 us       15.913     met on the schematic
fast_passives                      blocks  Timing margin at 1e-12, long channel, model estimate                               at least 0.15 UI    0.028465   missed on the schematic (stretch)
fast_passives                      blocks  Input-referred noise assumed by the estimate                                       no limit mV         2.1873     measured on the schematic (stretch)
fast_passives                      blocks  Random jitter assumed by the estimate                                              no limit ps         1.8854     measured on the schematic (stretch)
fast_passives                      blocks  Clock edges with both strobe pads idle at VDD and wck_en low                       at most 0 edges     0          met on the schematic
fast_passives                      blocks  Clock path supply current with both strobe pads idle at VDD and wck_en low         at most 100 uA      43.452     met on the schematic
slow_passives                      ctle    CTLE boost at 6 GHz, highest code                                                  at least 6 dB       7.0306     met on the schematic
slow_passives                      ctle    CTLE boost at 6 GHz, lowest code                                                   at most 0 dB        -0.33614   met on the schematic
slow_passives temp=105 vdd=0.665   ctle    CTLE boost at 6 GHz, highest code, fast process at 105 C with the low supply       at least 6 dB       6.1591     met on the schematic
                                   tap1    20 mV resolved and tap-1 settled at the summer                                     at most 70 ps                  not measured
                                   blocks  Eye width, short channel, DFE off, model                                           at least 0.55 UI               not measured
                                   blocks  Calibration and adaptation time, long channel, model                               at most 40 us                  not measured
                                   blocks  Calibration and adaptation time, short channel, model                              at most 40 us                  not measured
                                   blocks  Timing margin at 1e-12, long channel, model estimate                               at least 0.15 UI               not measured (stretch)
                                   blocks  Input-referred noise assumed by the estimate                                       no limit mV                    not measured (stretch)
                                   blocks  Random jitter assumed by the estimate                                              no limit ps                    not measured (stretch)
                                   blocks  Clock edges with both strobe pads idle at VDD and wck_en low                       at most 0 edges                not measured
                                   blocks  Clock path supply current with both strobe pads idle at VDD and wck_en low         at most 100 uA                 not measured
slow_passives                      offset  Slicer offset after trim, worst of the mismatch run                                at most 8 mV        8.333      missed on the schematic
slow_passives                      offset  Mismatch samples in the offset run                                                 at least 20         20         met on the schematic
slow_passives                      offset  Threshold sigma of a one-fin device in the mismatch run                            at least 40 mV      40         met on the schematic
slow_passives                      offset  Slicer offset before trim, sigma over the mismatch run                             no limit mV         32.97      measured on the schematic (stretch)
slow_passives                      offset  Slicer offset before trim, largest magnitude                                       no limit mV         89.58      measured on the schematic (stretch)
slow_passives                      offset  Largest slicer trim step at the summer output, on the slice with no draw           at most 2.5 mV      1.786      met on the schematic
slow_passives                      offset  Least slicer trim range, 128 steps each way, over the raw sigma of the offset run  at least 4.5 sigma  5.392      met on the schematic
slow_passives                      offset  Trims of the offset run that ended at either end of the range                      at most 0 trims     0          met on the schematic
=================================  ======  =================================================================================  ==================  =========  ===================================

3 Runs
======

Every run is listed with its exit status and what it printed or why it stopped.

slow_cold_high, ctle
--------------------

Ran through (exit status 1), and signoff printed:

::

    row ctle_boost_max, met on the schematic: 6.44873 dB (at least 6) at slow_cold_high; 3 values from 6.4487 to 6.5463
    row ctle_boost_min, met on the schematic: -0.0453874 dB (at most 0) at slow_cold_high; 3 values from -0.10455 to -0.045387
    row ctle_boost_max_fast_hot_low, missed on the schematic: 5.73594 dB (at least 6) at slow_cold_high temp=105 vdd=0.665; 3 values from 5.7359 to 5.8404, 3 outside

slow_cold_high, tap1
--------------------

Ran through (exit status 0), and signoff printed:

::

    row tap1_settle, met on the schematic: 26.3705 ps (at most 70) at slow_cold_high

slow_cold_high, blocks
----------------------

Ran through (exit status 1), and signoff printed:

::

    row eye_width_short_dfe_off, not measured: 1 of 1 runs gave no value: at slow_cold_high, the command of bench blocks exited with 1: # trim searches: -175 mV {'even': 97, 'odd': 59, 'error': 116}, +0 mV {'even': 145, 'odd': 149, 'error': 151}, +175 mV {'even': 178, 'odd': 255, 'error': 174}; see build/final/crossed/slow_cold_high_blocks/spec/blocks/slow_cold_high/command.log
    row training_time_long, not measured: 1 of 1 runs gave no value: at slow_cold_high, the command of bench blocks exited with 1: # trim searches: -175 mV {'even': 97, 'odd': 59, 'error': 116}, +0 mV {'even': 145, 'odd': 149, 'error': 151}, +175 mV {'even': 178, 'odd': 255, 'error': 174}; see build/final/crossed/slow_cold_high_blocks/spec/blocks/slow_cold_high/command.log
    row training_time_short, not measured: 1 of 1 runs gave no value: at slow_cold_high, the command of bench blocks exited with 1: # trim searches: -175 mV {'even': 97, 'odd': 59, 'error': 116}, +0 mV {'even': 145, 'odd': 149, 'error': 151}, +175 mV {'even': 178, 'odd': 255, 'error': 174}; see build/final/crossed/slow_cold_high_blocks/spec/blocks/slow_cold_high/command.log
    row timing_margin, not measured: 1 of 1 runs gave no value: at slow_cold_high, the command of bench blocks exited with 1: # trim searches: -175 mV {'even': 97, 'odd': 59, 'error': 116}, +0 mV {'even': 145, 'odd': 149, 'error': 151}, +175 mV {'even': 178, 'odd': 255, 'error': 174}; see build/final/crossed/slow_cold_high_blocks/spec/blocks/slow_cold_high/command.log
    row stated_noise, not measured: 1 of 1 runs gave no value: at slow_cold_high, the command of bench blocks exited with 1: # trim searches: -175 mV {'even': 97, 'odd': 59, 'error': 116}, +0 mV {'even': 145, 'odd': 149, 'error': 151}, +175 mV {'even': 178, 'odd': 255, 'error': 174}; see build/final/crossed/slow_cold_high_blocks/spec/blocks/slow_cold_high/command.log
    row stated_jitter, not measured: 1 of 1 runs gave no value: at slow_cold_high, the command of bench blocks exited with 1: # trim searches: -175 mV {'even': 97, 'odd': 59, 'error': 116}, +0 mV {'even': 145, 'odd': 149, 'error': 151}, +175 mV {'even': 178, 'odd': 255, 'error': 174}; see build/final/crossed/slow_cold_high_blocks/spec/blocks/slow_cold_high/command.log
    row idle_strobe_edges, not measured: 1 of 1 runs gave no value: at slow_cold_high, the command of bench blocks exited with 1: # trim searches: -175 mV {'even': 97, 'odd': 59, 'error': 116}, +0 mV {'even': 145, 'odd': 149, 'error': 151}, +175 mV {'even': 178, 'odd': 255, 'error': 174}; see build/final/crossed/slow_cold_high_blocks/spec/blocks/slow_cold_high/command.log
    row idle_strobe_supply, not measured: 1 of 1 runs gave no value: at slow_cold_high, the command of bench blocks exited with 1: # trim searches: -175 mV {'even': 97, 'odd': 59, 'error': 116}, +0 mV {'even': 145, 'odd': 149, 'error': 151}, +175 mV {'even': 178, 'odd': 255, 'error': 174}; see build/final/crossed/slow_cold_high_blocks/spec/blocks/slow_cold_high/command.log

slow_cold_high, offset
----------------------

Ran through (exit status 0), and signoff printed:

::

    row offset_residual, met on the schematic: 3.049 mV (at most 8) at slow_cold_high
    row offset_samples, met on the schematic: 20 (at least 20) at slow_cold_high
    row offset_sigma, met on the schematic: 40 mV (at least 40) at slow_cold_high
    row offset_raw_sigma, measured on the schematic: 28.33 mV (no limit) at slow_cold_high
    row offset_raw_max, measured on the schematic: 76.43 mV (no limit) at slow_cold_high
    row offset_trim_step, met on the schematic: 1.786 mV (at most 2.5) at slow_cold_high
    row offset_trim_range, met on the schematic: 6.454 sigma (at least 4.5) at slow_cold_high
    row offset_trims_at_range_end, met on the schematic: 0 trims (at most 0) at slow_cold_high

fast_hot_low, ctle
------------------

Ran through (exit status 1), and signoff printed:

::

    row ctle_boost_max, missed on the schematic: 5.6146 dB (at least 6) at fast_hot_low; 3 values from 5.6146 to 5.8614, 3 outside
    row ctle_boost_min, met on the schematic: -0.24656 dB (at most 0) at fast_hot_low; 3 values from -0.28734 to -0.24656
    row ctle_boost_max_fast_hot_low, missed on the schematic: 5.6146 dB (at least 6) at fast_hot_low temp=105 vdd=0.665; 3 values from 5.6146 to 5.8614, 3 outside

fast_hot_low, tap1
------------------

Ran through (exit status 0), and signoff printed:

::

    row tap1_settle, met on the schematic: 23.8482 ps (at most 70) at fast_hot_low

fast_hot_low, blocks
--------------------

Ran through (exit status 1), and signoff printed:

::

    row eye_width_short_dfe_off, met on the schematic: 0.8125 UI (at least 0.55) at fast_hot_low
    row training_time_long, met on the schematic: 15.828 us (at most 40) at fast_hot_low
    row training_time_short, met on the schematic: 15.9773 us (at most 40) at fast_hot_low
    row timing_margin, missed on the schematic: 0.0855629 UI (at least 0.15) at fast_hot_low
    row stated_noise, measured on the schematic: 2.30315 mV (no limit) at fast_hot_low
    row stated_jitter, measured on the schematic: 1.24201 ps (no limit) at fast_hot_low
    row idle_strobe_edges, missed on the schematic: 4 edges (at most 0) at fast_hot_low
    row idle_strobe_supply, missed on the schematic: 100.554 uA (at most 100) at fast_hot_low

fast_passives, ctle
-------------------

Ran through (exit status 1), and signoff printed:

::

    row ctle_boost_max, missed on the schematic: 5.41968 dB (at least 6) at fast_passives; 3 values from 5.4197 to 5.5166, 3 outside
    row ctle_boost_min, met on the schematic: -0.132828 dB (at most 0) at fast_passives; 3 values from -0.16352 to -0.13283
    row ctle_boost_max_fast_hot_low, missed on the schematic: 5.41968 dB (at least 6) at fast_passives temp=105 vdd=0.665; 3 values from 5.4197 to 5.5166, 3 outside

fast_passives, tap1
-------------------

Ran through (exit status 0), and signoff printed:

::

    row tap1_settle, met on the schematic: 26.2894 ps (at most 70) at fast_passives

fast_passives, blocks
---------------------

Ran through (exit status 0), and signoff printed:

::

    row eye_width_short_dfe_off, met on the schematic: 0.820312 UI (at least 0.55) at fast_passives
    row training_time_long, met on the schematic: 15.7427 us (at most 40) at fast_passives
    row training_time_short, met on the schematic: 15.9133 us (at most 40) at fast_passives
    row timing_margin, missed on the schematic: 0.0284645 UI (at least 0.15) at fast_passives
    row stated_noise, measured on the schematic: 2.18729 mV (no limit) at fast_passives
    row stated_jitter, measured on the schematic: 1.88538 ps (no limit) at fast_passives
    row idle_strobe_edges, met on the schematic: 0 edges (at most 0) at fast_passives
    row idle_strobe_supply, met on the schematic: 43.4521 uA (at most 100) at fast_passives

slow_passives, ctle
-------------------

Ran through (exit status 0), and signoff printed:

::

    row ctle_boost_max, met on the schematic: 7.03059 dB (at least 6) at slow_passives; 3 values from 7.0306 to 7.3888
    row ctle_boost_min, met on the schematic: -0.336135 dB (at most 0) at slow_passives; 3 values from -0.51363 to -0.33614
    row ctle_boost_max_fast_hot_low, met on the schematic: 6.15908 dB (at least 6) at slow_passives temp=105 vdd=0.665; 3 values from 6.1591 to 6.64

slow_passives, tap1
-------------------

Ran through (exit status 1), and signoff printed:

::

    row tap1_settle, not measured: 1 of 1 runs gave no value: at slow_passives, ngspice: exit code 1; see build/final/crossed/slow_passives_tap1/spec/tap1/slow_passives/run.log

slow_passives, blocks
---------------------

Ran through (exit status 1), and signoff printed:

::

    row eye_width_short_dfe_off, not measured: 1 of 1 runs gave no value: at slow_passives, the command of bench blocks exited with 1: lane.py failed: tap1: ngspice exited with 1; see build/final/crossed/slow_passives_blocks/spec/blocks/slow_passives/command.log
    row training_time_long, not measured: 1 of 1 runs gave no value: at slow_passives, the command of bench blocks exited with 1: lane.py failed: tap1: ngspice exited with 1; see build/final/crossed/slow_passives_blocks/spec/blocks/slow_passives/command.log
    row training_time_short, not measured: 1 of 1 runs gave no value: at slow_passives, the command of bench blocks exited with 1: lane.py failed: tap1: ngspice exited with 1; see build/final/crossed/slow_passives_blocks/spec/blocks/slow_passives/command.log
    row timing_margin, not measured: 1 of 1 runs gave no value: at slow_passives, the command of bench blocks exited with 1: lane.py failed: tap1: ngspice exited with 1; see build/final/crossed/slow_passives_blocks/spec/blocks/slow_passives/command.log
    row stated_noise, not measured: 1 of 1 runs gave no value: at slow_passives, the command of bench blocks exited with 1: lane.py failed: tap1: ngspice exited with 1; see build/final/crossed/slow_passives_blocks/spec/blocks/slow_passives/command.log
    row stated_jitter, not measured: 1 of 1 runs gave no value: at slow_passives, the command of bench blocks exited with 1: lane.py failed: tap1: ngspice exited with 1; see build/final/crossed/slow_passives_blocks/spec/blocks/slow_passives/command.log
    row idle_strobe_edges, not measured: 1 of 1 runs gave no value: at slow_passives, the command of bench blocks exited with 1: lane.py failed: tap1: ngspice exited with 1; see build/final/crossed/slow_passives_blocks/spec/blocks/slow_passives/command.log
    row idle_strobe_supply, not measured: 1 of 1 runs gave no value: at slow_passives, the command of bench blocks exited with 1: lane.py failed: tap1: ngspice exited with 1; see build/final/crossed/slow_passives_blocks/spec/blocks/slow_passives/command.log

slow_passives, offset
---------------------

Ran through (exit status 1), and signoff printed:

::

    row offset_residual, missed on the schematic: 8.333 mV (at most 8) at slow_passives
    row offset_samples, met on the schematic: 20 (at least 20) at slow_passives
    row offset_sigma, met on the schematic: 40 mV (at least 40) at slow_passives
    row offset_raw_sigma, measured on the schematic: 32.97 mV (no limit) at slow_passives
    row offset_raw_max, measured on the schematic: 89.58 mV (no limit) at slow_passives
    row offset_trim_step, met on the schematic: 1.786 mV (at most 2.5) at slow_passives
    row offset_trim_range, met on the schematic: 5.392 sigma (at least 4.5) at slow_passives
    row offset_trims_at_range_end, met on the schematic: 0 trims (at most 0) at slow_passives
