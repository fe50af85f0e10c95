#!/usr/bin/env python3
# ==============================================================================
# draws.py -- the lane over more mismatch draws and a second pattern
# ==============================================================================

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNER = "ss_hot"
# draw 1 is the lane's own and draw 2 is held by a project row
DRAWS = (3, 4, 5, 6)
SECOND_PATTERN = "prbs15"
CELLS = ["termination", "vref", "bias", "ctle", "summer", "slicer", "error_slicer",
         "strobe_rx", "delay_line", "divider", "deserialiser"]
FIGURES = ("errors", "bits", "eye_height_mv", "eye_width_ui", "run_cpu_s")


def benches():
    """(bench name, lane.py arguments) of every run."""
    found = [(f"lane_draw{draw}", f"--draw {draw}") for draw in DRAWS]
    found.append((f"lane_{SECOND_PATTERN}", f"--draw 1 --pattern {SECOND_PATTERN}"))
    return found


def configuration(folder):
    """A configuration on top of the project's one, with a lane bench for each run."""
    lines = ['include = "signoff/havrix.toml"', ""]
    for name, options in benches():
        lines += ["[[bench]]", f'name    = "{name}"', f'command = "python3 benches/lane.py lane {options}"',
                  f"cell    = {CELLS!r}".replace("'", '"'), "minutes = 60", ""]
    path = folder / "draws.toml"
    path.write_text("\n".join(lines))
    return path


def run(folder, config, corner, name):
    out = folder / name
    line = ["signoff", "sim", str(config), name, "--corner", corner, "--out", str(out), "-j", "1"]
    log = folder / f"{name}.txt"
    with open(log, "w") as stream:
        done = subprocess.run(line, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    figures = {}
    for line in text.split("\n"):
        if line.startswith(f"{name} ") and ": " in line:
            for pair in line.split(": ", 1)[1].split(", "):
                key, _, value = pair.partition("=")
                try:
                    figures[key] = float(value.split("..")[0])
                except ValueError:
                    pass
    stopped = done.returncode != 0 or any(key not in figures for key in FIGURES)
    reason = ""
    if stopped:
        lines = [line.strip() for line in text.split("\n") if line.strip()]
        reason = next((line for line in reversed(lines) if "failed" in line.lower() or "error" in line.lower()),
                      lines[-1] if lines else "no output")
    return {"bench": name, "out": out, "figures": figures, "stopped": stopped, "reason": reason}


def table(results, corner):
    header = ["Run", "Corner", "Errors", "Bits", "Eye height (mV)", "Eye width (UI)", "CPU s", "Folder"]
    rows = []
    for result in results:
        figures = result["figures"]
        if result["stopped"]:
            rows.append([result["bench"], corner, "stopped", "", "", "", "", result["out"].name])
        else:
            rows.append([result["bench"], corner, f"{figures['errors']:.0f}", f"{figures['bits']:.0f}",
                         f"{figures['eye_height_mv']:.1f}", f"{figures['eye_width_ui']:.3f}",
                         f"{figures['run_cpu_s']:.0f}", result["out"].name])
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def main():
    parser = argparse.ArgumentParser(description="Havrix lane over more mismatch draws and a second pattern")
    parser.add_argument("folder", type=Path, help="folder for the runs")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--jobs", type=int, default=2, help="runs at once, one core each")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    config = configuration(folder)

    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        results = list(pool.map(lambda item: run(folder, config, arguments.corner, item[0]), benches()))
    text = table(results, arguments.corner)
    (folder / "results.rst").write_text(text + "\n")
    print(text)
    for result in results:
        if result["stopped"]:
            print(f"{result['bench']} stopped: {result['reason']}", file=sys.stderr)
    if any(result["stopped"] for result in results):
        sys.exit(1)


if __name__ == "__main__":
    main()
