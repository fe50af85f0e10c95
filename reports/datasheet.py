#!/usr/bin/env python3
# ==============================================================================
# datasheet.py -- sign-off record and the datasheet's generated tables
# ==============================================================================

import argparse
import csv
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/havrix.toml"
RECORD = "doc/signoff_record.json"
PENDING = "signoff/pending"
DATASHEET = "doc/datasheet.rst"
README = "README.md"
ATTEMPTS = "doc/attempts"
COMMAND = "make datasheet (python3 reports/datasheet.py write)"

STATUS = re.compile(r"(not measured|(measured|met|missed)( on the (schematic|layout))?)( \(stretch\))?")
VERDICTS = ("PASS", "OPEN", "FAIL", "PARTIAL")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")

# where each bench's figures come from
SOURCES = {
    "channel": "channel models",
    "ctle": "schematic",
    "tap1": "schematic",
    "offset": "schematic",
    "lane": "schematic",
    "lane_draw2": "schematic",
    "lane_short": "schematic",
    "blocks": "model",
    "logic": "logic",
    "flow": "flow (layout)",
}

# figures of a bench whose source differs from the rest of it
FIGURE_SOURCES = {
    "blocks.train_long_us": "logic around the model",
    "blocks.train_short_us": "logic around the model",
    "blocks.idle_clock_edges": "schematic",
    "blocks.idle_clock_supply_ua": "schematic",
    "blocks.clock_start_ns": "schematic",
    "blocks.word_phase_changes": "schematic",
    "lane.model_gap_pct": "model against schematic",
}

# extra figures that the flow bench prints beside its rows
FLOW_CELLS = "cells"
FLOW_AREA = "core_area_um2"
FLOW_EXTRAS = (("Logic cell count, after the floorplan", FLOW_CELLS, ""),
               ("Logic flip-flops", "flip_flops", ""),
               ("Logic tie cells", "tie_cells", ""),
               ("Logic core area", FLOW_AREA, "um2"),
               ("Flow CPU time", "cpu_s", "s"),
               ("Flow peak memory", "peak_memory_gb", "GB"))
FIGURE_LINE = re.compile(r"([A-Za-z_]\w*) = (\S+)")


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# Worst figure
# ------------------------------------------------------------------------------

def margin(value, low, high):
    """Distance inside the limits, negative outside; 0 for a row with no limit."""
    sides = [value - low] if low is not None else []
    sides += [high - value] if high is not None else []
    return min(sides, default=0.0)


def worst(values, low, high):
    """(value, where) with the least margin, the first of equal ones."""
    if not values:
        raise RecordError("no figure to pick a worst from")
    return min(values, key=lambda pair: margin(pair[0], low, high))


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

def load_config(path):
    """The configuration's rows in sign-off's order, included files first."""
    path = Path(path) if Path(path).is_absolute() else ROOT / path
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from error
    rows = []
    included = data.get("include", [])
    # sign-off takes an include from the project's root
    for name in [included] if isinstance(included, str) else included:
        rows += load_config(ROOT / name)
    return rows + data.get("spec", [])


def limit_words(low, high):
    """The limit as sign-off writes it in its table."""
    words = [f"at {word} {value:.7g}" for word, value in (("least", low), ("most", high)) if value is not None]
    return ", ".join(words) or "no limit"


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text!r} is not a finite number")
    return value


def read_text(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror or error}") from error
    if not text.strip():
        raise RecordError(f"{path}: empty")
    return text


