#!/usr/bin/env python3
# ==============================================================================
# clock_spacing.py -- clk0 to clk180 spacing over mismatch draws
# ==============================================================================

import argparse
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blocks, decks, measure, netlist, spice  # noqa: E402
from benches.decks import UI, bus  # noqa: E402

CONFIG = spice.ROOT / "signoff" / "havrix.toml"
LIMITS = spice.ROOT / "signoff" / "havrix.limits.toml"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
START = 100e-12
CYCLES = 16
# the strobe reaches the pads about 1.3 ns after it starts, through the long channel
SETTLED = 2.0e-9
CODES = (0, 63)
# two slicers' clock pins on each clock, in place of the slicers
SLICER_LOAD = 4e-15
# half a period, plus or minus this, is the spacing's budget
BUDGET = 3e-12


# ------------------------------------------------------------------------------
# Setup
# ------------------------------------------------------------------------------

def corner_settings(name):
    """Model file, temperature, supply and parameters of a corner of the locked limits."""
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        if corner["name"] == name:
            return corner
    raise spice.SimulationError(f"no corner {name!r} in {LIMITS.name}")


def cells_text():
    """Every listed cell of the configuration, as one netlist."""
    names = tomllib.loads(CONFIG.read_text())["library"]["cells"]
    return "\n".join((spice.ROOT / "cells" / f"{name}.sp").read_text() for name in names)


def header(corner, cells):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = root / "asap7" / "models" / "ngspice" / MODELS[corner["process"]]
    return f"{decks.includes(models, cells)}\n.temp {corner['temp']}"


def start_up(folder):
    """ngspice's start-up file for hand runs: one thread and the kit's OSDI model."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    (folder / ".spiceinit").write_text("\n".join([
        "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
        f"osdi {root / 'asap7' / 'models' / 'osdi' / 'bsimcmg.osdi'}"]) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


# ------------------------------------------------------------------------------
# One draw
# ------------------------------------------------------------------------------

def spacing_errors(runner, vdd):
    """clk0 to clk180 spacing less half a period, at each delay code of CODES."""
    stop = START + 2 * UI * CYCLES
    lines = [decks.supplies(vdd), "xbias vdd 0 nbias bias", blocks.strobe("long", vdd, CYCLES, START), blocks.clock_path(),
             *(f"Cslicers_{net} {net} 0 {SLICER_LOAD:g}" for net in ("clk0", "clk180")),
             *(f"Vdata_{net} {net} 0 0" for net in ("d_e", "d_o", "e_even")),
             blocks.enable(vdd)]
    found = {}
    for code in CODES:
        runner.run(f"spacing_{code}", "\n".join([*lines, bus("dly", 6, code, vdd), f".tran 1p {stop:.4e}", ".control", "run",
                                                 f"wrdata spacing_{code}.dat v(clk0) v(clk180)", ".endc"]))
        time, (clk0, clk180) = decks.wave(runner.table(f"spacing_{code}.dat", 2), 2)
        spacing, period = blocks.clock_spacing(time, clk0, clk180, vdd, SETTLED, time[-1] - 2 * UI)
        if abs(period - 2 * UI) > 0.01 * UI:
            raise spice.SimulationError(f"code {code}: clk0 period {period * 1e12:.1f} ps, not the strobe's")
        found[code] = spacing - period / 2
    return found


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="clk0 to clk180 spacing of the drawn clock path")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--out", default="build/clk_spacing")
    arguments = parser.parse_args()
    corner = corner_settings(arguments.corner)
    vdd = corner["vdd"]
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start_up(folder)
    params = {"vdd": vdd} | corner["params"]
    text = cells_text()

    rows, seconds = {}, 0.0
    for seed in [None, *range(1, arguments.seeds + 1)]:
        name = "nominal" if seed is None else f"seed{seed}"
        drawn, draws = netlist.drawn(text, seed)
        if seed is not None and not (draws.get(blocks.STROBE_RX) and draws.get(blocks.DELAY_LINE)):
            raise netlist.NetlistError("the clock path was not drawn")
        (folder / name).mkdir(exist_ok=True)
        cells = folder / name / "cells_drawn.spice"
        cells.write_text(drawn)
        runner = spice.Runner(folder / name, header(corner, cells), params)
        rows[name] = spacing_errors(runner, vdd)
        seconds += sum(runner.cpu_seconds.values())
        print(f"# {name}: spacing less half a period " +
              ", ".join(f"code {code} {value * 1e12:+.2f} ps" for code, value in rows[name].items()), flush=True)

    drawn_rows = np.array([[rows[name][code] for code in CODES] for name in rows if name != "nominal"])
    if not drawn_rows.size:
        raise spice.SimulationError("no draw was run")
    worst = float(np.max(np.abs(drawn_rows)))
    print(f"draws = {drawn_rows.shape[0]}")
    for index, code in enumerate(CODES):
        print(f"nominal_error_ps_code{code} = {rows['nominal'][code] * 1e12:.3f}")
        print(f"mean_error_ps_code{code} = {np.mean(drawn_rows[:, index]) * 1e12:.3f}")
        print(f"sigma_ps_code{code} = {np.std(drawn_rows[:, index]) * 1e12:.3f}")
    print(f"worst_error_ps = {worst * 1e12:.3f}")
    print(f"draws_outside_budget = {int(np.count_nonzero(np.max(np.abs(drawn_rows), axis=1) > BUDGET))}")
    print(f"cpu_s = {seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, netlist.NetlistError, OSError, KeyError) as error:
        print(f"clock_spacing.py failed: {error}", file=sys.stderr)
        sys.exit(1)
