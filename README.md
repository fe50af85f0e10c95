# Havrix

Havrix is the read-receiver slice of a GDDR-style DRAM interface. One slice receives a 12 Gb/s
single-ended NRZ data line and a forwarded 6 GHz strobe on ASAP7 FinFETs at 0.7 V ±5 %, from 0 to
105 °C. The receiver is a half-rate direct-feedback DFE with two taps. Its taps and error level are
adapted by sign-sign LMS after the offset of every slicer has been trimmed. The design is pre-layout,
on the kit's predictive models, and every block of the data path is a hand-written transistor
netlist.

## 1 Block diagram

The data path and the clock path of one slice are shown below. Register codes are static CMOS
levels written by the logic.

```
                                               tap-2 (own)   tap-1 (other half)
                                                    |          |
 DQ pad --+-- termination --- CTLE (DQ vs VREF) --+-- summer E --+-- slicer E ---------+
 250 fF   |   to vddterm          ^               |              +-- error slicer      +-- deserialiser 1:8
          |                      vref             +-- summer O --+-- slicer O ---------+   8 b + err at 1.5 GHz
          |                                                      +-- dummy error slicer
 WCK pads --- strobe receiver --- delay line (dly) --- clk0 / clk180 --- divider /2 /4
 250 fF each
```

| Block | Cell | Role |
|---|---|---|
| Termination | `cells/termination.sp` | 5-bit PMOS-switched legs to `vddterm`, 50 Ω |
| Reference | `cells/vref.sp` | 6-bit reference, 0.60 to 0.85 VDD |
| Bias | `cells/bias.sp` | resistor-referenced NMOS bias `nbias` |
| CTLE | `cells/ctle.sp` | pseudo-differential CTLE, pad against vref, 3-bit boost, own low-density bias |
| Summer | `cells/summer.sp` | current-mode summer of gain about 1.7 with tap-1 and tap-2 DACs (one per half) |
| Data slicer | `cells/slicer.sp` | StrongARM, one-stage SR latch, 8-bit trim (one per half) |
| Error slicer | `cells/error_slicer.sp` | data slicer plus a 6-bit level pair (even half, dummy on odd) |
| Strobe receiver | `cells/strobe_rx.sp` | terminated strobe, converted from both inputs, parked by `wck_en` |
| Delay line | `cells/delay_line.sp` | 6-bit switched-load delay, clk0 and clk180 |
| Divider | `cells/divider.sp` | 3 GHz and 1.5 GHz clocks |
| Deserialiser | `cells/deserialiser.sp` | 1:8 with the error bit, word clock at 1.5 GHz |

`cells/rx_slice.sp` joins the blocks and is included by the benches. The byte lane's logic in
`rtl/` (eight slices, SystemVerilog, described in `rtl/README.rst`) runs on the controller's
750 MHz clock. It takes each slice's words through a Gray-pointer FIFO, trims every slicer's offset
by successive approximation, adapts the level, h1 and h2 by sign-sign LMS, and checks PRBS7 in
mission mode. The termination, reference, CTLE and strobe-delay codes are chosen by the model in
`model/` from block runs at the corner. The trims, taps and level that the transistor lane uses are
the ones that the RTL finds when it runs in Icarus around the model at the same corner, and the
model's own calibration and adaptation run beside it as the reference. In each deserialiser word
`dout0` is the oldest bit, even bits sit on even indices, and `eout` is the error sample of the
even bit in `dout6`.

## 2 Results

All figures below come from one whole sign-off run, `signoff run signoff/havrix.toml -j 8`, started
on 2026-12-20 at 21:31 UTC on the tree of commit 58eaedb, whose design files are those of this
commit (SIGNOFF OPEN: every failure is listed in `signoff/pending`). "Schematic" means the
hand-written transistor netlists of `cells/` in ngspice 45 on the kit's ASAP7 models, with no
layout; "model" means the Python model of `model/`, built from block runs of the schematic at the
same corner; "logic" means the RTL of `rtl/` in Icarus 13 under cocotb, around the model. The four
corners are tt (0.70 V, 25 °C), ff (0.735 V, 0 °C), ss_hot (0.665 V, 105 °C) and ss_cold (0.665 V,
0 °C). The lane runs carry one fixed mismatch draw (seed 1) on the CTLE, the summers, the slicers,
the strobe receiver and the delay line, and the row `prbs_long_draw2` a second one (seed 2).

