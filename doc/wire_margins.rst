======================================
Havrix margins with doubled wire loads
======================================

ASAP7 analog is not drawn in this project, so the wire loads of the layout are
stood in for by ``cwire`` on every local net. The nets of the summers, the data and
error slicers and the tap-1 path carry ``cwire*wirefactor``, which is 1 as drawn.
Every margin of the slice was measured again with ``wirefactor`` 2, and the lane
was rerun with it. The CTLE deck carries ``cwire`` alone.

This file is written by ``make wire-margins`` (``reports/wire_margins.py``) from the
record ``doc/wire_margins.json`` and is not edited by hand. The record holds the
figures of the target's own ``signoff sim`` runs in ``build/wire_margins``, made
between 2026-12-20 20:25 and 2026-12-20 21:10 UTC.
The script's ``collect`` step read it back from those run folders at 2026-12-20 21:12 UTC.
Schematic figures are ngspice runs of the netlists in cells/ on the ASAP7 models,
with no layout. Model figures are those of the Python model, fed by the block runs
of the same lane run. A rate from the model is an estimate, given with its noise
and jitter. The lane's transistor figures come with their count of bits.

1 Runs
======

Every run is listed with the tree it ran on and how it ended. The figures below
name their runs by the first column.

=================  ======  =======  ==========  ====================  =======  =========  =======
Run                Bench   Corner   Wirefactor  Started               Tree     Netlist    Outcome
=================  ======  =======  ==========  ====================  =======  =========  =======
lane_ss_cold_w2    lane    ss_cold  2           2026-12-20 20:25 UTC  fef4de3  schematic  ran
lane_ss_hot_w2     lane    ss_hot   2           2026-12-20 20:25 UTC  fef4de3  schematic  ran
lane_tt_w2         lane    tt       2           2026-12-20 20:25 UTC  fef4de3  schematic  ran
lane_ff_w2         lane    ff       2           2026-12-20 20:34 UTC  8aab35e  schematic  ran
lane_ss_cold_w1    lane    ss_cold  1           2026-12-20 20:34 UTC  8aab35e  schematic  ran
lane_ss_hot_w1     lane    ss_hot   1           2026-12-20 20:35 UTC  8aab35e  schematic  ran
lane_tt_w1         lane    tt       1           2026-12-20 20:43 UTC  8aab35e  schematic  ran
lane_ff_w1         lane    ff       1           2026-12-20 20:45 UTC  8aab35e  schematic  ran
offset_ss_cold_w2  offset  ss_cold  2           2026-12-20 20:45 UTC  8aab35e  schematic  ran
offset_ss_hot_w2   offset  ss_hot   2           2026-12-20 20:52 UTC  8aab35e  schematic  ran
offset_tt_w2       offset  tt       2           2026-12-20 20:52 UTC  8aab35e  schematic  ran
offset_ff_w2       offset  ff       2           2026-12-20 20:54 UTC  8aab35e  schematic  ran
offset_ss_cold_w1  offset  ss_cold  1           2026-12-20 20:58 UTC  af5c1ad  schematic  ran
offset_ss_hot_w1   offset  ss_hot   1           2026-12-20 20:59 UTC  af5c1ad  schematic  ran
offset_tt_w1       offset  tt       1           2026-12-20 21:01 UTC  af5c1ad  schematic  ran
offset_ff_w1       offset  ff       1           2026-12-20 21:04 UTC  af5c1ad  schematic  ran
tap1_ss_cold_w2    tap1    ss_cold  2           2026-12-20 21:05 UTC  375ad5d  schematic  ran
tap1_ss_hot_w2     tap1    ss_hot   2           2026-12-20 21:06 UTC  375ad5d  schematic  ran
tap1_tt_w2         tap1    tt       2           2026-12-20 21:06 UTC  375ad5d  schematic  ran
tap1_ff_w2         tap1    ff       2           2026-12-20 21:06 UTC  375ad5d  schematic  ran
tap1_ss_cold_w1    tap1    ss_cold  1           2026-12-20 21:06 UTC  375ad5d  schematic  ran
tap1_ss_hot_w1     tap1    ss_hot   1           2026-12-20 21:07 UTC  375ad5d  schematic  ran
tap1_tt_w1         tap1    tt       1           2026-12-20 21:07 UTC  375ad5d  schematic  ran
tap1_ff_w1         tap1    ff       1           2026-12-20 21:07 UTC  375ad5d  schematic  ran
ctle_ss_cold_w2    ctle    ss_cold  2           2026-12-20 21:07 UTC  375ad5d  --         refused
ctle_ss_hot_w2     ctle    ss_hot   2           2026-12-20 21:07 UTC  375ad5d  --         refused
ctle_tt_w2         ctle    tt       2           2026-12-20 21:07 UTC  375ad5d  --         refused
ctle_ff_w2         ctle    ff       2           2026-12-20 21:07 UTC  375ad5d  --         refused
ctle_ss_cold_w1    ctle    ss_cold  1           2026-12-20 21:07 UTC  375ad5d  schematic  ran
ctle_ss_hot_w1     ctle    ss_hot   1           2026-12-20 21:07 UTC  375ad5d  schematic  ran
ctle_tt_w1         ctle    tt       1           2026-12-20 21:07 UTC  375ad5d  schematic  ran
ctle_ff_w1         ctle    ff       1           2026-12-20 21:07 UTC  375ad5d  schematic  ran
=================  ======  =======  ==========  ====================  =======  =========  =======

