#!/usr/bin/env python3
# ==============================================================================
# draws.py -- the lane over mismatch draws at every corner
# ==============================================================================

import argparse
import datetime
import json
import math
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from reports.crossed import project_path, revision, rst_table  # noqa: E402

DOCUMENT = ROOT / "doc" / "draws.rst"
LIMITS = ROOT / "signoff" / "havrix.limits.toml"
# held by the rows of their own below
COUNTED = ("errors", "eout_mismatches")
# the command, tree, selection and times of a run, kept in its folder
RECORD = "run.json"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff")
# draw 1 is the lane bench's own and draw 2 that of lane_draw2
DRAWS = (1, 2, 3, 4, 5, 6, 7, 8)
# the second pattern runs once, at this corner and draw
SECOND_PATTERN = ("prbs15", "ss_hot", 1)
CELLS = ["termination", "vref", "bias", "ctle", "summer", "slicer", "error_slicer",
         "strobe_rx", "delay_line", "divider", "deserialiser"]
FIGURES = ("errors", "bits", "eye_height_mv", "eye_width_ui", "model_gap_pct", "eout_mismatches", "eout_checked",
           "run_cpu_s")
ASSIGNMENT = re.compile(r"^([A-Za-z_]\w*) =(.*)$")
FAILED = re.compile(r"^\s*lane\.py failed: (.+)$")
TRACEBACK_END = re.compile(r"^\s*(\w+(?:Error|Exception|Interrupt)\b.*)$")


class DrawsError(ValueError):
    """A run's log that can't be read."""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Run:
    """One lane run: a corner, a mismatch draw and the data pattern."""

    def __init__(self, corner, draw, pattern="prbs7"):
        self.corner, self.draw, self.pattern = corner, draw, pattern

    @property
    def bench(self):
        return f"draw{self.draw}" + ("" if self.pattern == "prbs7" else f"_{self.pattern}")

    @property
    def key(self):
        return f"{self.corner}_{self.bench}"

    @property
    def options(self):
        return f"--draw {self.draw}" + ("" if self.pattern == "prbs7" else f" --pattern {self.pattern}")


def runs(corners=CORNERS, draws=DRAWS):
    """Every run of the selection: each draw at each corner, and the second pattern where selected."""
    found = [Run(corner, draw) for draw in draws for corner in corners]
    pattern, corner, draw = SECOND_PATTERN
    if corner in corners and draw in draws:
        found.append(Run(corner, draw, pattern))
    return found


def configuration(folder, selected):
    """A configuration on top of the project's one, with a lane bench for each draw and pattern."""
    lines = ['include = "signoff/havrix.toml"', ""]
    for bench, options in sorted({(run.bench, run.options) for run in selected}):
        lines += ["[[bench]]", f'name    = "{bench}"', f'command = "python3 benches/lane.py lane {options}"',
                  f"cell    = {CELLS!r}".replace("'", '"'), "minutes = 60", ""]
    path = folder / "draws.toml"
    path.write_text("\n".join(lines))
    return path


def bench_log(folder, run):
    """The log that lane.py wrote for the run, or None where signoff left none."""
    path = folder / run.key / "spec" / run.bench / run.corner / "command.log"
    return path if path.is_file() else None


