#!/usr/bin/env python3
# ==============================================================================
# plot_bathtub.py -- model bathtub of two lane runs, wire loads
# ==============================================================================

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import model  # noqa: E402
from model import estimate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "wire_bathtub_ss_hot.png"
TRAINING_SEED = 3
CODES_LINE = re.compile(r"^# lane codes: (.+)$")


class BathtubError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs of one lane run
# ------------------------------------------------------------------------------

def lane_codes(text):
    """The codes the lane ran at, from its log line, as a dict of integers."""
    lines = [found.group(1) for found in map(CODES_LINE.match, text.split("\n")) if found]
    if len(lines) != 1:
        raise BathtubError(f"the lane log holds {len(lines)} lines of lane codes, expected one")
    codes = {}
    for pair in lines[0].split(", "):
        name, _, value = pair.strip().partition(" ")
        if not name or not re.fullmatch(r"-?\d+", value):
            raise BathtubError(f"lane codes: {pair!r} is not a name and a code")
        codes[name] = int(value)
    for name in ("trim_even", "trim_odd", "h1", "h2", "dly", "ctle_code"):
        if name not in codes:
            raise BathtubError(f"lane codes: {name} is missing")
    return codes


def run_name(folder):
    """The run's own folder name above spec/BENCH/CORNER, or the folder itself."""
    parts = Path(folder).resolve().parts
    return parts[-4] if len(parts) > 4 and parts[-3] == "spec" else str(folder)


def lane_inputs(folder):
    """The measurements and codes of one lane run folder."""
    folder = Path(folder)
    try:
        found = json.loads((folder / "measurements.json").read_text())
        text = (folder / "command.log").read_text(errors="replace")
    except (OSError, json.JSONDecodeError) as error:
        raise BathtubError(f"{folder}: {error}") from None
    return found | {"clock": found["clocks"]["long"]}, lane_codes(text)


# ------------------------------------------------------------------------------
# Opening of a bathtub
# ------------------------------------------------------------------------------

def opening(offset_ui, ber):
    """Edges and width of the bathtub around offset 0 where the rate stays at or below 1e-12.

    Returns the left and right edge in UI (left negative) and the width between them, each edge
    interpolated on log10 of the rate as the estimate's margin does. A phase 0 above 1e-12 has no
    opening and gives zeros.
    """
    offsets = np.asarray(offset_ui, float)
    rates = np.asarray(ber, float)
    if offsets.ndim != 1 or offsets.shape != rates.shape or offsets.size < 3:
        raise BathtubError("a bathtub needs matching offsets and rates, three or more")
    if not np.all(np.isfinite(rates)) or np.any(rates < 0) or np.any(np.diff(offsets) <= 0):
        raise BathtubError("a bathtub needs finite rates of zero or more on rising offsets")
    if not offsets[0] < 0 < offsets[-1]:
        raise BathtubError("the bathtub's offsets do not span phase 0")
    left = estimate._edge(offsets, rates, -1)
    right = estimate._edge(offsets, rates, +1)
    return {"left_ui": -left, "right_ui": right, "width_ui": left + right}


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Model bathtub of the long channel at two wire loads")
    parser.add_argument("drawn", type=Path, help="lane run folder with wirefactor 1")
    parser.add_argument("doubled", type=Path, help="lane run folder with wirefactor 2")
    parser.add_argument("--title", default="ss_hot, long channel")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args()

    curves = []
    for factor, folder in ((1, options.drawn), (2, options.doubled)):
        meas, codes = lane_inputs(folder)
        found = model.margin(meas, "long", codes, TRAINING_SEED)
        half = found["worse_half"]
        offsets = np.array(found["bathtub"]["offset_ui"])
        rates = np.array(found["bathtub"]["ber"][half])
        edges = opening(offsets, rates)
        curves.append((factor, half, offsets, rates, edges, found))
        print(f"wirefactor {factor}: worse half {half}, margin {found['timing_margin_ui']:.3f} UI, opening "
              f"{edges['width_ui']:.3f} UI ({edges['left_ui']:+.3f} to {edges['right_ui']:+.3f}), noise "
              f"{found['noise_v_rms'] * 1e3:.2f} mV rms, jitter {found['jitter_s_rms'] * 1e12:.2f} ps rms")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.0, 3.4))
    for (factor, half, offsets, rates, edges, found), colour in zip(curves, ("tab:blue", "tab:red")):
        axis.semilogy(offsets, np.clip(rates, 1e-24, 1), color=colour, linewidth=1.2,
                      label=f"wirefactor {factor}, {half} half: opening {edges['width_ui']:.3f} UI, "
                            f"margin {found['timing_margin_ui']:.3f} UI")
        for edge in (edges["left_ui"], edges["right_ui"]):
            axis.axvline(edge, color=colour, linewidth=0.6, linestyle=":")
        axis.text(0.02, 0.06 + 0.09 * (factor - 1),
                  f"wirefactor {factor}: noise {found['noise_v_rms'] * 1e3:.2f} mV rms, "
                  f"jitter {found['jitter_s_rms'] * 1e12:.2f} ps rms "
                  f"(supply {found['supply_jitter_s_rms'] * 1e12:.2f} ps)",
                  transform=axis.transAxes, fontsize=7, color=colour)
    axis.axhline(estimate.TARGET_BER, color="black", linewidth=0.8, linestyle="--")
    axis.set_ylim(1e-24, 1)
    axis.set_xlim(-0.3, 0.3)
    axis.set_xlabel("sampling phase from the trained phase (UI)")
    axis.set_ylabel("estimated error rate")
    axis.set_title(f"Model bathtub at the trained codes, {options.title}", fontsize=9)
    figure.text(0.01, 0.01, "model estimate from the lane runs " + ", ".join(run_name(folder) for folder in
                (options.drawn, options.doubled)), fontsize=6, color="dimgray")
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(options.output, dpi=72)
    print(f"wrote {options.output}")


if __name__ == "__main__":
    try:
        main()
    except (BathtubError, model.ModelError) as error:
        print(f"plot_bathtub.py failed: {error}", file=sys.stderr)
        sys.exit(1)
