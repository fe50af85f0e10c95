#!/usr/bin/env python3
# ==============================================================================
# wire_margins.py -- slice margins with the wire loads doubled
# ==============================================================================

import argparse
import datetime
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from reports.crossed import revision, rst_table  # noqa: E402

CONFIG = "signoff/havrix.toml"
RECORD = ROOT / "doc" / "wire_margins.json"
DOCUMENT = ROOT / "doc" / "wire_margins.rst"
GENERATOR = "reports/wire_margins.py (make wire-margins)"

CORNERS = ("tt", "ss_hot", "ss_cold", "ff")
FACTORS = (1, 2)

# the CTLE deck carries cwire alone, so signoff refuses wirefactor on it
NO_WIREFACTOR = ("ctle",)

# bench, figure, label, unit, format, kind, how repeated values are folded
FIGURES = (
    ("lane", "errors", "Lane errors", "bits", "{:.0f}", "schematic", None),
    ("lane", "bits", "Lane bits compared", "bits", "{:.0f}", "schematic", None),
    ("lane", "eye_height_mv", "Eye height at the summer output", "mV", "{:.1f}", "schematic", None),
    ("lane", "eye_width_ui", "Eye width at the summer output", "UI", "{:.3f}", "schematic", None),
    ("lane", "model_eye_mv", "Model eye height", "mV", "{:.1f}", "model", None),
    ("lane", "model_gap_pct", "Model against transistors, eye height gap", "%", "{:.1f}", "model", None),
    ("lane", "energy_pj_bit", "Energy per bit", "pJ", "{:.3f}", "schematic", None),
    ("lane", "timing_margin_ui", "Timing margin at 1e-12", "UI", "{:.3f}", "model", None),
    ("lane", "noise_mv_rms", "Estimate's noise", "mV rms", "{:.2f}", "model", None),
    ("lane", "jitter_ps_rms", "Estimate's jitter", "ps rms", "{:.2f}", "model", None),
    ("lane", "supply_noise_mv_rms", "Estimate's supply noise term", "mV rms", "{:.2f}", "model", None),
    ("lane", "supply_jitter_ps_rms", "Estimate's supply jitter term", "ps rms", "{:.2f}", "model", None),
    ("lane", "train_long_us", "Training time, long channel, logic around the model", "us", "{:.2f}", "model", None),
    ("lane", "train_short_us", "Training time, short channel, logic around the model", "us", "{:.2f}", "model", None),
    ("lane", "short_eye_width_ui", "Short channel eye width, DFE off", "UI", "{:.3f}", "model", None),
    ("lane", "dfe_on_eye_mv", "Model eye, DFE on", "mV", "{:.1f}", "model", None),
    ("lane", "dfe_off_eye_mv", "Model eye, DFE off", "mV", "{:.1f}", "model", None),
    ("lane", "tap1_mv", "Tap 1 at the trained code", "mV", "{:.1f}", "model", None),
    ("lane", "post1_mv", "Post-cursor 1", "mV", "{:.1f}", "model", None),
    ("lane", "tap2_mv", "Tap 2 at the trained code", "mV", "{:.1f}", "model", None),
    ("lane", "post2_mv", "Post-cursor 2", "mV", "{:.1f}", "model", None),
    ("tap1", "settle_ps", "Tap-1 settling, worse half", "ps", "{:.1f}", "schematic", None),
    ("tap1", "settle_to_even_ps", "Tap-1 settling into the even half", "ps", "{:.1f}", "schematic", None),
    ("tap1", "settle_to_odd_ps", "Tap-1 settling into the odd half", "ps", "{:.1f}", "schematic", None),
    ("tap1", "f1_even", "Tap-1 settled fraction at one UI, even", "", "{:.3f}", "schematic", None),
    ("tap1", "f1_odd", "Tap-1 settled fraction at one UI, odd", "", "{:.3f}", "schematic", None),
    ("offset", "residual_mv", "Offset residual after trim, worst", "mV", "{:.2f}", "schematic", None),
    ("offset", "raw_sigma_mv", "Raw offset spread, sigma", "mV", "{:.2f}", "schematic", None),
    ("offset", "raw_max_mv", "Raw offset, largest", "mV", "{:.1f}", "schematic", None),
    ("offset", "trim_step_mv", "Trim step, largest", "mV", "{:.3f}", "schematic", None),
    ("offset", "trim_range_sigmas", "Trim range over raw sigma", "sigma", "{:.2f}", "schematic", None),
    ("offset", "trims_at_range_end", "Trims at a range end", "trims", "{:.0f}", "schematic", None),
    ("offset", "samples", "Mismatch samples", "", "{:.0f}", "schematic", None),
    # the deck prints each boost at the low, middle and high supply
    ("ctle", "boost_max_db", "CTLE boost, highest code, least", "dB", "{:.2f}", "schematic", "least"),
    ("ctle", "boost_min_db", "CTLE boost, lowest code, greatest", "dB", "{:.2f}", "schematic", "greatest"),
)