The runs ran on 4 trees, committed while the runs went on. Between the
first and the last of them only these files changed, none of which a bench reads:

- ``Makefile``
- ``reports/plot_bathtub.py``
- ``reports/plot_training.py``
- ``reports/wire_margins.py``
- ``doc/wire_bathtub_ss_hot.png``
- ``doc/wire_training_tt.png``
- ``tests/cases/wire_lane.log``
- ``tests/test_wire_margins.py``

2 Largest moves
===============

The table gives, for every figure given at both wire loads, the corner where it
moved most from wirefactor 1 to 2 and its range over the corners at each load.

====================================================  ======  =========  ==============  =======  ==============  ==============
Figure                                                Unit    From       Largest change  At       Wirefactor 1    Wirefactor 2
====================================================  ======  =========  ==============  =======  ==============  ==============
Lane errors                                           bits    schematic  +0              tt       0 to 0          0 to 0
Lane bits compared                                    bits    schematic  +0              tt       256 to 256      256 to 256
Eye height at the summer output                       mV      schematic  -4.2            ss_hot   95.8 to 137.8   91.6 to 139.2
Eye width at the summer output                        UI      schematic  +0.012          tt       0.756 to 0.792  0.768 to 0.804
Model eye height                                      mV      model      -3.5            ss_hot   101.1 to 155.4  97.6 to 154.6
Model against transistors, eye height gap             %       model      -1.7            ff       1.8 to 12.8     1.2 to 11.1
Energy per bit                                        pJ      schematic  +0.001          ff       0.238 to 0.434  0.239 to 0.435
Timing margin at 1e-12                                UI      model      -0.003          ff       0.017 to 0.156  0.015 to 0.153
Estimate's noise                                      mV rms  model      -0.01           tt       2.03 to 2.35    2.03 to 2.35
Estimate's jitter                                     ps rms  model      +0.00           ss_hot   0.90 to 2.35    0.90 to 2.35
Estimate's supply noise term                          mV rms  model      +0.00           tt       5.00 to 5.00    5.00 to 5.00
Estimate's supply jitter term                         ps rms  model      +0.00           ss_hot   0.74 to 2.30    0.75 to 2.29
Training time, long channel, logic around the model   us      model      -0.17           ss_hot   15.83 to 16.19  15.83 to 16.02
Training time, short channel, logic around the model  us      model      -0.26           ss_hot   15.91 to 16.17  15.91 to 16.15
Short channel eye width, DFE off                      UI      model      +0.008          ss_cold  0.781 to 0.836  0.781 to 0.836
Model eye, DFE on                                     mV      model      -3.5            ss_hot   101.1 to 155.4  97.6 to 154.6
Model eye, DFE off                                    mV      model      -4.1            ss_hot   82.2 to 145.4   78.1 to 144.6
Tap 1 at the trained code                             mV      model      +0.1            ss_hot   6.2 to 11.7     6.3 to 11.9
Post-cursor 1                                         mV      model      +0.1            tt       5.8 to 11.5     5.9 to 11.4
Tap 2 at the trained code                             mV      model      +0.0            tt       0.0 to 0.0      0.0 to 0.0
Post-cursor 2                                         mV      model      +0.9            ss_hot   -4.5 to -2.0    -4.5 to -1.1
Tap-1 settling, worse half                            ps      schematic  +1.9            ss_hot   26.5 to 81.6    27.8 to 81.8
Tap-1 settling into the even half                     ps      schematic  +1.9            ss_hot   23.2 to 81.6    24.6 to 81.8
Tap-1 settling into the odd half                      ps      schematic  +1.9            ss_hot   22.9 to 31.0    23.8 to 32.8
Tap-1 settled fraction at one UI, even                        schematic  +0.015          ff       0.991 to 1.028  1.000 to 1.043
Tap-1 settled fraction at one UI, odd                         schematic  +0.002          tt       0.992 to 1.003  0.993 to 1.003
Offset residual after trim, worst                     mV      schematic  +0.71           tt       2.45 to 3.10    2.51 to 3.78
Raw offset spread, sigma                              mV      schematic  -0.55           tt       28.22 to 30.45  27.88 to 30.29
Raw offset, largest                                   mV      schematic  -1.7            tt       68.1 to 79.6    67.7 to 79.3
Trim step, largest                                    mV      schematic  +0.059          ff       1.562 to 1.695  1.562 to 1.754
Trim range over raw sigma                             sigma   schematic  +0.18           tt       5.61 to 5.73    5.71 to 5.89
Trims at a range end                                  trims   schematic  +0              tt       0 to 0          0 to 0
Mismatch samples                                              schematic  +0              tt       20 to 20        20 to 20
====================================================  ======  =========  ==============  =======  ==============  ==============