| Row | Limit | Figure | From | Status |
|---|---|---|---|---|
| PRBS7 errors, long channel, every corner | 0 | 0 errors in 256 bits at each corner, also with doubled wire loads | schematic, bench `lane` | met |
| PRBS7 errors, short channel, short-channel mode, every corner | 0 | 0 errors in 256 bits at each corner | schematic, bench `lane_short` | met |
| Bits compared in each short-channel run | at least 256 | 256 | schematic, bench `lane_short` | met |
| PRBS7 errors at a second mismatch draw (project row) | 0 | 0 errors in 256 bits at ss_cold | schematic, bench `lane_draw2` | met |
| Eye height at the summer output, long channel, slow corners | at least 50 mV | 95.8 mV (ss_hot), 100.6 mV (ss_cold); 123.1 mV at tt, 137.8 mV at ff | schematic, bench `lane` | met |
| Model against transistors, eye height | at most 20 % | 1.8 to 12.8 % (worst ff) | model and schematic, bench `lane` | met |
| Energy per bit, typical, excluding termination | at most 1.5 pJ | 0.314 pJ | schematic, bench `lane` | met |
| Eye width, long channel (stretch) | at least 0.45 UI | 0.756 UI (ss_cold) to 0.792 UI | schematic, bench `lane` | met |
| Eye height with doubled wire loads (stretch) | printed | 91.6 mV (ss_hot) to 139.2 mV (ff) | schematic, bench `lane` | printed |
| Energy per bit, short-channel mode (stretch) | printed | 0.228 pJ (ss_hot) to 0.422 pJ (ff), 0.305 pJ at tt | schematic, bench `lane_short` | printed |
| CTLE boost at 6 GHz, highest code | at least 6 dB | 6.10 dB (ss_hot, pad at the low end of the swing) to 6.67 dB | schematic, bench `ctle` | met |
| CTLE boost at 6 GHz, lowest code | at most 0 dB | -0.04 dB (ss_cold) | schematic, bench `ctle` | met |
| 20 mV resolved and tap 1 settled at the summer | at most 70 ps | 31.0 ps (ss_hot), 28.9 ps (ss_cold) | schematic, bench `tap1` | met |
| Tap 1 settled with doubled wire loads (project row) | at most 70 ps | 32.8 ps (ss_hot), 30.5 ps (ss_cold) | schematic, bench `tap1` at wirefactor 2 | met |
| Slicer offset after trim, 20 draws, 3 slicers | at most 8 mV | 3.10 mV (ff), 2.45 mV at best corner | schematic, bench `offset` | met |
| Slicer offset before trim (stretch) | printed | sigma 28.2 to 30.5 mV, largest 79.6 mV | schematic, bench `offset` | printed |
| Trim step, range and trims at a range end (project rows) | at most 2.5 mV, at least 4.5 sigma, 0 | 1.56 to 1.70 mV, 5.61 to 5.73 sigma, 0 | schematic, bench `offset` | met |
| Eye width, short channel, DFE off | at least 0.55 UI | 0.781 UI (ss_hot) | model, bench `blocks` | met |
| Calibration and adaptation, long / short channel | at most 40 us | 15.8 to 16.2 us / 15.9 to 16.2 us, counted by the RTL | logic around the model, bench `blocks` | met |
| Timing margin at 1e-12, long channel (stretch) | at least 0.15 UI | 0.017 UI (ss_cold), 0.035 UI (ss_hot), 0.108 UI (tt), 0.156 UI (ff), an estimate with 2.0 to 2.4 mV rms noise and 0.9 to 2.4 ps rms jitter, supply term included | model, bench `blocks` | **missed**, listed |
| Logic testbench failures, cases, time-out cases, unknown outputs after reset | 0, at least 6, at least 1, 0 | 0, 15, 2, 0 | logic, bench `logic` | met |
| Synthesis warnings of the RTL (project row) | 0 | 0 | Yosys with `read_slang`, bench `logic` | met |
| Idle strobe, clock edges and clock-path current (project rows) | 0, at most 100 uA | 0 edges, 6.1 to 33.0 uA | schematic, bench `blocks` | met |
| Error bit against its own even bit (project rows) | 0 mismatches, at least 8 checked | 0 of 32 at each corner | schematic, bench `lane` | met |
| CTLE boost, highest code, ff at 0.665 V and 105 °C (project row) | at least 6 dB | 5.61 dB | schematic, bench `ctle` | **missed**, pending |
| Planted faults: each fails a row that passes without it | 3 of 3 caught | `logic_h1_sign` fails `logic_failures`, `ctle_boost_return` fails `ctle_boost_max`, `clk180_driver_gate` fails `eye_width_short_dfe_off` | sign-off's faults check on patched copies | met (the layout fault comes with the flow) |
| Channel loss at 6 GHz, short / long | 3 to 3.5 dB / 10 to 10.5 dB | 3.26 dB / 10.32 dB | channel models, bench `channel` | met |
| Far-end coupling of each neighbour, long channel | at least -35 dB | -27.0 dB | channel models, bench `channel` | met |
| Ladder pulse against the inverse FFT of its S21 | at most 5 % | 0.52 % | channel models, bench `channel` | met |