def execute(folder, config, run):
    """One run through signoff sim; its own output and exit status are kept beside its folder."""
    line = ["signoff", "sim", str(config), run.bench, "--corner", run.corner, "--out", str(folder / run.key), "-j", "1"]
    with open(folder / f"{run.key}.txt", "w") as stream:
        stream.write(shlex.join(line) + "\n")
        stream.flush()
        done = subprocess.run(line, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    (folder / f"{run.key}.status").write_text(f"{done.returncode}\n")


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def parse_figures(text):
    """The figures that a lane log prints, as {name: value}.

    A figure line whose value is not a finite number, or a figure printed twice with different
    values, makes the log unreadable.
    """
    if not text.strip():
        raise DrawsError("the log is empty")
    figures = {}
    for line in text.split("\n"):
        if not (match := ASSIGNMENT.match(line)):
            continue
        name, value = match[1], match[2].strip()
        try:
            number = float(value)
        except ValueError:
            raise DrawsError(f"figure line not read: {line.strip()}") from None
        if not math.isfinite(number):
            raise DrawsError(f"figure {name} is not a finite number: {value}")
        if figures.get(name, number) != number:
            raise DrawsError(f"figure {name} is printed twice with different values")
        figures[name] = number
    return figures


def stop_cause(text):
    """Why a run stopped, from its log: the bench's failure line or a crash's last line, else None."""
    lines = [line.strip() for line in text.split("\n") if line.strip()]
    for line in reversed(lines):
        if match := FAILED.match(line):
            return match[1]
    for line in reversed(lines):
        if match := TRACEBACK_END.match(line):
            return f"crashed: {match[1]}"
    return None


def outcome(text, status=None):
    """A run's result from its log: (figures or None, cause of the stop or '').

    A run counts as ran only when the log holds every figure of FIGURES and neither a failure line
    nor a crash. status is signoff's exit status where known; a run that printed everything and
    still exited otherwise than 0 or 1 (1 is a missed row) counts as stopped.
    """
    if text is None:
        return None, "signoff left no log of the bench"
    if cause := stop_cause(text):
        return None, cause
    try:
        figures = parse_figures(text)
    except DrawsError as error:
        return None, f"log not read: {error}"
    if missing := [name for name in FIGURES if name not in figures]:
        last = [line.strip() for line in text.split("\n") if line.strip()][-1]
        return None, f"{', '.join(missing)} not printed; the log ends: {last}"
    if status not in (None, 0, 1):
        return None, f"signoff exited with {status} after the figures"
    return figures, ""


def signoff_cause(text):
    """Where signoff kept no log of the bench: its own last line that reads as a failure."""
    lines = [line.strip() for line in (text or "").split("\n") if line.strip()]
    for line in reversed(lines):
        if re.search(r"(?i)error|failed|refus", line):
            return line
    return lines[-1] if lines else "signoff printed nothing"


def result(folder, run):
    """The outcome of a run already made in folder: {'run', 'figures', 'cause', 'status'}."""
    status_path, output = folder / f"{run.key}.status", folder / f"{run.key}.txt"
    if not output.is_file():
        return {"run": run, "figures": None, "cause": "not run", "status": None}
    status = int(status_path.read_text()) if status_path.is_file() else None
    log = bench_log(folder, run)
    if log is None:
        return {"run": run, "figures": None, "status": status,
                "cause": f"signoff left no log of the bench: {signoff_cause(output.read_text(errors='replace'))}"}
    figures, cause = outcome(log.read_text(errors="replace"), status)
    return {"run": run, "figures": figures, "cause": cause, "status": status}


# ------------------------------------------------------------------------------
# Open items and document
# ------------------------------------------------------------------------------

def lane_rows(text):
    """The locked rows of the lane bench that a draw's run can be judged by: no settings of their own."""
    rows = []
    for row in tomllib.loads(text).get("spec", []):
        bench, _, figure = row.get("figure", "").partition(".")
        if bench != "lane" or row.get("at") or figure in COUNTED or ("min" not in row and "max" not in row):
            continue
        rows.append({"name": row["name"], "figure": figure, "min": row.get("min"), "max": row.get("max"),
                     "corners": row.get("corners"), "stretch": bool(row.get("stretch"))})
    if not rows:
        raise DrawsError("the limits hold no lane row to judge the draws by")
    return rows


def missed_rows(figures, corner, rows):
    """(row, value) of every lane row that a run's figures miss at its corner."""
    missed = []
    for row in rows:
        if row["corners"] is not None and corner not in row["corners"]:
            continue
        if row["figure"] not in figures:
            raise DrawsError(f"the run gave no {row['figure']} for the row {row['name']}")
        value = figures[row["figure"]]
        if (row["min"] is not None and value < row["min"]) or (row["max"] is not None and value > row["max"]):
            missed.append((row, value))
    return missed


def pending_lines(results, rows=None):
    """A signoff/pending row for every stop, every run with errors or eout mismatches and every lane row missed."""
    rows_judged = lane_rows(LIMITS.read_text()) if rows is None else rows
    rows = []
    for found in results:
        run, figures = found["run"], found["figures"]
        where = f"at {run.corner} on draw {run.draw}" + ("" if run.pattern == "prbs7" else f" with {run.pattern.upper()}")
        if figures is None:
            rows.append((f"draws:{run.key}", f"the lane {where} stopped: {found['cause']} (make draws)"))
            continue
        if figures["errors"]:
            rows.append((f"draws:{run.key}", f"{figures['errors']:.0f} errors in {figures['bits']:.0f} bits "
                                             f"{where} (make draws)"))
        if figures["eout_mismatches"]:
            rows.append((f"draws:{run.key}_eout", f"{figures['eout_mismatches']:.0f} of {figures['eout_checked']:.0f} "
                                                  f"error bits unlike their own bit {where} (make draws)"))
        for row, value in missed_rows(figures, run.corner, rows_judged):
            bound = f"at least {row['min']:g}" if row["min"] is not None and value < row["min"] else f"at most {row['max']:g}"
            kind = "stretch row" if row["stretch"] else "row"
            rows.append((f"draws:{run.key}_{row['name']}", f"{row['figure']} {value:.4g} against {bound} of the "
                                                          f"{kind} {row['name']} {where} (make draws)"))
    width = max((len(key) for key, _ in rows), default=0) + 2
    return [f"{key.ljust(width)}{cause}" for key, cause in rows]


def project_command(command, folder):
    """A recorded command with its runs' folder named relative to the project, as the report names it."""
    words = shlex.split(command)
    target = Path(folder).resolve()
    return shlex.join(project_path(word) if Path(word).resolve() == target else word for word in words)


def document(results, command, folder, started, finished, tree):
    title = "Havrix mismatch draws"
    place = project_path(folder)
    command = project_command(command, folder)
    lines = ["=" * len(title), title, "=" * len(title), "",
             "This file is written by ``make draws`` (``reports/draws.py``) from its runs and is not",
             f"edited by hand. The runs were made in {place} by the command below, from",
             f"{started:%Y-%m-%d %H:%M} to {finished:%Y-%m-%d %H:%M} UTC on the tree {tree}.", "", "::", "",
             f"    {command}", "",
             "Each run is ``signoff sim`` of the whole lane on the schematic (the netlists of cells/",
             "in ngspice on the ASAP7 models, no layout) at one corner and one fixed mismatch draw,",
             "with PRBS7 on the victim unless the table names another pattern. Draw 1 is the lane",
             "bench's own and draw 2 that of lane_draw2. Causes and remedies of failures are kept in",
             "the design notes, section Lane benches.", ""]

    lines += ["1 Runs", "======", "",
              "The table gives each run's figures as the lane bench printed them. Eye height and",
              "width are at the summer output on the long channel, the model gap is the model's eye",
              "height against the transistors', and the eout columns count the error bits unlike",
              "the error slicer's measured threshold at their own bit and the error bits checked.",
              "CPU s is the run's own figure with its block runs.", ""]
    rows = []
    for found in results:
        run, figures = found["run"], found["figures"]
        head = [run.corner, run.draw, run.pattern.upper()]
        if figures is None:
            rows.append(head + ["stopped"] + [""] * 7)
            continue
        rows.append(head + [f"{figures['errors']:.0f}", f"{figures['bits']:.0f}", f"{figures['eye_height_mv']:.1f}",
                            f"{figures['eye_width_ui']:.3f}", f"{figures['model_gap_pct']:.1f}",
                            f"{figures['eout_mismatches']:.0f}", f"{figures['eout_checked']:.0f}",
                            f"{figures['run_cpu_s']:.0f}"])
    lines += rst_table(["Corner", "Draw", "Pattern", "Errors", "Bits", "Eye height (mV)", "Eye width (UI)",
                        "Model gap (%)", "eout mismatches", "eout checked", "CPU s"], rows)

    lines += ["", "2 Stopped runs", "==============", ""]
    stopped = [found for found in results if found["figures"] is None]
    if stopped:
        lines += ["Every run that gave no figures is listed with the cause read from its log.", ""]
        lines += rst_table(["Corner", "Draw", "Pattern", "Cause"],
                           [[found["run"].corner, found["run"].draw, found["run"].pattern.upper(), found["cause"]]
                            for found in stopped])
    else:
        lines += ["Every run gave its figures."]
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def corner_list(text):
    found = tuple(dict.fromkeys(item.strip() for item in text.split(",") if item.strip()))
    if not found or any(corner not in CORNERS for corner in found):
        raise SystemExit(f"draws.py: corners {text!r} must be among {', '.join(CORNERS)}")
    return found


def draw_list(text):
    try:
        found = tuple(dict.fromkeys(int(item) for item in text.split(",") if item.strip()))
    except ValueError:
        found = ()
    if not found or min(found) < 1:
        raise SystemExit(f"draws.py: draws {text!r} must be whole numbers from 1, comma-separated")
    return found


def read_record(folder):
    """The command, tree, selection and times that a run left in folder."""
    path = folder / RECORD
    try:
        record = json.loads(path.read_text())
        started = datetime.datetime.fromisoformat(record["started"])
        selection = (tuple(record["corners"]), tuple(record["draws"]))
        command, tree = str(record["command"]), str(record["tree"])
        shlex.split(command)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"draws.py: {path} can't be read ({error}), so the runs' command and tree are unknown")
    finished = record.get("finished")
    if finished is None:
        stamps = [stamp.stat().st_mtime for stamp in folder.glob("*.status")]
        finished = datetime.datetime.fromtimestamp(max(stamps), datetime.timezone.utc) if stamps else started
    else:
        finished = datetime.datetime.fromisoformat(finished)
    return command, tree, selection, started, finished


