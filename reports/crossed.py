#!/usr/bin/env python3
# ==============================================================================
# crossed.py -- block benches at the crossed corners
# ==============================================================================

import argparse
import datetime
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/havrix.toml"
LIMITS = "signoff/havrix.limits.toml"
DOCUMENT = ROOT / "doc" / "crossed_corners.rst"

# name, locked corner, settings on top of it, what it crosses
CROSSINGS = (
    ("slow_cold_high", "ss_cold", {"vdd": 0.735}, "slow process at 0 C with the high supply"),
    ("fast_hot_low", "ff", {"vdd": 0.665, "temp": 105}, "fast process at 105 C with the low supply"),
    ("fast_passives", "ss_hot", {"rscale": 0.85, "cscale": 0.85}, "fast resistors and capacitors on slow transistors"),
    ("slow_passives", "ff", {"rscale": 1.15, "cscale": 1.15}, "slow resistors and capacitors on fast transistors"),
)

# bench, the blocks it is the shortest run of, the crossings it runs at
BENCHES = (
    ("ctle", "CTLE", None),
    ("tap1", "summers, data slicers and the tap-1 path", None),
    ("blocks", "termination, reference, bias, strobe receiver, delay line, divider, deserialiser, trim step", None),
    # the trim's reach is least at slow-cold, and the spread referred to the slicers is largest with
    # high resistors on fast transistors; the offset bench costs about 700 CPU s a run
    ("offset", "trim range and residual after trim", ("slow_cold_high", "slow_passives")),
)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def runs():
    for crossing, corner, settings, _ in CROSSINGS:
        for bench, _, only in BENCHES:
            if only is None or crossing in only:
                yield crossing, corner, settings, bench


def configuration(folder):
    """The project's configuration with each crossing added as a corner of its own.

    A crossing is a corner and not an --at on a locked one, because signoff refuses rscale and
    cscale in --at on a deck that names them only inside the cells.
    """
    locked = {corner["name"]: corner for corner in tomllib.loads((ROOT / LIMITS).read_text())["corner"]}
    lines = [f'include = "{CONFIG}"', ""]
    for crossing, corner, settings, _ in CROSSINGS:
        if corner not in locked:
            raise SystemExit(f"crossed.py: no locked corner {corner}")
        base = locked[corner]
        params = base.get("params", {}) | {name: value for name, value in settings.items() if name not in ("vdd", "temp")}
        lines += ["[[corner]]", f'name    = "{crossing}"', f'process = "{base["process"]}"',
                  f"vdd     = {settings.get('vdd', base['vdd'])}", f"temp    = {settings.get('temp', base['temp'])}",
                  "params  = { " + ", ".join(f"{name} = {value}" for name, value in params.items()) + " }", ""]
    path = folder / "crossed.toml"
    path.write_text("\n".join(lines))
    return path


def command(folder, crossing, corner, settings, bench):
    out = folder / f"{crossing}_{bench}"
    line = ["signoff", "sim", str(folder / "crossed.toml"), bench, "--corner", crossing, "--out", str(out), "-j", "1"]
    return line, out


