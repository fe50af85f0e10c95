# ==============================================================================
# flow_report.py -- figures from the logic flow's reports
# ==============================================================================

import math
import re
import tomllib

CORNERS = ("slow", "fast")
UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}
CONSTRAINTS = ("period_ns", "word_period_ns", "derate_pct")
PRINTED_DECIMALS = 4


class ReportError(ValueError):
    """A report that is missing, garbled or incomplete: the flow gives no figure."""


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {text}")
    return value


# ------------------------------------------------------------------------------
# Constraints as the flow wrote them
# ------------------------------------------------------------------------------

def _unit(text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError(f"{what}: {len(found)} time unit lines, not one")
    scale, unit = found[0]
    if unit not in UNITS_NS:
        raise ReportError(f"{what}: unknown time unit {unit!r}")
    return _number(scale or "1", f"{what}'s unit scale") * UNITS_NS[unit]


def constraints(sdc, scale):
    """Controller and word clock periods in ns, and the least derate in %, from the flow's final SDC.

    The SDC is the one OpenSTA writes, in the session's time unit, which is scale ns and is read
    from a report of the same libraries. The derate is the smaller of the early and late ones, each
    taken where it is least over every set_timing_derate line, so an early or a late derate that is
    missing fails.
    """
    periods = {}
    for name, period in re.findall(r"^create_clock\s+-name\s+\{?(\S+?)\}?\s+-period\s+(\S+)", sdc, re.M):
        if name in periods:
            raise ReportError(f"final SDC: clock {name} is created twice")
        periods[name] = _number(period, f"final SDC: period of {name}") * scale
    if "clk" not in periods:
        raise ReportError("final SDC: no controller clock clk")
    words = [period for name, period in periods.items() if re.fullmatch(r"word_clk\d+", name)]
    if len(words) != 8:
        raise ReportError(f"final SDC: {len(words)} word clocks, not 8")

    derates = {"early": [], "late": []}
    for line in re.findall(r"^set_timing_derate\b.*$", sdc, re.M):
        sides = [side for side in derates if f"-{side}" in line.split()]
        if len(sides) != 1:
            raise ReportError(f"final SDC: derate line without one side: {line!r}")
        derates[sides[0]].append(_number(line.split()[-1], "final SDC: derate"))
    if not derates["early"] or not derates["late"]:
        raise ReportError("final SDC: no early or no late derate")
    derate = min(min(100 * (1 - value) for value in derates["early"]),
                 min(100 * (value - 1) for value in derates["late"]))
    return {"period_ns": periods["clk"], "word_period_ns": max(words), "derate_pct": derate}


def worse_constraints(first, second):
    """The looser of two readings of the constraints: the longer periods and the smaller derate."""
    return {"period_ns": max(first["period_ns"], second["period_ns"]),
            "word_period_ns": max(first["word_period_ns"], second["word_period_ns"]),
            "derate_pct": min(first["derate_pct"], second["derate_pct"])}


def constraint_limits(text):
    """Bounds of the rows that hold the flow's constraints, {figure: (min, max)}, from the limits file."""
    try:
        rows = tomllib.loads(text).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"the limits file can't be read: {error}") from None
    bounds = {}
    for row in rows:
        bench, _, name = str(row.get("figure", "")).partition(".")
        if bench == "flow" and name in CONSTRAINTS:
            if name in bounds:
                raise ReportError(f"the limits file holds two rows on flow.{name}")
            if "min" not in row and "max" not in row:
                raise ReportError(f"the row on flow.{name} has no bound")
            bounds[name] = (row.get("min"), row.get("max"))
    missing = [name for name in CONSTRAINTS if name not in bounds]
    if missing:
        raise ReportError(f"the limits file holds no row on {', '.join('flow.' + name for name in missing)}")
    return bounds


def broken_constraints(found, bounds):
    """Messages for the constraints that break their rows; empty when every one holds.

    Each figure is judged as the bench prints it, to four decimals, as its row judges it.
    """
    broken = []
    for name in CONSTRAINTS:
        low, high = bounds[name]
        value = round(found[name], PRINTED_DECIMALS)
        if low is not None and value < low:
            broken.append(f"{name} {value:.4f} is below its row's least {low}")
        if high is not None and value > high:
            broken.append(f"{name} {value:.4f} is above its row's most {high}")
    return broken


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

def floorplan(log):
    """Cells, flip-flops, tie cells and core area after the tie-fanout repair, from the floorplan step's log.

    The cell counts are those of report_cell_usage, which leaves out the kinds it finds none of, so a
    kind that is not listed counts zero. The listed counts must add up to the report's total.
    """
    heads = re.findall(r"^Cell type report:", log, re.M)
    if len(heads) != 1:
        raise ReportError(f"the floorplan log has {len(heads)} cell type reports, not one")
    rows = {}
    for line in log[log.index("Cell type report:"):].splitlines()[1:]:
        found = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+(\S+)", line)
        if not found:
            break
        if found[1] in rows:
            raise ReportError(f"the cell type report lists {found[1]} twice")
        rows[found[1]] = int(found[2])
        _number(found[3], f"area of {found[1]}")
    total = rows.pop("Total", None)
    if total is None:
        raise ReportError("the cell type report has no total: it was cut short")
    if total <= 0 or sum(rows.values()) != total:
        raise ReportError(f"the cell type report's kinds add up to {sum(rows.values())}, not its total {total}")

    areas = re.findall(r"^\[INFO IFP-0102\] Core area:\s+(\S+) um\^2$", log, re.M)
    if len(areas) != 1:
        raise ReportError(f"the floorplan log gives {len(areas)} core areas, not one")
    area = _number(areas[0], "core area")
    if area <= 0:
        raise ReportError(f"the floorplan log gives a core area of {areas[0]} um2")
    return {"cells": total, "flip_flops": rows.get("Sequential cell", 0), "tie_cells": rows.get("Tie cell", 0),
            "core_area_um2": area, "time_unit_ns": _unit(log, r"^\s*time\s+(\d*\.?\d*)(fs|ps|ns)\s*$", "floorplan log")}