SECTIONS = (
    ("lane", "schematic", "Lane on transistors"),
    ("lane", "model", "Model figures of the lane runs"),
    ("tap1", "schematic", "Tap-1 path"),
    ("offset", "schematic", "Slicer offsets"),
    ("ctle", "schematic", "CTLE"),
)

# files outside cells/, channels/, model/, rtl/ and signoff/ that the benches of the runs read
READ_BY_BENCHES = ("benches/lane.py", "benches/offset.py", "benches/blocks.py", "benches/closed_loop.py",
                   "benches/decks.py", "benches/measure.py", "benches/netlist.py", "benches/sizing.py",
                   "benches/spice.py", "benches/stimulus.py", "benches/drivers.sp", "benches/tap1.sp",
                   "benches/ctle.sp", "benches/clock_path.sp")

ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MODEL_EYE = re.compile(r"^# eye height (\S+) mV \(worse half \w+\), model (\S+) mV\s*$")
LEFT_OUT = re.compile(r"^# (\w+) left out: (.+)$")


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def wanted(bench):
    return [entry for entry in FIGURES if entry[0] == bench]


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{name} = {text} is not finite")
    return value


def parse_figures(bench, text):
    """Figures of one bench's log: the values found and, for each figure not found, why.

    A wanted figure printed with a value that is not a finite number is an error, never a gap.
    """
    if not text.strip():
        raise RecordError(f"the {bench} log is empty")
    seen = {}
    reasons = {}
    for line in text.split("\n"):
        found = ASSIGNMENT.match(line)
        if found:
            seen.setdefault(found.group(1), []).append(found.group(2))
            continue
        found = MODEL_EYE.match(line)
        if found and bench == "lane":
            seen.setdefault("model_eye_mv", []).append(found.group(2))
            continue
        found = LEFT_OUT.match(line)
        if found:
            reasons[found.group(1)] = found.group(2).strip()

    figures, missing = {}, {}
    for _, name, _, _, _, _, fold in wanted(bench):
        if name not in seen:
            missing[name] = reasons.get(name, "not printed")
            continue
        values = [number(name, value) for value in seen[name]]
        if fold is None and len(values) > 1 and len(set(values)) > 1:
            raise RecordError(f"{name} is printed {len(values)} times with different values")
        figures[name] = min(values) if fold == "least" else max(values) if fold == "greatest" else values[0]
    return figures, missing


def run_log(out, bench, corner):
    """The log that the bench itself wrote for the run's own corner, or None.

    A row with settings of its own (the crossed CTLE row) adds a folder beside the corner's, which
    is left out here.
    """
    top = out / "spec" / bench
    folders = sorted(path for path in top.glob("*") if path.is_dir() and
                     (path.name == corner or path.name.startswith(f"{corner}_wirefactor_"))) if top.is_dir() else []
    if len(folders) > 1:
        raise RecordError(f"{out}: {len(folders)} run folders for {bench} at {corner}, expected one")
    for folder in folders:
        # a deck with a post script prints its figures in the post's log
        for name in ("post.log", "command.log", "run.log"):
            if (folder / name).is_file():
                return folder / name
    return None