def run(folder, crossing, corner, settings, bench, again=True):
    """One bench at one crossing; with again false, the result of an earlier run in folder."""
    line, out = command(folder, crossing, corner, settings, bench)
    log = folder / f"{crossing}_{bench}.txt"
    if again:
        with open(log, "w") as stream:
            stream.write(" ".join(line) + "\n")
            stream.flush()
            done = subprocess.run(line, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        (folder / f"{crossing}_{bench}.status").write_text(f"{done.returncode}\n")
    status = folder / f"{crossing}_{bench}.status"
    if not log.is_file():
        return {"crossing": crossing, "bench": bench, "status": "not run", "log": log, "text": "not run", "table": None}
    text = log.read_text(errors="replace")
    if status.is_file():
        code = int(status.read_text())
    else:
        # a run whose exit status was not kept counts as stopped unless signoff closed it normally
        code = 0 if text.rstrip().split("\n")[-1].startswith("Not a sign-off") else "unknown"
    return {"crossing": crossing, "bench": bench, "status": code, "log": log, "text": text,
            "table": table_rows(out / "spec" / "table.md")}


def table_rows(path):
    """The rows of the table that signoff sim leaves, as lists of cells; none if it left no table."""
    if not path.is_file():
        return None
    rows = []
    for line in path.read_text().split("\n")[2:]:
        if line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
    return rows


# ------------------------------------------------------------------------------
# Results document
# ------------------------------------------------------------------------------

def stopped(result):
    """A run that printed no figures; signoff also exits 1 on a missed row, which is not a stop."""
    head = f"{result['bench']} {result['crossing']}"
    return result["table"] is None or not any(line.startswith(head) for line in result["text"].split("\n"))


def failure(result):
    """Why a run gave no figures, from its log."""
    lines = [line.strip() for line in result["text"].split("\n") if line.strip()]
    for line in reversed(lines):
        if "failed" in line.lower() or "error" in line.lower():
            return line
    return lines[-1] if lines else "no output"


def printed(result):
    """The row lines that signoff sim prints for the run, or its figure line where it judged no row."""
    lines = result["text"].split("\n")
    rows = [line.strip() for line in lines if line.startswith("row ")]
    if rows:
        return rows
    return [line.split(": ", 1)[1] for line in lines if line.startswith(result["bench"] + " ") and ": " in line][:1]


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def project_path(folder):
    """A folder as the reports name it, relative to the project's root, so no machine's own path shows."""
    return Path(os.path.relpath(Path(folder).resolve(), ROOT)).as_posix()


def revision():
    found = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return found.stdout.strip() or "unknown"


def document(folder, results, started, finished, tree):
    title = "Havrix crossed corners"
    lines = ["=" * len(title), title, "=" * len(title), "",
             "This file is written by ``make crossed`` (``reports/crossed.py``) from its runs and is",
             "not edited by hand. The runs are ``signoff sim`` on the schematic (the netlists of",
             "cells/ in ngspice on the ASAP7 models, no layout), each bench once at each crossing,",
             f"in {project_path(folder)}, from "
             f"{started:%Y-%m-%d %H:%M} to {finished:%H:%M} UTC on the tree {tree}.",
             "Causes and remedies of the failures are kept in the design notes, section",
             "Lane benches, note Crossed corners.", ""]

    lines += ["1 Crossings", "===========", "",
              "Each crossing is a locked corner with some of its settings moved to the other end",
              "of the specification's range, as the table gives.", ""]
    lines += rst_table(["Crossing", "Corner", "Settings", "Crosses"],
                       [[name, corner, ", ".join(f"{key} {value}" for key, value in settings.items()), about]
                        for name, corner, settings, about in CROSSINGS])
    lines += ["", "The benches and the blocks that each is the shortest run of are these.", ""]
    lines += rst_table(["Bench", "Blocks", "Crossings"],
                       [[bench, blocks, "all" if only is None else ", ".join(only)] for bench, blocks, only in BENCHES])

    lines += ["", "2 Rows", "======", "",
              "The table holds every row that signoff judged on each run, with its status as",
              "signoff gave it. signoff exits with status 1 when a row is missed. A run that",
              "stopped has no rows and is listed in section 3.", ""]
    rows = []
    for result in results:
        for row in result["table"] or []:
            name, limit, worst, unit, where, _, _, status = (row + [""] * 8)[:8]
            rows.append([where, result["bench"], name, f"{limit} {unit}".strip(), worst, status])
    lines += rst_table(["Where", "Bench", "Row", "Limit", "Worst", "Status"], rows) if rows else ["No row was judged."]

    lines += ["", "3 Runs", "======", "",
              "Every run is listed with its exit status and what it printed or why it stopped.", ""]
    for result in results:
        head = f"{result['crossing']}, {result['bench']}"
        lines += [head, "-" * len(head), ""]
        if not stopped(result):
            lines += [f"Ran through (exit status {result['status']}), and signoff printed:", "", "::", ""]
            lines += ["    " + line for line in printed(result) or ["(nothing)"]]
            lines.append("")
        else:
            lines += [f"Stopped (exit status {result['status']}):", "", "::", "", "    " + failure(result), ""]
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Havrix block benches at the crossed corners")
    parser.add_argument("folder", type=Path, help="folder for the runs")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once, one core each")
    parser.add_argument("--document", type=Path, default=DOCUMENT, help="results file to write")
    parser.add_argument("--report", action="store_true", help="write the results of the runs already in folder")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    configuration(folder)
    tree = revision() + (", read back later" if arguments.report else "")
    started = datetime.datetime.now(datetime.timezone.utc)
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        results = list(pool.map(lambda item: run(folder, *item, again=not arguments.report), runs()))
    finished = datetime.datetime.now(datetime.timezone.utc)
    if arguments.report:
        logs = [result["log"].stat().st_mtime for result in results if result["log"].is_file()]
        if logs:
            started = datetime.datetime.fromtimestamp(min(logs), datetime.timezone.utc)
            finished = datetime.datetime.fromtimestamp(max(logs), datetime.timezone.utc)
    arguments.document.write_text(document(folder, results, started, finished, tree))

    halted = [result for result in results if stopped(result)]
    for result in results:
        missed = [row[0] for row in result["table"] or [] if len(row) > 7 and row[7].startswith("missed")]
        state = "stopped" if result in halted else "ran" + (f", missed {', '.join(missed)}" if missed else "")
        print(f"{result['crossing']:16s} {result['bench']:7s} {state}")
    print(f"results written to {arguments.document}")
    if halted:
        print(f"{len(halted)} of {len(results)} runs stopped", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
