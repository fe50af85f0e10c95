# ==============================================================================
# flow_report.py -- figures from the logic flow's reports
# ==============================================================================

import math
import re

CORNERS = ("slow", "fast")
UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}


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
