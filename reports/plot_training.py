#!/usr/bin/env python3
# ==============================================================================
# plot_training.py -- training trace of the logic's closed loop
# ==============================================================================

import argparse
import json
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import closed_loop  # noqa: E402
from reports import plot_bathtub  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "wire_training_tt.png"
TRAINING_SEED = 3
TRACED = (("trim_even", "trims"), ("trim_odd", "trims"), ("trim_err", "trims"),
          ("level", "taps"), ("h1", "taps"), ("h2", "taps"))


def series(trace, slice_index=0):
    """Cycles and each traced code of one slice, from the chunks of a closed-loop trace."""
    if not trace:
        raise closed_loop.LoopError("the closed loop returned no trace")
    cycles = [entry["cycle"] for entry in trace]
    if any(later <= earlier for earlier, later in zip(cycles, cycles[1:])):
        raise closed_loop.LoopError("the trace's cycles do not rise")
    codes = {}
    for name, _ in TRACED:
        try:
            codes[name] = [entry["codes"][name][slice_index] for entry in trace]
        except (KeyError, IndexError):
            raise closed_loop.LoopError(f"the trace lacks {name} of slice {slice_index}") from None
    return cycles, codes


def main():
    parser = argparse.ArgumentParser(description="Codes against controller cycles while the logic trains")
    parser.add_argument("folder", type=Path, help="lane run folder holding measurements.json")
    parser.add_argument("--channel", choices=("long", "short"), default="long")
    parser.add_argument("--title", default="tt, long channel")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args()

    found = json.loads((options.folder / "measurements.json").read_text())
    meas = found | {"clock": found["clocks"][options.channel]}
    with tempfile.TemporaryDirectory(prefix="havrix_trace_") as folder:
        result = closed_loop.train_rtl(meas, options.channel, TRAINING_SEED, folder=folder, trace=True)
    cycles, codes = series(result.get("trace"))
    print(f"trained in {result['cycles']} cycles ({result['time_us']} us), codes {result['codes']}, "
          f"{len(cycles)} chunks traced")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.0), sharex=True)
    for name, group in TRACED:
        axis = upper if group == "trims" else lower
        axis.step(cycles, codes[name], where="post", linewidth=1.0, label=name)
    for axis, label in ((upper, "trim code"), (lower, "tap and level code")):
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="center right")
    lower.set_xlabel("controller cycles from reset (750 MHz)")
    figure.text(0.01, 0.01, f"logic in Icarus around the model, measurements of {plot_bathtub.run_name(options.folder)}",
                fontsize=6, color="dimgray")
    upper.set_title(f"Training in the logic's closed loop, {options.title}, slice 0\n"
                    f"{result['cycles']} cycles from calibration to adapt_done", fontsize=9)
    figure.tight_layout()
    figure.savefig(options.output, dpi=72)
    print(f"wrote {options.output}")


if __name__ == "__main__":
    try:
        main()
    except (closed_loop.LoopError, OSError, json.JSONDecodeError, KeyError) as error:
        print(f"plot_training.py failed: {error}", file=sys.stderr)
        sys.exit(1)