def main():
    parser = argparse.ArgumentParser(description="Havrix lane over mismatch draws at every corner")
    parser.add_argument("folder", type=Path, help="folder for the runs")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once, one core each")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners to run, comma-separated")
    parser.add_argument("--draws", default=",".join(map(str, DRAWS)), help="mismatch draws to run, comma-separated")
    parser.add_argument("--document", type=Path, default=DOCUMENT, help="results file to write")
    parser.add_argument("--report", action="store_true",
                        help="write the results of the runs already in folder, with the selection they were made with")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()

    if arguments.report:
        command, tree, (corners, draws), started, finished = read_record(folder)
        selected = runs(corners, draws)
    else:
        corners, draws = corner_list(arguments.corners), draw_list(arguments.draws)
        folder.mkdir(parents=True, exist_ok=True)
        command, tree = project_command(shlex.join(["python3", "reports/draws.py", *sys.argv[1:]]), folder), revision()
        started = datetime.datetime.now(datetime.timezone.utc)
        record = {"command": command, "tree": tree, "started": started.isoformat(), "corners": corners, "draws": draws}
        (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
        selected = runs(corners, draws)
        config = configuration(folder, selected)
        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            list(pool.map(lambda run: execute(folder, config, run), selected))
        finished = datetime.datetime.now(datetime.timezone.utc)
        (folder / RECORD).write_text(json.dumps(record | {"finished": finished.isoformat()}, indent=1) + "\n")

    results = [result(folder, run) for run in selected]
    arguments.document.write_text(document(results, command, folder, started, finished, tree))
    for found in results:
        figures = found["figures"]
        state = (f"stopped: {found['cause']}" if figures is None else
                 f"{figures['errors']:.0f} errors in {figures['bits']:.0f} bits, eye {figures['eye_height_mv']:.1f} mV "
                 f"{figures['eye_width_ui']:.3f} UI, eout {figures['eout_mismatches']:.0f} of {figures['eout_checked']:.0f}")
        print(f"{found['run'].key:24s} {state}")
    print(f"results written to {arguments.document}")
    if rows := pending_lines(results):
        print("for signoff/pending:")
        print("\n".join(rows))
        sys.exit(1)


if __name__ == "__main__":
    main()