3 Lane on transistors
=====================

The table gives each schematic figure of the lane runs at both wire loads,
with the change from 1 to 2. A dash marks a figure that the run did not
give, and section 8 says why.

===============================  ====  =======  ============  ============  ======  ================================
Figure                           Unit  Corner   Wirefactor 1  Wirefactor 2  Change  Runs
===============================  ====  =======  ============  ============  ======  ================================
Lane errors                      bits  tt       0             0             +0      lane_tt_w1, lane_tt_w2
Lane errors                      bits  ss_hot   0             0             +0      lane_ss_hot_w1, lane_ss_hot_w2
Lane errors                      bits  ss_cold  0             0             +0      lane_ss_cold_w1, lane_ss_cold_w2
Lane errors                      bits  ff       0             0             +0      lane_ff_w1, lane_ff_w2
Lane bits compared               bits  tt       256           256           +0      lane_tt_w1, lane_tt_w2
Lane bits compared               bits  ss_hot   256           256           +0      lane_ss_hot_w1, lane_ss_hot_w2
Lane bits compared               bits  ss_cold  256           256           +0      lane_ss_cold_w1, lane_ss_cold_w2
Lane bits compared               bits  ff       256           256           +0      lane_ff_w1, lane_ff_w2
Eye height at the summer output  mV    tt       123.1         122.7         -0.4    lane_tt_w1, lane_tt_w2
Eye height at the summer output  mV    ss_hot   95.8          91.6          -4.2    lane_ss_hot_w1, lane_ss_hot_w2
Eye height at the summer output  mV    ss_cold  100.6         100.6         -0.1    lane_ss_cold_w1, lane_ss_cold_w2
Eye height at the summer output  mV    ff       137.8         139.2         +1.3    lane_ff_w1, lane_ff_w2
Eye width at the summer output   UI    tt       0.768         0.780         +0.012  lane_tt_w1, lane_tt_w2
Eye width at the summer output   UI    ss_hot   0.792         0.804         +0.012  lane_ss_hot_w1, lane_ss_hot_w2
Eye width at the summer output   UI    ss_cold  0.756         0.768         +0.012  lane_ss_cold_w1, lane_ss_cold_w2
Eye width at the summer output   UI    ff       0.792         0.792         +0.000  lane_ff_w1, lane_ff_w2
Energy per bit                   pJ    tt       0.314         0.315         +0.001  lane_tt_w1, lane_tt_w2
Energy per bit                   pJ    ss_hot   0.238         0.239         +0.001  lane_ss_hot_w1, lane_ss_hot_w2
Energy per bit                   pJ    ss_cold  0.267         0.268         +0.001  lane_ss_cold_w1, lane_ss_cold_w2
Energy per bit                   pJ    ff       0.434         0.435         +0.001  lane_ff_w1, lane_ff_w2
===============================  ====  =======  ============  ============  ======  ================================