def read_values(path):
    """values.csv: {row: [(value, where, unit, netlist)]} in file order."""
    lines = list(csv.reader(read_text(path).splitlines()))
    if lines[0] != VALUES_HEADER:
        raise RecordError(f"{path}: header {lines[0]} is not {VALUES_HEADER}")
    found = {}
    for index, line in enumerate(lines[1:], start=2):
        where = f"{path}:{index}"
        if len(line) != len(VALUES_HEADER):
            raise RecordError(f"{where}: {len(line)} fields, not {len(VALUES_HEADER)}")
        row, corner, text, unit, netlist = line
        if not row or not corner:
            raise RecordError(f"{where}: no row or no corner")
        if netlist not in NETLISTS:
            raise RecordError(f"{where}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        found.setdefault(row, []).append((number(text, where), corner, unit, netlist))
    return found


def read_table(path):
    """table.md: one dict a row, in the table's order."""
    lines = read_text(path).splitlines()
    cells = [_cells(line) for line in lines]
    if len(lines) < 2 or cells[0] != TABLE_HEADER or set(lines[1].replace("|", "")) != {"-"}:
        raise RecordError(f"{path}: the header is not sign-off's table header")
    rows = []
    for index, line in enumerate(cells[2:], start=3):
        if line is None or len(line) != len(TABLE_HEADER):
            raise RecordError(f"{path}:{index}: not a row of {len(TABLE_HEADER)} cells")
        entry = dict(zip(("about", "limit", "worst", "unit", "where", "least", "greatest", "status"), line))
        if not STATUS.fullmatch(entry["status"]):
            raise RecordError(f"{path}:{index}: unknown status {entry['status']!r}")
        rows.append(entry)
    return rows


def _cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: {error}") from error
    try:
        checks = report["checks"]
        spec, faults = checks["spec"], checks["faults"]
        verdict = report["verdict"]
        spec["items"], spec["notes"], faults["items"]
    except (KeyError, TypeError) as error:
        raise RecordError(f"{path}: no {error} in the report") from error
    if verdict not in VERDICTS:
        raise RecordError(f"{path}: unknown verdict {verdict!r}")
    return report


def read_flow_figures(folder):
    """Every name = number line that the flow bench printed, or {} when it did not run."""
    logs = sorted(Path(folder).glob("spec/flow/*/command.log"))
    figures = {}
    for log in logs:
        for line in read_text(log).splitlines():
            if (found := FIGURE_LINE.fullmatch(line.strip())) and not line.startswith("#"):
                figures[found[1]] = number(found[2], f"{log}: {found[1]}")
    return figures


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def build_record(folder, run, config=CONFIG, cpu_seconds=None):
    folder = Path(folder)
    report = read_report(folder / "report.json")
    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    configured = load_config(config)

    if len(configured) != len(table):
        raise RecordError(f"{len(table)} rows in table.md against {len(configured)} in {config}")
    known = {entry["name"] for entry in configured}
    if unknown := sorted(set(values) - known):
        raise RecordError(f"values.csv has rows that {config} does not: {', '.join(unknown)}")

    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    notes = report["checks"]["spec"]["notes"]
    rows = [_row(entry, shown, values.get(entry["name"], []), items, notes)
            for entry, shown in zip(configured, table)]

    faults = report["checks"]["faults"]
    return {
        "generator": "reports/datasheet.py record (make datasheet-record)",
        "run": run,
        "cpu_seconds": cpu_seconds,
        "verdict": report["verdict"],
        "release": bool(report.get("release", False)),
        "check_seconds": {name: check.get("seconds") for name, check in report["checks"].items()
                          if check.get("status") not in ("n/a", None)},
        "rows": rows,
        "faults": {"status": faults.get("status"),
                   "items": [{"name": item.get("name"), "status": item.get("status"), "text": item.get("text", "")}
                             for item in faults["items"]]},
        "flow_figures": read_flow_figures(folder),
    }


def _row(entry, shown, printed, items, notes):
    name = entry["name"]
    low, high = entry.get("min"), entry.get("max")
    unit = entry.get("unit", "")
    stretch = bool(entry.get("stretch", False))
    bench = entry.get("figure", "").rpartition(".")[0]
    if shown["about"] != entry.get("about", name):
        raise RecordError(f"table.md gives {shown['about']!r} where {name} is {entry.get('about')!r}")
    if shown["limit"] != limit_words(low, high):
        raise RecordError(f"{name}: limit {shown['limit']!r} in table.md, {limit_words(low, high)!r} in the configuration")
    if bench not in SOURCES:
        raise RecordError(f"{name}: bench {bench!r} has no source (model, schematic, logic, flow or channel models)")

    status = shown["status"]
    found = STATUS.fullmatch(status)
    if bool(found[5]) != stretch:
        raise RecordError(f"{name}: status {status!r} disagrees with stretch = {stretch}")
    outcome = found[1] if found[1] == "not measured" else found[2]
    pairs = [(value, where) for value, where, _, _ in printed]
    for value, where, printed_unit, _ in printed:
        if printed_unit != unit:
            raise RecordError(f"{name}: unit {printed_unit!r} at {where}, {unit!r} in the configuration")

    row = {
        "name": name, "about": entry.get("about", name), "bench": bench, "figure": entry.get("figure"),
        "source": FIGURE_SOURCES.get(entry.get("figure"), SOURCES[bench]),
        "unit": unit, "limit": shown["limit"], "min": low, "max": high, "stretch": stretch,
        "status": status, "outcome": outcome, "netlist": found[4],
        "values": [{"where": where, "value": value} for value, where in pairs],
        "corners": {}, "worst": None, "least": None, "greatest": None,
        "in_run": True, "note": None, "pending": None,
    }
    item = items.get(name)
    if item and item.get("pending"):
        row["pending"] = item["pending"]

    if outcome == "not measured":
        if pairs:
            raise RecordError(f"{name}: not measured in table.md but values.csv has figures")
        note = item["text"] if item else next((text for text in notes if text.startswith(f"stretch row {name}, ")), "")
        if not re.search(r"there is no \[\[bench\]\] named \w+", note):
            raise RecordError(f"{name}: no figure ({note or 'no reason given'})")
        row["in_run"], row["note"] = False, note
        return row

    if not pairs:
        raise RecordError(f"{name}: {status} in table.md but no figure in values.csv")
    value, where = worst(pairs, low, high)
    if (f"{value:.5g}", where) != (shown["worst"], shown["where"]):
        raise RecordError(f"{name}: worst {value:.5g} at {where} from values.csv, {shown['worst']} at {shown['where']} in table.md")
    expected = "measured" if low is None and high is None else "met" if margin(value, low, high) >= 0 else "missed"
    if outcome != expected:
        raise RecordError(f"{name}: status {status!r} but the worst figure {value:g} is {expected}")
    for corner in dict.fromkeys(where for _, where in pairs):
        row["corners"][corner] = worst([pair for pair in pairs if pair[1] == corner], low, high)[0]
    row["worst"] = {"value": value, "where": where}
    row["least"] = dict(zip(("value", "where"), min(pairs, key=lambda pair: pair[0])))
    row["greatest"] = dict(zip(("value", "where"), max(pairs, key=lambda pair: pair[0])))
    return row


def save_record(record, path):
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def load_record(path):
    try:
        record = json.loads(read_text(path))
        record["rows"], record["faults"]["items"], record["run"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: not a sign-off record ({error})") from error
    return record


# ------------------------------------------------------------------------------
# Figures in words
# ------------------------------------------------------------------------------

def figure(value, unit=""):
    if value == int(value) and abs(value) < 1e6:
        text = str(int(value))
    else:
        text = f"{value:.4g}"
        # 15.9987 rounds to 16.00, which must not read as a whole 16
        if not re.search(r"[.e]", text):
            text = f"{value:#.4g}".rstrip(".")
    return f"{text} {unit}".strip()


def bar(value, unit=""):
    """A limit, exactly as configured."""
    return f"{value:.7g} {unit}".strip()


def limit_text(row):
    low, high, unit = row["min"], row["max"], row["unit"]
    if low is not None and high is not None:
        return f"{bar(low)} to {bar(high, unit)}"
    if low is not None:
        return f"at least {bar(low, unit)}"
    if high is not None:
        return f"at most {bar(high, unit)}"
    return "none, printed"


def worst_text(row):
    if not row["in_run"]:
        return "not in this run"
    if row["min"] is None and row["max"] is None:
        return "—"
    return f"{figure(row['worst']['value'], row['unit'])} at {row['worst']['where']}"


def range_text(row):
    if not row["in_run"]:
        return "not in this run"
    least, greatest, unit = row["least"], row["greatest"], row["unit"]
    places = len(row["corners"])
    if least["value"] == greatest["value"]:
        return figure(least["value"], unit) + (f" at all {places} corners" if places > 1 else f" at {least['where']}")
    if places == 1:
        return f"{figure(least['value'])} to {figure(greatest['value'], unit)} at {least['where']}"
    return f"{figure(least['value'], unit)} ({least['where']}) to {figure(greatest['value'], unit)} ({greatest['where']})"


def source_text(row):
    return f"{row['source']} ({row['bench']})"


def status_text(row):
    if not row["in_run"]:
        return "not in this run"
    word = {"met": "met", "missed": "**missed**", "measured": "printed"}[row["outcome"]]
    if row["stretch"]:
        return f"{word} (stretch)" if row["outcome"] != "missed" else "**missed** (stretch, gates nothing)"
    return f"{word}, on the open list" if row["outcome"] == "missed" and row["pending"] else word


def fault_parts(item):
    found = re.fullmatch(r"caught by (\S+): (.*)", item["text"])
    row, text = (found[1], found[2]) if found else ("", item["text"])
    return row.removeprefix("spec:"), text.split(";")[0], "caught" if item["status"] == "pass" else "**not caught**"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def prose(text):
    return textwrap.wrap(text, width=100, break_on_hyphens=False)


def rst_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *map(line, rows), rule]


def md_table(header, rows):
    line = lambda cells: "| " + " | ".join(cell.replace("|", r"\|") for cell in cells) + " |"
    return [line(header), "|" + "---|" * len(header), *map(line, rows)]


def table(style, header, rows):
    # an empty cell would end a simple RST table's row early
    rows = [[cell or "—" for cell in row] for row in rows]
    return rst_table(header, rows) if style == "rst" else md_table(header, rows)


def results_rows(record):
    return [[row["about"], limit_text(row), worst_text(row), range_text(row), source_text(row), status_text(row)]
            for row in record["rows"]]


RESULTS_HEADER = ["Row", "Limit", "Worst", "Range over corners", "From", "Status"]


def run_sentence(record):
    caught = sum(item["status"] == "pass" for item in record["faults"]["items"])
    waiting = sum(not row["in_run"] for row in record["rows"])
    text = (f"The figures are those of the {record['run']}. It ended SIGNOFF {record['verdict']}, "
            f"with the faults check at {caught} of {len(record['faults']['items'])} caught")
    if waiting:
        text += f", and {waiting} rows whose bench was not in the run"
    return text + "."


def faults_rows(record):
    return [[item["name"], *fault_parts(item)] for item in record["faults"]["items"]]


FAULTS_HEADER = ["Planted fault", "Row it must fail", "Figure with the fault", "Result"]


def block_results(record, style):
    """README section 2 and datasheet section 6: every row, then the planted faults."""
    lines = [*prose(run_sentence(record) + " Every row of the specification and every project row is listed below."), ""]
    lines += table(style, RESULTS_HEADER, results_rows(record))
    lines += ["", *prose("Each planted fault is applied to a copy by sign-off's faults check, which reruns the row "
                         "that the fault must fail. The results are listed below."), ""]
    lines += table(style, FAULTS_HEADER, faults_rows(record))
    return lines


def _row_named(record, name):
    for row in record["rows"]:
        if row["name"] == name:
            return row
    raise RecordError(f"the record has no row {name}")


def block_training(record, style):
    long, short = _row_named(record, "training_time_long"), _row_named(record, "training_time_short")
    corners = list(dict.fromkeys([*long["corners"], *short["corners"]]))
    rows = [[corner] + [figure(row["corners"][corner], row["unit"]) if corner in row["corners"] else "not in this run"
                        for row in (long, short)] for corner in corners]
    lines = [*prose(f"The training times of the {record['run']} are given below. Each is the logic's own count "
                    "of controller cycles from the start of calibration to ``adapt_done``, in Icarus around the "
                    "model at the corner, against a limit of 40 us."), ""]
    return lines + table(style, ["Corner", "Long channel", "Short channel"], rows)


def block_energy(record, style):
    long, short = _row_named(record, "energy_per_bit"), _row_named(record, "energy_per_bit_short")
    rows = [["Energy per bit, long channel, excluding termination", corner, figure(value, long["unit"]),
             source_text(long)] for corner, value in long["corners"].items()]
    rows += [["Energy per bit, short-channel mode, excluding termination", corner, figure(value, short["unit"]),
              source_text(short)] for corner, value in short["corners"].items()]
    flow = record.get("flow_figures", {})
    for label, key, unit in FLOW_EXTRAS:
        shown = figure(flow[key], unit) if key in flow else "not in this run"
        rows.append([label, "—", shown, "flow (layout)"])
    lines = [*prose(f"Energy and area in the {record['run']} are given below."), ""]
    return lines + table(style, ["Quantity", "Corner", "Figure", "From"], rows)


# the plan's 10,000 CPU s on the review's machine, scaled by 1.9 for the machine of the last runs
PLAN_CPU = "about 19,000"
PLAN_MINUTES = "30"


def block_cpu(record, style):
    seconds = {name: value for name, value in record.get("check_seconds", {}).items() if value}
    cpu = record.get("cpu_seconds")
    rows = [["Plan budget, 8 cores, on the machine of the last runs", PLAN_CPU, PLAN_MINUTES],
            ["The record's run", f"{cpu:,.0f}" if cpu else "not recorded", f"{sum(seconds.values()) / 60:.1f}"]]
    parts = " and ".join(f"{value / 60:.1f} minutes in its {name} check" for name, value in seconds.items())
    lines = [*prose(f"The CPU and wall time of the {record['run']} are given below against the plan's budget. "
                    f"Its wall time is that of sign-off's checks, {parts}."), ""]
    return lines + table(style, ["Run", "CPU s", "Wall minutes"], rows)


# ------------------------------------------------------------------------------
# Open items
# ------------------------------------------------------------------------------

GROUPS = (
    ("havrix:", "Rows that sign-off fails"),
    ("stretch:", "Stretch rows missed"),
    ("tool:", "Where sign-off cannot hold a case"),
    ("crossed:", "Crossed corners missed"),
    ("draws:", "Mismatch draws outside CI"),
    ("budget:", "Budgets of the plan not met"),
    ("", "Parts of the specification not built"),
)


def read_pending(path):
    items = []
    for index, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        found = re.fullmatch(r"(\S+)\s+(\S.*)", line.strip())
        if not found:
            raise RecordError(f"{path}:{index}: an open item needs a key and a reason")
        items.append((found[1], found[2]))
    return items


def _group(key):
    for prefix, title in GROUPS:
        if prefix and key.startswith(prefix):
            return title
    if ":" in key:
        raise RecordError(f"open item {key}: no group for its key")
    return GROUPS[-1][1]


def _attempts(name, folder):
    path = Path(folder) / f"{name}.rst"
    if not path.is_file():
        return ""
    titles = [line for line in path.read_text().splitlines() if line.strip() and not set(line) <= set("=-~^")]
    return f" Attempts are recorded in \"{titles[0].strip()}\"." if titles else ""


def block_unmet(record, pending, attempts=ROOT / ATTEMPTS):
    rows_by_name = {row["name"]: row for row in record["rows"]}
    grouped = {}
    for key, reason in pending:
        name = key.rsplit(":", 1)[-1]
        row = rows_by_name.get(name)
        if row is None:
            shown = "—"
        elif not row["in_run"]:
            shown = "not in this run"
        else:
            shown = worst_text(row) if row["min"] is not None or row["max"] is not None else range_text(row)
        reason = reason if reason.endswith(".") or not _attempts(name, attempts) else reason + "."
        grouped.setdefault(_group(key), []).append([name, shown, reason + _attempts(name, attempts)])

    lines = [*prose("The open items below are generated from the open list of the sign-off configuration, with "
                    f"each row's figure from the {record['run']}. A row under a key of the project's own "
                    "(stretch, tool, crossed, draws, budget) is printed and gates nothing."), ""]
    for _, title in GROUPS:
        if title not in grouped:
            continue
        lines += [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 20 20 60", ""]
        for cells in [["Item", "Figure in the record's run", "Reason"], *grouped[title]]:
            lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
        lines.append("")
    return lines[:-1]


# ------------------------------------------------------------------------------
# Writing the documents
# ------------------------------------------------------------------------------

def render(record, pending, style):
    blocks = {"results": block_results(record, style)}
    if style == "rst":
        blocks |= {"characteristics": blocks.pop("results"),
                   "training": block_training(record, style),
                   "energy": block_energy(record, style),
                   "cpu": block_cpu(record, style),
                   "unmet": block_unmet(record, pending)}
    return {name: "\n".join(lines) for name, lines in blocks.items()}


def markers(style, name, record_path):
    text = f"generated by {COMMAND} from {record_path}; do not edit"
    if style == "rst":
        return f".. begin {name}, {text}", f".. end {name}"
    return f"<!-- begin {name}, {text} -->", f"<!-- end {name} -->"


def replace_blocks(text, blocks, style, record_path=RECORD):
    for name, body in blocks.items():
        begin, end = markers(style, name, record_path)
        pattern = re.compile(re.escape(begin.split(",")[0]) + r",[^\n]*\n(?:.*?\n)?" + re.escape(end) + r"$",
                             re.S | re.M)
        if len(pattern.findall(text)) != 1:
            raise RecordError(f"the markers of the generated part {name!r} are not found exactly once")
        text = pattern.sub(lambda _: f"{begin}\n\n{body}\n\n{end}", text)
    return text


def write(record_path=RECORD, pending_path=PENDING, check=False, root=ROOT):
    record = load_record(root / record_path)
    pending = read_pending(root / pending_path)
    stale = []
    for path, style in ((root / DATASHEET, "rst"), (root / README, "md")):
        old = read_text(path)
        new = replace_blocks(old, render(record, pending, style), style, record_path)
        if new != old:
            stale.append(path)
            if not check:
                path.write_text(new)
    return stale


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Sign-off record and the datasheet's generated tables.")
    commands = parser.add_subparsers(dest="command", required=True)
    record = commands.add_parser("record", help="record a whole sign-off run into the record")
    record.add_argument("folder", help="the run's output folder, holding report.json and spec/")
    record.add_argument("--run", required=True, help="the run in words: command, start, tree")
    record.add_argument("--cpu-seconds", type=float, help="the run's CPU time by time, user and system")
    record.add_argument("--config", default=CONFIG)
    record.add_argument("--out", default=RECORD)
    written = commands.add_parser("write", help="regenerate the datasheet's and README's tables")
    written.add_argument("--record", default=RECORD)
    written.add_argument("--pending", default=PENDING)
    written.add_argument("--check", action="store_true", help="only say whether the tables are stale")
    args = parser.parse_args(argv)

    try:
        if args.command == "record":
            found = build_record(args.folder, args.run, args.config, args.cpu_seconds)
            save_record(found, args.out)
            print(f"datasheet: {len(found['rows'])} rows of the run recorded in {args.out}")
        else:
            stale = write(args.record, args.pending, args.check)
            for path in stale:
                print(f"datasheet: {'stale' if args.check else 'rewrote'} {path.relative_to(ROOT)}")
            if args.check and stale:
                return 1
    except RecordError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
