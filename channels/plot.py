#!/usr/bin/env python3
# ==============================================================================
# plot.py -- generates doc/channel_loss.png from an ngspice AC run
# ==============================================================================

import argparse
import sys
import tempfile

import bench

OUTPUT = bench.HERE.parent / "doc" / "channel_loss.png"
STEP_HZ = 20e6
TOP_HZ = 20e9

LABELS = {
    "short": "short channel, S21",
    "long":  "long channel, S21 (neighbours quiet)",
    "fext1": "long channel, far end from agg1",
    "fext2": "long channel, far end from agg2",
}


def main():
    parser = argparse.ArgumentParser(description="Plot channel loss and far-end coupling.")
    parser.add_argument("--folder", help="run folder for ngspice (default: a temporary one)")
    options = parser.parse_args()
    folder = bench.prepare(options.folder or tempfile.mkdtemp(prefix="channels-plot-"))

    try:
        bench.run([bench.write_deck(folder, "channel_plot", bench.ac_deck(STEP_HZ, TOP_HZ, STEP_HZ))])
        freq, responses = bench.read_table(folder / "ac.txt", len(bench.AC_CASES), complex_values=True)
        curves = {case: [bench.gain_db(freq, 2 * responses[:, index], at) for at in freq]
                  for index, case in enumerate(bench.AC_CASES)}
    except bench.ChannelError as error:
        print(f"channel plot failed: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for case, values in curves.items():
        axes.plot(freq / 1e9, values, label=LABELS[case], linewidth=1.2,
                  linestyle="-" if case in ("short", "long") else "--")
    axes.axvline(bench.REFERENCE_HZ / 1e9, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlim(0, TOP_HZ / 1e9)
    axes.set_ylim(-60, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Channel models, ngspice AC run of the RLGC ladders\n"
                   "(channels/short.sp, channels/long.sp, 50 ohm ports, pads excluded)", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT, pil_kwargs={"optimize": True})
    print(f"wrote {OUTPUT.relative_to(bench.HERE.parent)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