4 Model figures of the lane runs
================================

The table gives each model figure of the lane runs at both wire loads,
with the change from 1 to 2. A dash marks a figure that the run did not
give, and section 8 says why.

====================================================  ======  =======  ============  ============  ======  ================================
Figure                                                Unit    Corner   Wirefactor 1  Wirefactor 2  Change  Runs
====================================================  ======  =======  ============  ============  ======  ================================
Model eye height                                      mV      tt       134.7         132.9         -1.8    lane_tt_w1, lane_tt_w2
Model eye height                                      mV      ss_hot   101.1         97.6          -3.5    lane_ss_hot_w1, lane_ss_hot_w2
Model eye height                                      mV      ss_cold  102.5         101.8         -0.7    lane_ss_cold_w1, lane_ss_cold_w2
Model eye height                                      mV      ff       155.4         154.6         -0.8    lane_ff_w1, lane_ff_w2
Model against transistors, eye height gap             %       tt       9.5           8.3           -1.2    lane_tt_w1, lane_tt_w2
Model against transistors, eye height gap             %       ss_hot   5.6           6.5           +1.0    lane_ss_hot_w1, lane_ss_hot_w2
Model against transistors, eye height gap             %       ss_cold  1.8           1.2           -0.6    lane_ss_cold_w1, lane_ss_cold_w2
Model against transistors, eye height gap             %       ff       12.8          11.1          -1.7    lane_ff_w1, lane_ff_w2
Timing margin at 1e-12                                UI      tt       0.108         0.106         -0.002  lane_tt_w1, lane_tt_w2
Timing margin at 1e-12                                UI      ss_hot   0.035         0.037         +0.002  lane_ss_hot_w1, lane_ss_hot_w2
Timing margin at 1e-12                                UI      ss_cold  0.017         0.015         -0.002  lane_ss_cold_w1, lane_ss_cold_w2
Timing margin at 1e-12                                UI      ff       0.156         0.153         -0.003  lane_ff_w1, lane_ff_w2
Estimate's noise                                      mV rms  tt       2.30          2.29          -0.01   lane_tt_w1, lane_tt_w2
Estimate's noise                                      mV rms  ss_hot   2.35          2.35          -0.01   lane_ss_hot_w1, lane_ss_hot_w2
Estimate's noise                                      mV rms  ss_cold  2.03          2.03          +0.00   lane_ss_cold_w1, lane_ss_cold_w2
Estimate's noise                                      mV rms  ff       2.30          2.30          +0.00   lane_ff_w1, lane_ff_w2
Estimate's jitter                                     ps rms  tt       1.33          1.33          +0.00   lane_tt_w1, lane_tt_w2
Estimate's jitter                                     ps rms  ss_hot   2.03          2.02          +0.00   lane_ss_hot_w1, lane_ss_hot_w2
Estimate's jitter                                     ps rms  ss_cold  2.35          2.35          +0.00   lane_ss_cold_w1, lane_ss_cold_w2
Estimate's jitter                                     ps rms  ff       0.90          0.90          +0.00   lane_ff_w1, lane_ff_w2
Estimate's supply noise term                          mV rms  tt       5.00          5.00          +0.00   lane_tt_w1, lane_tt_w2
Estimate's supply noise term                          mV rms  ss_hot   5.00          5.00          +0.00   lane_ss_hot_w1, lane_ss_hot_w2
Estimate's supply noise term                          mV rms  ss_cold  5.00          5.00          +0.00   lane_ss_cold_w1, lane_ss_cold_w2
Estimate's supply noise term                          mV rms  ff       5.00          5.00          +0.00   lane_ff_w1, lane_ff_w2
Estimate's supply jitter term                         ps rms  tt       1.24          1.24          +0.00   lane_tt_w1, lane_tt_w2
Estimate's supply jitter term                         ps rms  ss_hot   1.96          1.96          +0.00   lane_ss_hot_w1, lane_ss_hot_w2
Estimate's supply jitter term                         ps rms  ss_cold  2.30          2.29          +0.00   lane_ss_cold_w1, lane_ss_cold_w2
Estimate's supply jitter term                         ps rms  ff       0.74          0.75          +0.00   lane_ff_w1, lane_ff_w2
Training time, long channel, logic around the model   us      tt       16.00         15.93         -0.06   lane_tt_w1, lane_tt_w2
Training time, long channel, logic around the model   us      ss_hot   16.19         16.02         -0.17   lane_ss_hot_w1, lane_ss_hot_w2
Training time, long channel, logic around the model   us      ss_cold  15.83         15.83         +0.00   lane_ss_cold_w1, lane_ss_cold_w2
Training time, long channel, logic around the model   us      ff       15.89         15.83         -0.06   lane_ff_w1, lane_ff_w2
Training time, short channel, logic around the model  us      tt       16.15         16.15         +0.00   lane_tt_w1, lane_tt_w2
Training time, short channel, logic around the model  us      ss_hot   16.17         15.91         -0.26   lane_ss_hot_w1, lane_ss_hot_w2
Training time, short channel, logic around the model  us      ss_cold  15.91         15.91         +0.00   lane_ss_cold_w1, lane_ss_cold_w2
Training time, short channel, logic around the model  us      ff       15.98         15.98         +0.00   lane_ff_w1, lane_ff_w2
Short channel eye width, DFE off                      UI      tt       0.797         0.797         +0.000  lane_tt_w1, lane_tt_w2
Short channel eye width, DFE off                      UI      ss_hot   0.781         0.781         +0.000  lane_ss_hot_w1, lane_ss_hot_w2
Short channel eye width, DFE off                      UI      ss_cold  0.789         0.797         +0.008  lane_ss_cold_w1, lane_ss_cold_w2
Short channel eye width, DFE off                      UI      ff       0.836         0.836         +0.000  lane_ff_w1, lane_ff_w2
Model eye, DFE on                                     mV      tt       134.7         132.9         -1.9    lane_tt_w1, lane_tt_w2
Model eye, DFE on                                     mV      ss_hot   101.1         97.6          -3.5    lane_ss_hot_w1, lane_ss_hot_w2
Model eye, DFE on                                     mV      ss_cold  102.5         101.8         -0.7    lane_ss_cold_w1, lane_ss_cold_w2
Model eye, DFE on                                     mV      ff       155.4         154.6         -0.8    lane_ff_w1, lane_ff_w2
Model eye, DFE off                                    mV      tt       119.0         118.1         -0.9    lane_tt_w1, lane_tt_w2
Model eye, DFE off                                    mV      ss_hot   82.2          78.1          -4.1    lane_ss_hot_w1, lane_ss_hot_w2
Model eye, DFE off                                    mV      ss_cold  86.8          86.1          -0.7    lane_ss_cold_w1, lane_ss_cold_w2
Model eye, DFE off                                    mV      ff       145.4         144.6         -0.9    lane_ff_w1, lane_ff_w2
Tap 1 at the trained code                             mV      tt       8.4           8.5           +0.1    lane_tt_w1, lane_tt_w2
Tap 1 at the trained code                             mV      ss_hot   11.7          11.9          +0.1    lane_ss_hot_w1, lane_ss_hot_w2
Tap 1 at the trained code                             mV      ss_cold  8.5           8.6           +0.1    lane_ss_cold_w1, lane_ss_cold_w2
Tap 1 at the trained code                             mV      ff       6.2           6.3           +0.1    lane_ff_w1, lane_ff_w2
Post-cursor 1                                         mV      tt       8.8           8.9           +0.1    lane_tt_w1, lane_tt_w2
Post-cursor 1                                         mV      ss_hot   11.5          11.4          -0.1    lane_ss_hot_w1, lane_ss_hot_w2
Post-cursor 1                                         mV      ss_cold  7.9           8.0           +0.1    lane_ss_cold_w1, lane_ss_cold_w2
Post-cursor 1                                         mV      ff       5.8           5.9           +0.1    lane_ff_w1, lane_ff_w2
Tap 2 at the trained code                             mV      tt       0.0           0.0           +0.0    lane_tt_w1, lane_tt_w2
Tap 2 at the trained code                             mV      ss_hot   0.0           0.0           +0.0    lane_ss_hot_w1, lane_ss_hot_w2
Tap 2 at the trained code                             mV      ss_cold  0.0           0.0           +0.0    lane_ss_cold_w1, lane_ss_cold_w2
Tap 2 at the trained code                             mV      ff       0.0           0.0           +0.0    lane_ff_w1, lane_ff_w2
Post-cursor 2                                         mV      tt       -4.5          -4.5          +0.0    lane_tt_w1, lane_tt_w2
Post-cursor 2                                         mV      ss_hot   -2.0          -1.1          +0.9    lane_ss_hot_w1, lane_ss_hot_w2
Post-cursor 2                                         mV      ss_cold  -2.9          -2.9          +0.0    lane_ss_cold_w1, lane_ss_cold_w2
Post-cursor 2                                         mV      ff       -4.1          -4.1          +0.0    lane_ff_w1, lane_ff_w2
====================================================  ======  =======  ============  ============  ======  ================================