The lane's codes at tt were odt 11, vref_code 39, ctle_code 6 and dly 21, chosen by the model, and
trims 150, 156 and 154, level 23, h1 6 and h2 0, found by the RTL around the model in 11,999
controller cycles (the model's own training, run beside it, agreed within one code). Over the
corners h1 adapts to 4 to 9 codes against post-cursors 1 of 5.8 to 11.5 mV, and h2 to 0 against
post-cursors 2 of -2.0 to -4.5 mV that a subtracting tap cannot cancel. The model's eye with the
DFE on is 101.0 mV at ss_hot against 82.1 mV with it off. The technique's own figure is printed by
every `blocks` and `lane` run: at ss_hot sign-sign LMS on the model converged to h1 9, h2 0 and
level 23 after offset trim, and to h1 6, h2 17 and level 26 without it, a tap-2 biased by the
slicers' untrimmed offsets. The logic's closed loop cost 17 to 20 CPU s for both channels in that run.

Short-channel mode was run on the whole transistor slice by the bench `lane_short` in the same
run. At each corner the RTL trained one slice on the short channel around the model, and
`short_mode` was then written in mission. The slice was driven with the lane's own ports: CTLE code
0, `tap_en` and `err_en` low, and the trained trims, level and delay code kept. Every corner gave 0
errors in 256 compared PRBS7 bits. In the mode the summers' tap legs carried 2 to 127 nA in all,
and the two error slicers drew 20.1 to 25.8 uA, 0.4 to 0.5 % of the slice's supply. With the tap
codes forced to full scale the tap DACs drew 0.02 to 0.60 uA with `tap_en` low against 212 to 321
uA with it high. The short channel trains its taps to code 0, because the model picks a high CTLE
code there, so the mode saves little energy at tt (0.305 pJ against the long lane's 0.314 pJ).
A run took 513 to 571 CPU s with its block runs, against the plan's 450 (design notes section 11).

`make wire-margins` ran the lane, offset and tap1 benches at every corner with wirefactor 1 and 2,
and the ctle bench once a corner (schematic and model, `build/wire_margins`, 2026-12-20, on the
trees fef4de3 to 375ad5d, whose design files are those of this commit). `doc/wire_margins.rst`
gives every figure with its run. With the wire loads of the summers, slicers and tap-1 path
doubled, the lane gave 0 errors in 256 bits at every corner. The eye height at the summer output
was 91.6 mV (ss_hot, from 95.8 mV) to 139.2 mV (ff), the eye width 0.768 to 0.804 UI, and the model
stayed within 1.2 to 11.1 % of the transistors. Tap 1 settled in 32.8 ps (ss_hot) and 30.5 ps
(ss_cold), 1.6 to 1.9 ps more than as drawn. The slicer residual after trim was at most 3.78 mV,
the raw sigma 27.9 to 30.3 mV, and no trim ended at a range end. The training time moved by at
most 0.3 us. The model's estimate of the timing margin at 1e-12 moved by at most 0.003 UI, to
0.015 UI (ss_cold), 0.037 UI (ss_hot), 0.106 UI (tt) and 0.153 UI (ff), with 2.0 to 2.4 mV rms
noise and 0.9 to 2.4 ps rms jitter (supply term 0.75 to 2.29 ps). The CTLE boost is given as drawn
only, because sign-off refuses the wire factor on the ctle deck, whose own nets carry `cwire`
alone. `doc/wire_bathtub_ss_hot.png` is the model's bathtub at ss_hot from the lane runs
`lane_ss_hot_w1` and `lane_ss_hot_w2`, and `doc/wire_training_tt.png` the logic's training trace
at tt on the measurements of `lane_tt_w1` (`make wire-plots`).

The closing run of `.ci/run` on a clean clone of commit 3696dcc (2026-12-20, 22:13 UTC, with
`../shared` beside it and an empty HOME) passed its 248 unit tests and ended `signoff run` with
SIGNOFF OPEN, every failure on `signoff/pending` and the faults check at 3 of 3. Its 136 figures
equal those of the table's run. It took 41.5 minutes on 8 cores and 12,759 CPU s (user and
system, by `time`), against the plan's 30 minutes and 12,000 CPU s, so both are missed and listed
as open items. The same work cost 11,475 CPU s and 39.6 minutes in the table's run, and every
bench took 5 to 20 % more CPU in the closing run. A last run of `.ci/run` on a clean clone of
commit 8c11bda (2026-12-20, 23:09 UTC, documents changed only) exited 0 with the same 136 figures
and SIGNOFF OPEN, in 38.1 minutes and 11,422 CPU s. In it a lane run cost 554 to 661 CPU s with its
block runs (240 to 390 CPU s of them) and 0.99 to 1.41 CPU s a compared bit in its transient, a
`lane_short` run 590 to 647 CPU s, the offset bench 371 to 479 CPU s a corner, the logic bench
110 CPU s, and the faults check 634 s of wall time, most of it the `blocks` bench of the fault
`clk180_driver_gate`, which sign-off runs at two corners at a time. The eye of the typical lane at
the summer outputs is `doc/lane_eye_tt.png` (made by `benches/plot_eye.py` from the tt lane of the
closing CI run on commit 708d025, whose lane figures are those of the table); the channels' loss
is `doc/channel_loss.png`.

Not built yet, and listed in `signoff/pending`: the logic's OpenROAD flow with its planted layout
fault, and the datasheet.

## 3 Getting started

On a fresh machine of the project's kind (ngspice 45 with OSDI, the ASAP7 kit under
`$PDK_ROOT`, Icarus Verilog 13, Yosys with `read_slang` and the `signoff` command on the path), two
commands cover the work:

| Command | What it does |
|---|---|
| `make lane` | runs the lane at typical once: block runs, the logic's training around the model and the whole transistor slice on the long channel, and prints its figures and rows. It exits 0 when the lane ran; sign-off judges every lane row at tt there, the slow-corner rows too, so its verdict is printed only |
| `.ci/run` | installs what the project uses (cocotb from PyPI among them), regenerates the channels, runs the project's tests, then `signoff run` whole, and prints the open items |

`make test` runs the same tests and sign-off without the installs, and `make logic` the logic
testbench alone. Longer runs stay outside CI and record their results, failures too: `make crossed`
(each block's shortest bench at the crossed corners, written to `doc/crossed_corners.rst`), `make
draws` (the lane over more mismatch draws and PRBS15) and `make clock-spacing` (the clk0-to-clk180
spacing over 20 draws) and `make wire-margins` (every margin at every corner with the wire loads
as drawn and doubled, written to `doc/wire_margins.rst`). `make plots` redraws
`doc/channel_loss.png`, `make wire-plots` the model's bathtub and the training trace from the runs
of `make wire-margins`, and `python3 benches/plot_eye.py RUN_FOLDER` the eye from a lane run.

## 4 Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this
repository. `signoff run signoff/havrix.toml` runs every bench of `signoff/havrix.toml` at every
corner and holds each figure to the specification's limits, which are kept unchanged in
`signoff/havrix.limits.toml`. Its last line decides: only `SIGNOFF PASS` is signed off. A run that
ends with `SIGNOFF OPEN` has every failure listed in `signoff/pending`, which names each unmet row
and each part of the specification not built yet, with its reason.

## 5 Repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and `rx_slice.sp`, which joins them |
| `channels/` | channel fit (`fit.py`), the generated ladders, the `channel` bench and its plot |
| `rtl/` | the byte lane's SystemVerilog, one module a file, with its ports, register map and testbench cases (`rtl/README.rst`) |
| `benches/` | ngspice decks and the command benches (`lane.py`, `offset.py`, `logic.py`) with their measurement code, and the logic's closed loop around the model (`closed_loop.py`) |
| `model/` | the link model, calibration, adaptation, the word source of the closed loop and the error-rate estimate (see `model/README.rst`) |
| `tests/` | the project's own tests, inputs in `tests/cases/`, the cocotb testbench in `tests/logic/` and the planted faults in `tests/faults/` |
| `doc/` | design review, design notes, attempts and plots |
| `signoff/` | sign-off configuration, locked limits and the open items |
