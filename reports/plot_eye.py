#!/usr/bin/env python3
# ==============================================================================
# plot_eye.py -- generates doc/lane_eye_tt.png from a lane run
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import decks, lane, measure, spice  # noqa: E402

OUTPUT = spice.ROOT / "doc" / "lane_eye_tt.png"


def main():
    parser = argparse.ArgumentParser(description="Plot the summer-output eye of a lane run.")
    parser.add_argument("folder", help="the lane bench's run folder (holds lane_analog.dat and measurements.json)")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--title", default="lane at tt, transistors, long channel")
    options = parser.parse_args()
    folder = Path(options.folder)
    runner = spice.Runner(folder, "")
    time, (ye, yo, clk0, clk180, _) = decks.wave(runner.table("lane_analog.dat", 5), 5)
    found = json.loads((folder / "measurements.json").read_text())
    victim = np.array(lane.model.prbs7(lane.VICTIM_SEED, lane.PREAMBLE + lane.COMPARED + 200))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.0), sharey=True)
    instants = {"even": measure.crossings(time, clk0, options.vdd / 2),
                "odd": measure.crossings(time, clk180, options.vdd / 2)}
    # the trim codes are not in the measurements, so the untrimmed threshold picks the bit latency
    thresholds = {half: lane.slicer_threshold(found["slicers"][half], lane.TRIM_CENTRE) for half in instants}
    latency = lane._sample_latency(time, ye, yo, instants, thresholds, victim)
    offsets = np.arange(-lane.UI, lane.UI, 1e-12)
    for axis, (half, wave) in zip(axes, (("even", ye), ("odd", yo))):
        index = np.floor((instants[half] - lane.START) / lane.UI).astype(int) - latency
        keep = (index >= lane.PREAMBLE) & (index < lane.PREAMBLE + lane.COMPARED) & \
            (instants[half] + lane.UI < time[-1]) & (instants[half] - lane.UI > time[0])
        for instant, bit in zip(instants[half][keep], victim[index[keep]]):
            axis.plot(offsets * 1e12, measure.sample(time, wave, instant + offsets) * 1e3,
                      color="tab:blue" if bit else "tab:red", alpha=0.25, linewidth=0.6)
        axis.axvline(0, color="black", linewidth=0.8)
        axis.set_title(f"{half} summer, {int(keep.sum())} bits", fontsize=9)
        axis.set_xlabel("time from the slicer clock at 50 % (ps)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("summer output y (mV)")
    figure.suptitle(f"Summer-output eye, {options.title} (blue: sent one, red: sent zero)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=64)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