5 Tap-1 path
============

The table gives each schematic figure of the tap1 runs at both wire loads,
with the change from 1 to 2. A dash marks a figure that the run did not
give, and section 8 says why.

======================================  ====  =======  ============  ============  ======  ================================
Figure                                  Unit  Corner   Wirefactor 1  Wirefactor 2  Change  Runs
======================================  ====  =======  ============  ============  ======  ================================
Tap-1 settling, worse half              ps    tt       26.5          27.8          +1.3    tap1_tt_w1, tap1_tt_w2
Tap-1 settling, worse half              ps    ss_hot   31.0          32.8          +1.9    tap1_ss_hot_w1, tap1_ss_hot_w2
Tap-1 settling, worse half              ps    ss_cold  28.9          30.5          +1.6    tap1_ss_cold_w1, tap1_ss_cold_w2
Tap-1 settling, worse half              ps    ff       81.6          81.8          +0.2    tap1_ff_w1, tap1_ff_w2
Tap-1 settling into the even half       ps    tt       23.2          24.6          +1.4    tap1_tt_w1, tap1_tt_w2
Tap-1 settling into the even half       ps    ss_hot   28.6          30.5          +1.9    tap1_ss_hot_w1, tap1_ss_hot_w2
Tap-1 settling into the even half       ps    ss_cold  25.3          26.9          +1.6    tap1_ss_cold_w1, tap1_ss_cold_w2
Tap-1 settling into the even half       ps    ff       81.6          81.8          +0.2    tap1_ff_w1, tap1_ff_w2
Tap-1 settling into the odd half        ps    tt       26.5          27.8          +1.3    tap1_tt_w1, tap1_tt_w2
Tap-1 settling into the odd half        ps    ss_hot   31.0          32.8          +1.9    tap1_ss_hot_w1, tap1_ss_hot_w2
Tap-1 settling into the odd half        ps    ss_cold  28.9          30.5          +1.6    tap1_ss_cold_w1, tap1_ss_cold_w2
Tap-1 settling into the odd half        ps    ff       22.9          23.8          +0.9    tap1_ff_w1, tap1_ff_w2
Tap-1 settled fraction at one UI, even        tt       1.025         1.038         +0.013  tap1_tt_w1, tap1_tt_w2
Tap-1 settled fraction at one UI, even        ss_hot   1.020         1.031         +0.011  tap1_ss_hot_w1, tap1_ss_hot_w2
Tap-1 settled fraction at one UI, even        ss_cold  0.991         1.000         +0.009  tap1_ss_cold_w1, tap1_ss_cold_w2
Tap-1 settled fraction at one UI, even        ff       1.028         1.043         +0.015  tap1_ff_w1, tap1_ff_w2
Tap-1 settled fraction at one UI, odd         tt       0.996         0.998         +0.002  tap1_tt_w1, tap1_tt_w2
Tap-1 settled fraction at one UI, odd         ss_hot   0.992         0.993         +0.001  tap1_ss_hot_w1, tap1_ss_hot_w2
Tap-1 settled fraction at one UI, odd         ss_cold  1.003         1.003         +0.000  tap1_ss_cold_w1, tap1_ss_cold_w2
Tap-1 settled fraction at one UI, odd         ff       0.993         0.995         +0.002  tap1_ff_w1, tap1_ff_w2
======================================  ====  =======  ============  ============  ======  ================================