def stop_reason(text):
    lines = [line.strip() for line in text.split("\n") if line.strip()]
    for line in reversed(lines):
        if any(word in line.lower() for word in ("failed", "error", "refuse", "never uses", "time-out", "timed out")):
            return line
    return lines[-1] if lines else "no output"


def judged_rows(text):
    return [line.strip() for line in text.split("\n") if line.startswith("row ")]


def netlist_kind(text):
    found = re.search(r"Not a sign-off\. (\w+) of", text)
    return found.group(1).lower() if found else "unknown"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def plan():
    """Every run as (bench, corner, wirefactor), longest first."""
    found = []
    for bench in ("lane", "offset", "tap1", "ctle"):
        for factor in (2, 1):
            for corner in ("ss_cold", "ss_hot", "tt", "ff"):
                found.append((bench, corner, factor))
    return found


def run_id(bench, corner, factor):
    return f"{bench}_{corner}_w{factor}"


def command(folder, bench, corner, factor):
    out = folder / run_id(bench, corner, factor)
    line = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    if not (bench in NO_WIREFACTOR and factor == 1):
        line += ["--at", f"wirefactor={factor}"]
    return line + ["--out", str(out), "-j", "1"], out


def execute(folder, bench, corner, factor):
    line, out = command(folder, bench, corner, factor)
    name = run_id(bench, corner, factor)
    started = datetime.datetime.now(datetime.timezone.utc)
    tree = revision()
    with open(folder / f"{name}.txt", "w") as stream:
        stream.write(" ".join(line) + "\n")
        stream.flush()
        done = subprocess.run(line, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    (folder / f"{name}.json").write_text(json.dumps({"started": f"{started:%Y-%m-%d %H:%M}", "tree": tree,
                                                     "status": done.returncode}))
    print(f"{name}: exit status {done.returncode}", flush=True)


def collect(folder, bench, corner, factor):
    """The record of one finished run, read back from its folder."""
    line, out = command(folder, bench, corner, factor)
    name = run_id(bench, corner, factor)
    entry = {"run": name, "bench": bench, "corner": corner, "wirefactor": factor, "command": " ".join(line),
             "out": str(out.relative_to(ROOT) if out.is_relative_to(ROOT) else out),
             "started": None, "tree": None, "status": None, "netlist": None, "state": "not run", "reason": None,
             "figures": {}, "missing": {}, "rows": []}
    meta, output = folder / f"{name}.json", folder / f"{name}.txt"
    if not meta.is_file() or not output.is_file():
        entry["reason"] = "not run"
        entry["missing"] = {figure[1]: "run not made" for figure in wanted(bench)}
        return entry
    entry |= json.loads(meta.read_text())
    said = output.read_text(errors="replace")
    entry["netlist"] = netlist_kind(said)
    entry["rows"] = judged_rows(said)

    if "never uses {wirefactor}" in said:
        entry["netlist"] = None
        entry["state"] = "refused"
        entry["reason"] = stop_reason(said)
        entry["missing"] = {figure[1]: "signoff refused the run" for figure in wanted(bench)}
        return entry
    text = ""
    try:
        log = run_log(out, bench, corner)
        text = log.read_text(errors="replace") if log else ""
        if log is None:
            raise RecordError(f"no log in {out}: {stop_reason(said)}")
        entry["figures"], entry["missing"] = parse_figures(bench, text)
    except RecordError as error:
        entry["state"] = "stopped"
        entry["reason"] = str(error)
        entry["missing"] = {figure[1]: "run stopped" for figure in wanted(bench)}
        return entry
    if not entry["figures"]:
        entry["state"] = "stopped"
        entry["reason"] = stop_reason(text + "\n" + said)
    else:
        entry["state"] = "ran"
        # signoff exits 1 on a missed row, which is a result; any other status is a stop
        if entry["status"] not in (0, 1) or (entry["status"] == 1 and not entry["rows"]):
            entry["state"] = "stopped"
            entry["reason"] = stop_reason(text + "\n" + said)
    return entry


def record(folder, entries, started, finished, step="run"):
    written = datetime.datetime.now(datetime.timezone.utc)
    return {"generator": f"written by {GENERATOR} from its runs; not edited by hand",
            "folder": str(folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder),
            "started": started, "finished": finished, "step": step, "written": f"{written:%Y-%m-%d %H:%M}",
            "tree_changes": tree_changes(entry["tree"] for entry in entries), "runs": entries}


def tree_changes(trees):
    """Files changed between the first and last of the trees that the runs ran on, or None."""
    names = sorted({tree.removesuffix("-dirty") for tree in trees if tree and tree != "unknown"})
    if len(names) < 2:
        return []
    dated = []
    for name in names:
        found = subprocess.run(["git", "log", "-1", "--format=%ct", name], cwd=ROOT, capture_output=True, text=True)
        if found.returncode != 0:
            return None
        dated.append((int(found.stdout.strip()), name))
    dated.sort()
    found = subprocess.run(["git", "diff", "--name-only", dated[0][1], dated[-1][1]], cwd=ROOT,
                           capture_output=True, text=True)
    return found.stdout.split() if found.returncode == 0 else None


def failures(data):
    """Runs that stopped and figures missing from runs that ran; a refusal of wirefactor is expected."""
    found = []
    for entry in data["runs"]:
        if entry["state"] == "refused" and entry["bench"] in NO_WIREFACTOR:
            continue
        if entry["state"] != "ran":
            found.append(f"{entry['run']}: {entry['state']}, {entry['reason']}")
            continue
        found += [f"{entry['run']}: {name} {reason}" for name, reason in entry["missing"].items()]
    return found


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def heading(text, mark):
    return [text, mark * len(text), ""]


def lookup(data):
    table = {}
    for entry in data["runs"]:
        table[(entry["bench"], entry["corner"], entry["wirefactor"])] = entry
    return table


def cell(entry, name, form):
    if entry is None:
        return "not run"
    if name in entry["figures"]:
        return form.format(entry["figures"][name])
    return "--"


def signed(difference, form):
    text = form.format(difference)
    if float(text) == 0:
        text = form.format(0.0)
    return ("" if text.startswith("-") else "+") + text


def change(first, second, name, form):
    if first is None or second is None or name not in first["figures"] or name not in second["figures"]:
        return ""
    return signed(second["figures"][name] - first["figures"][name], form)


def report(data):
    """The margin report as reStructuredText, from the record alone."""
    for key in ("folder", "started", "finished", "step", "written", "runs"):
        if key not in data:
            raise RecordError(f"the record has no {key}")
    if not data["runs"]:
        raise RecordError("the record holds no run")
    runs = lookup(data)
    title = "Havrix margins with doubled wire loads"
    lines = ["=" * len(title), title, "=" * len(title), ""]
    lines += [
        "ASAP7 analog is not drawn in this project, so the wire loads of the layout are",
        "stood in for by ``cwire`` on every local net. The nets of the summers, the data and",
        "error slicers and the tap-1 path carry ``cwire*wirefactor``, which is 1 as drawn.",
        "Every margin of the slice was measured again with ``wirefactor`` 2, and the lane",
        "was rerun with it. The CTLE deck carries ``cwire`` alone.",
        "",
        "This file is written by ``make wire-margins`` (``reports/wire_margins.py``) from the",
        "record ``doc/wire_margins.json`` and is not edited by hand. The record holds the",
        f"figures of the target's own ``signoff sim`` runs in ``{data['folder']}``, made",
        f"between {data['started']} and {data['finished']} UTC.",
        *(["The target's run step wrote it." if data.get("step") == "run" else
           f"The script's ``collect`` step read it back from those run folders at {data['written']} UTC."]),
        "Schematic figures are ngspice runs of the netlists in cells/ on the ASAP7 models,",
        "with no layout. Model figures are those of the Python model, fed by the block runs",
        "of the same lane run. A rate from the model is an estimate, given with its noise",
        "and jitter. The lane's transistor figures come with their count of bits.",
        "",
    ]

    lines += heading("1 Runs", "=")
    lines += ["Every run is listed with the tree it ran on and how it ended. The figures below",
              "name their runs by the first column.", ""]
    rows = []
    for entry in data["runs"]:
        rows.append([entry["run"], entry["bench"], entry["corner"], entry["wirefactor"],
                     f"{entry['started']} UTC" if entry["started"] else "--", entry["tree"] or "--",
                     entry["netlist"] or "--", entry["state"]])
    lines += rst_table(["Run", "Bench", "Corner", "Wirefactor", "Started", "Tree", "Netlist", "Outcome"], rows)
    lines.append("")
    trees = sorted({entry["tree"] for entry in data["runs"] if entry["tree"]})
    changes = data.get("tree_changes")
    if any(tree.endswith("-dirty") for tree in trees):
        lines += ["A tree marked dirty held changes that were not committed when its run started.", ""]
    if len(trees) > 1 and changes is None:
        lines += [f"The runs ran on {len(trees)} trees, whose differences could not be read from git.", ""]
    elif len(trees) > 1:
        lines += [f"The runs ran on {len(trees)} trees, committed while the runs went on. Between the",
                  "first and the last of them only these files changed, none of which a bench reads:" if not
                  any(name.startswith(("cells/", "channels/", "model/", "rtl/", "signoff/")) or name in READ_BY_BENCHES
                      for name in changes) else "first and the last of them these files changed:", ""]
        lines += [f"- ``{name}``" for name in changes] + [""]

    missing_section = 3 + len(SECTIONS)
    lines += heading("2 Largest moves", "=")
    lines += ["The table gives, for every figure given at both wire loads, the corner where it",
              "moved most from wirefactor 1 to 2 and its range over the corners at each load.", ""]
    rows = []
    for bench, figure, label, unit, form, kind, _ in FIGURES:
        pairs = [(corner, runs.get((bench, corner, 1)), runs.get((bench, corner, 2))) for corner in CORNERS]
        pairs = [(corner, first["figures"][figure], second["figures"][figure]) for corner, first, second in pairs
                 if first and second and figure in first["figures"] and figure in second["figures"]]
        if not pairs:
            continue
        corner, first, second = max(pairs, key=lambda item: abs(item[2] - item[1]))
        spans = []
        for index in (1, 2):
            values = [pair[index] for pair in pairs]
            spans.append(f"{form.format(min(values))} to {form.format(max(values))}")
        rows.append([label, unit, kind, signed(second - first, form), corner, *spans])
    lines += rst_table(["Figure", "Unit", "From", "Largest change", "At", "Wirefactor 1", "Wirefactor 2"], rows) \
        if rows else ["No figure was given at both wire loads."]
    lines.append("")

    number_ = 3
    for bench, kind, name in SECTIONS:
        figures = [entry for entry in FIGURES if entry[0] == bench and entry[5] == kind]
        lines += heading(f"{number_} {name}", "=")
        lines += [f"The table gives each {kind} figure of the {bench} runs at both wire loads,",
                  "with the change from 1 to 2. A dash marks a figure that the run did not",
                  f"give, and section {missing_section} says why.", ""]
        rows = []
        for _, figure, label, unit, form, _, _ in figures:
            for corner in CORNERS:
                first, second = runs.get((bench, corner, 1)), runs.get((bench, corner, 2))
                names = ", ".join(entry["run"] for entry in (first, second) if entry is not None)
                rows.append([label, unit, corner, cell(first, figure, form), cell(second, figure, form),
                             change(first, second, figure, form), names])
        lines += rst_table(["Figure", "Unit", "Corner", "Wirefactor 1", "Wirefactor 2", "Change", "Runs"], rows)
        lines.append("")
        number_ += 1

    lines += heading(f"{number_} Figures not given", "=")
    lines += ["Every figure that a run could not give is listed with the reason seen in its log.", ""]
    rows = []
    for entry in data["runs"]:
        if entry["state"] in ("stopped", "refused", "not run"):
            rows.append([entry["run"], "all", f"{entry['state']}: {entry['reason']}"])
            continue
        for figure, reason in entry["missing"].items():
            rows.append([entry["run"], figure, reason])
    lines += rst_table(["Run", "Figure", "Reason"], rows) if rows else ["Every run gave every figure."]
    lines.append("")
    number_ += 1

    lines += heading(f"{number_} Rows judged by signoff", "=")
    lines += ["Each run is also judged by signoff against the rows of its bench. ``signoff sim``",
              "judges every row of the bench at the run's corner and wire load, so rows that the",
              "configuration sets at other corners are judged too (for example ``tap1_settle`` at",
              "ff), and a ctle run adds the crossed row at its own supply and temperature. The",
              "table counts the rows met or only measured, and gives every missed row as signoff",
              "printed it.", ""]
    rows = []
    for entry in data["runs"]:
        if not entry["rows"]:
            continue
        missed = [row.removeprefix("row ") for row in entry["rows"] if ", missed " in row]
        rows.append([entry["run"], len(entry["rows"]) - len(missed), "; ".join(missed) or "none"])
    lines += rst_table(["Run", "Met or measured", "Missed"], rows) if rows else ["No row was judged."]
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Havrix margins with doubled wire loads")
    parser.add_argument("step", choices=("run", "collect", "report"))
    parser.add_argument("folder", type=Path, nargs="?", default=ROOT / "build" / "wire_margins")
    parser.add_argument("--jobs", type=int, default=4, help="runs at once, one core each")
    parser.add_argument("--record", type=Path, default=RECORD)
    parser.add_argument("--document", type=Path, default=DOCUMENT)
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()

    if arguments.step in ("run", "collect"):
        folder.mkdir(parents=True, exist_ok=True)
        started = datetime.datetime.now(datetime.timezone.utc)
        if arguments.step == "run":
            with ThreadPoolExecutor(max_workers=max(1, min(arguments.jobs, 4))) as pool:
                list(pool.map(lambda item: execute(folder, *item), plan()))
        entries = [collect(folder, *item) for item in plan()]
        dates = sorted(entry["started"] for entry in entries if entry["started"])
        finished = datetime.datetime.fromtimestamp(
            max((folder / f"{entry['run']}.txt").stat().st_mtime for entry in entries
                if (folder / f"{entry['run']}.txt").is_file()), datetime.timezone.utc) if dates else started
        data = record(folder, entries, dates[0] if dates else f"{started:%Y-%m-%d %H:%M}", f"{finished:%Y-%m-%d %H:%M}",
                      arguments.step)
        arguments.record.write_text(json.dumps(data, indent=1) + "\n")
        print(f"record written to {arguments.record}")
    else:
        try:
            data = json.loads(arguments.record.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise RecordError(f"record {arguments.record} can't be read: {error}") from None
        arguments.document.write_text(report(data))
        print(f"report written to {arguments.document}")

    missed = failures(data)
    for line in missed:
        print(f"not given: {line}", file=sys.stderr)
    if missed:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"wire_margins.py failed: {error}", file=sys.stderr)
        sys.exit(1)