# ------------------------------------------------------------------------------
# Run cost
# ------------------------------------------------------------------------------

STEP_TIME = re.compile(r"^Elapsed time: (\S+)\[h:\]min:sec\. CPU time: user (\S+) sys (\S+) \(\S+\)\. "
                       r"Peak memory: (\S+)KB\.$", re.M)


def step_costs(logs):
    """CPU seconds (user and system) summed over the flow's steps and the largest peak memory in GB.

    logs maps each step to its log, which ends on the time line that the flow writes for every step.
    GNU time gives the memory in KiB, taken here as 1024 bytes each and given in decimal GB.
    """
    if not logs:
        raise ReportError("no step log of the flow")
    cpu = {}
    memory = {}
    for step, text in logs.items():
        lines = STEP_TIME.findall(text)
        if len(lines) != 1:
            raise ReportError(f"the log of step {step} has {len(lines)} time lines, not one")
        _, user, system, peak = lines[0]
        cpu[step] = _number(user, f"{step} user time") + _number(system, f"{step} system time")
        memory[step] = _number(peak, f"{step} peak memory") * 1024 / 1e9
        if cpu[step] < 0 or memory[step] <= 0:
            raise ReportError(f"the log of step {step} gives {user} s user, {system} s system and {peak} KB")
    return {"cpu_s": sum(cpu.values()), "peak_memory_gb": max(memory.values()), "steps": cpu, "memory": memory}


# ------------------------------------------------------------------------------
# One corner's slack and the layout's size
# ------------------------------------------------------------------------------

def time_unit(text, corner):
    """The session's time unit in ns, from report_units in report.tcl's log."""
    return _unit(text, r"^\s*time\s+(\d*\.?\d*)(fs|ps|ns)\s*$", f"{corner} report")


def corner_report(text, corner):
    """Setup and hold slack in ns at one corner, with the cell count and core area, from report.tcl's log."""
    heads = re.findall(r"^havrix_report corner (\S+)$", text, re.M)
    if heads != [corner]:
        raise ReportError(f"the {corner} report is headed {heads}, not once for its own corner")
    if not re.search(r"^havrix_report end$", text, re.M):
        raise ReportError(f"the {corner} report has no end: the session stopped")
    scale = time_unit(text, corner)
    result = {}
    for side, name in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {side} (\S+)$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"the {corner} report has {len(found)} worst {name} slack lines, not one")
        result[f"{name}_slack_ns"] = _number(found[0], f"{corner} {name} slack") * scale
    for key, pattern, kind in (("cells", r"^havrix_cells (\S+)$", int),
                               ("core_area_um2", r"^havrix_core_area_um2 (\S+)$", float)):
        found = re.findall(pattern, text, re.M)
        if len(found) != 1:
            raise ReportError(f"the {corner} report has no single {key} line")
        value = _number(found[0], f"{corner} {key}")
        if value <= 0:
            raise ReportError(f"the {corner} report gives {key} {found[0]}")
        result[key] = kind(value)
    return result


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------

def route_violations(log):
    """Violations left by the detailed router, from its own log.

    The router prints a count after each iteration; the count that stands is the last one, printed
    after "Complete detail routing." A log without that line is a router that did not finish.
    """
    done = log.rfind("Complete detail routing.")
    if done < 0:
        raise ReportError("the routing log never completes detailed routing")
    counts = re.findall(r"Number of violations = (\S+?)\.?$", log[:done], re.M)
    if not counts:
        raise ReportError("the routing log gives no count of violations")
    value = _number(counts[-1], "route violations")
    if value < 0 or value != int(value):
        raise ReportError(f"route violations {counts[-1]} is not a count")
    return int(value)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(sdc, reports, route_log):
    """Every figure of the flow bench; reports maps slow and fast to their report text."""
    for corner in CORNERS:
        if corner not in reports:
            raise ReportError(f"no {corner} report")
    scales = {time_unit(reports[corner], corner) for corner in CORNERS}
    if len(scales) != 1:
        raise ReportError("the two corners' reports use different time units")
    result = constraints(sdc, scales.pop())
    sizes = {}
    for corner in CORNERS:
        found = corner_report(reports[corner], corner)
        result[f"setup_slack_{corner}_ns"] = found["setup_slack_ns"]
        result[f"hold_slack_{corner}_ns"] = found["hold_slack_ns"]
        sizes[corner] = (found["cells"], found["core_area_um2"])
    if sizes["slow"] != sizes["fast"]:
        raise ReportError(f"the two corners read different layouts: {sizes}")
    result["route_violations"] = route_violations(route_log)
    result["cells"], result["core_area_um2"] = sizes["slow"]
    return result