6 Slicer offsets
================

The table gives each schematic figure of the offset runs at both wire loads,
with the change from 1 to 2. A dash marks a figure that the run did not
give, and section 8 says why.

=================================  =====  =======  ============  ============  ======  ====================================
Figure                             Unit   Corner   Wirefactor 1  Wirefactor 2  Change  Runs
=================================  =====  =======  ============  ============  ======  ====================================
Offset residual after trim, worst  mV     tt       3.07          3.78          +0.71   offset_tt_w1, offset_tt_w2
Offset residual after trim, worst  mV     ss_hot   2.45          3.00          +0.55   offset_ss_hot_w1, offset_ss_hot_w2
Offset residual after trim, worst  mV     ss_cold  2.51          2.51          +0.00   offset_ss_cold_w1, offset_ss_cold_w2
Offset residual after trim, worst  mV     ff       3.10          3.10          +0.00   offset_ff_w1, offset_ff_w2
Raw offset spread, sigma           mV     tt       29.97         29.42         -0.55   offset_tt_w1, offset_tt_w2
Raw offset spread, sigma           mV     ss_hot   28.22         27.88         -0.34   offset_ss_hot_w1, offset_ss_hot_w2
Raw offset spread, sigma           mV     ss_cold  29.42         28.96         -0.46   offset_ss_cold_w1, offset_ss_cold_w2
Raw offset spread, sigma           mV     ff       30.45         30.29         -0.16   offset_ff_w1, offset_ff_w2
Raw offset, largest                mV     tt       78.0          76.3          -1.7    offset_tt_w1, offset_tt_w2
Raw offset, largest                mV     ss_hot   68.1          67.7          -0.4    offset_ss_hot_w1, offset_ss_hot_w2
Raw offset, largest                mV     ss_cold  79.6          79.3          -0.3    offset_ss_cold_w1, offset_ss_cold_w2
Raw offset, largest                mV     ff       74.0          75.0          +1.0    offset_ff_w1, offset_ff_w2
Trim step, largest                 mV     tt       1.667         1.667         +0.000  offset_tt_w1, offset_tt_w2
Trim step, largest                 mV     ss_hot   1.562         1.562         +0.000  offset_ss_hot_w1, offset_ss_hot_w2
Trim step, largest                 mV     ss_cold  1.639         1.667         +0.028  offset_ss_cold_w1, offset_ss_cold_w2
Trim step, largest                 mV     ff       1.695         1.754         +0.059  offset_ff_w1, offset_ff_w2
Trim range over raw sigma          sigma  tt       5.70          5.88          +0.18   offset_tt_w1, offset_tt_w2
Trim range over raw sigma          sigma  ss_hot   5.67          5.81          +0.14   offset_ss_hot_w1, offset_ss_hot_w2
Trim range over raw sigma          sigma  ss_cold  5.73          5.89          +0.17   offset_ss_cold_w1, offset_ss_cold_w2
Trim range over raw sigma          sigma  ff       5.61          5.71          +0.11   offset_ff_w1, offset_ff_w2
Trims at a range end               trims  tt       0             0             +0      offset_tt_w1, offset_tt_w2
Trims at a range end               trims  ss_hot   0             0             +0      offset_ss_hot_w1, offset_ss_hot_w2
Trims at a range end               trims  ss_cold  0             0             +0      offset_ss_cold_w1, offset_ss_cold_w2
Trims at a range end               trims  ff       0             0             +0      offset_ff_w1, offset_ff_w2
Mismatch samples                          tt       20            20            +0      offset_tt_w1, offset_tt_w2
Mismatch samples                          ss_hot   20            20            +0      offset_ss_hot_w1, offset_ss_hot_w2
Mismatch samples                          ss_cold  20            20            +0      offset_ss_cold_w1, offset_ss_cold_w2
Mismatch samples                          ff       20            20            +0      offset_ff_w1, offset_ff_w2
=================================  =====  =======  ============  ============  ======  ====================================

7 CTLE
======

The table gives each schematic figure of the ctle runs at both wire loads,
with the change from 1 to 2. A dash marks a figure that the run did not
give, and section 8 says why.

=================================  ====  =======  ============  ============  ======  ================================
Figure                             Unit  Corner   Wirefactor 1  Wirefactor 2  Change  Runs
=================================  ====  =======  ============  ============  ======  ================================
CTLE boost, highest code, least    dB    tt       6.51          --                    ctle_tt_w1, ctle_tt_w2
CTLE boost, highest code, least    dB    ss_hot   6.10          --                    ctle_ss_hot_w1, ctle_ss_hot_w2
CTLE boost, highest code, least    dB    ss_cold  6.22          --                    ctle_ss_cold_w1, ctle_ss_cold_w2
CTLE boost, highest code, least    dB    ff       6.32          --                    ctle_ff_w1, ctle_ff_w2
CTLE boost, lowest code, greatest  dB    tt       -0.22         --                    ctle_tt_w1, ctle_tt_w2
CTLE boost, lowest code, greatest  dB    ss_hot   -0.19         --                    ctle_ss_hot_w1, ctle_ss_hot_w2
CTLE boost, lowest code, greatest  dB    ss_cold  -0.04         --                    ctle_ss_cold_w1, ctle_ss_cold_w2
CTLE boost, lowest code, greatest  dB    ff       -0.26         --                    ctle_ff_w1, ctle_ff_w2
=================================  ====  =======  ============  ============  ======  ================================

8 Figures not given
===================

Every figure that a run could not give is listed with the reason seen in its log.

===============  ======  =========================================================================================================
Run              Figure  Reason
===============  ======  =========================================================================================================
ctle_ss_cold_w2  all     refused: SIGNOFF ERROR: the deck of bench ctle never uses {wirefactor}, which this row or its corners set
ctle_ss_hot_w2   all     refused: SIGNOFF ERROR: the deck of bench ctle never uses {wirefactor}, which this row or its corners set
ctle_tt_w2       all     refused: SIGNOFF ERROR: the deck of bench ctle never uses {wirefactor}, which this row or its corners set
ctle_ff_w2       all     refused: SIGNOFF ERROR: the deck of bench ctle never uses {wirefactor}, which this row or its corners set
===============  ======  =========================================================================================================

9 Rows judged by signoff
========================

Each run is also judged by signoff against the rows of its bench. ``signoff sim``
judges every row of the bench at the run's corner and wire load, so rows that the
configuration sets at other corners are judged too (for example ``tap1_settle`` at
ff), and a ctle run adds the crossed row at its own supply and temperature. The
table counts the rows met or only measured, and gives every missed row as signoff
printed it.

=================  ===============  =============================================================================================================================================================================
Run                Met or measured  Missed
=================  ===============  =============================================================================================================================================================================
lane_ss_cold_w2    11               none
lane_ss_hot_w2     11               none
lane_tt_w2         11               none
lane_ff_w2         11               none
lane_ss_cold_w1    11               none
lane_ss_hot_w1     11               none
lane_tt_w1         11               none
lane_ff_w1         11               none
offset_ss_cold_w2  8                none
offset_ss_hot_w2   8                none
offset_tt_w2       8                none
offset_ff_w2       8                none
offset_ss_cold_w1  8                none
offset_ss_hot_w1   8                none
offset_tt_w1       8                none
offset_ff_w1       8                none
tap1_ss_cold_w2    2                none
tap1_ss_hot_w2     2                none
tap1_tt_w2         2                none
tap1_ff_w2         0                tap1_settle, missed on the schematic: 81.765 ps (at most 70) at ff wirefactor=2.0; tap1_settle_wire2x, missed on the schematic: 81.765 ps (at most 70) at ff wirefactor=2.0
tap1_ss_cold_w1    2                none
tap1_ss_hot_w1     2                none
tap1_tt_w1         2                none
tap1_ff_w1         0                tap1_settle, missed on the schematic: 81.5613 ps (at most 70) at ff wirefactor=1.0; tap1_settle_wire2x, missed on the schematic: 81.5613 ps (at most 70) at ff wirefactor=1.0
ctle_ss_cold_w1    2                ctle_boost_max_fast_hot_low, missed on the schematic: 5.73594 dB (at least 6) at ss_cold temp=105 vdd=0.665; 3 values from 5.7359 to 5.8404, 3 outside
ctle_ss_hot_w1     3                none
ctle_tt_w1         2                ctle_boost_max_fast_hot_low, missed on the schematic: 5.94725 dB (at least 6) at tt temp=105 vdd=0.665; 3 values from 5.9473 to 6.163, 1 outside
ctle_ff_w1         2                ctle_boost_max_fast_hot_low, missed on the schematic: 5.6146 dB (at least 6) at ff temp=105 vdd=0.665; 3 values from 5.6146 to 5.8614, 3 outside
=================  ===============  =============================================================================================================================================================================
