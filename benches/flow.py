#!/usr/bin/env python3
# ==============================================================================
# flow.py -- the logic's OpenROAD flow and its figures
# ==============================================================================

import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.flow_report import (CONSTRAINTS, CORNERS, ReportError, broken_constraints,  # noqa: E402
                                  constraint_limits, constraints, figures, floorplan, step_costs,
                                  worse_constraints)

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"
LIMITS = ROOT / "signoff" / "havrix.limits.toml"
LIBRARIES = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
FOLDER = "asap7/havrix_lane/base"
FLOORPLAN_FIGURES = ("cells", "flip_flops", "tie_cells", "core_area_um2")


class BenchError(RuntimeError):
    """A flow that did not run to its end: the bench fails."""


def run(command, log, **options):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, text=True, **options)
    if done.returncode:
        tail = Path(log).read_text(errors="replace").strip().splitlines()[-15:]
        raise BenchError(f"{command[0]} exited with status {done.returncode} (log {log}):\n" + "\n".join(tail))


def make(flow_home, work, targets, log):
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *map(str, targets)], log)


def make_variable(flow_home, work, name):
    """A variable of the design's configuration, as the flow's make sees it."""
    done = subprocess.run(["make", "-s", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                           f"print-{name}"], capture_output=True, text=True)
    prefix = f"{name}: "
    lines = [line for line in done.stdout.splitlines() if line.startswith(prefix)]
    if done.returncode or len(lines) != 1 or not lines[0][len(prefix):].split():
        raise BenchError(f"the flow gives no {name}: {done.stderr.strip()[-300:]}")
    return lines[0][len(prefix):].strip()


def read_text(path, what):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"{what} can't be read: {error}") from None


# ------------------------------------------------------------------------------
# Flow and reports
# ------------------------------------------------------------------------------

def run_floorplan(flow_home, work):
    # a clean build folder, so that no step is taken from an earlier run
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    make(flow_home, work, [work / "results" / FOLDER / "2_1_floorplan.odb"], work / "flow_floorplan.log")


def run_layout(flow_home, work):
    # the final report stops short of the final SDC, which only its own target writes
    make(flow_home, work, [work / "logs" / FOLDER / "6_report.log", work / "results" / FOLDER / "6_final.sdc"],
         work / "flow.log")


def run_reports(flow_home, work):
    results = work / "results" / FOLDER
    reports = {}
    for corner in CORNERS:
        log = work / f"report_{corner}.log"
        environment = dict(os.environ, HAVRIX_LAYOUT=str(results / "6_final.odb"),
                           HAVRIX_SPEF=str(results / "6_final.spef"), HAVRIX_CORNER=corner, HAVRIX_SDC=str(SDC),
                           HAVRIX_LIBS=make_variable(flow_home, work, LIBRARIES[corner]))
        run(["openroad", "-no_init", "-exit", str(REPORT_SCRIPT)], log, env=environment, cwd=work)
        reports[corner] = log.read_text(errors="replace")
    return reports


def step_logs(work):
    logs = sorted((work / "logs" / FOLDER).glob("*.log"))
    return {path.stem: read_text(path, f"the log of step {path.stem}") for path in logs}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def print_costs(costs):
    for step, seconds in costs["steps"].items():
        print(f"# step {step:<24} {seconds:9.1f} CPU s {costs['memory'][step]:7.2f} GB")
    print(f"cpu_s = {costs['cpu_s']:.1f}")
    print(f"peak_memory_gb = {costs['peak_memory_gb']:.2f}")


def print_start(loaded, plan):
    for name in CONSTRAINTS:
        print(f"{name} = {loaded[name]:.4f}")
    for name in FLOORPLAN_FIGURES:
        print(f"{name} = {plan[name]:.1f}" if isinstance(plan[name], float) else f"{name} = {plan[name]}")


def main():
    parser = argparse.ArgumentParser(description="Havrix logic through the OpenROAD flow")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow_bench"),
                        help="folder for the flow's build")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of a build that the flow finished in OUT, running no flow")
    arguments = parser.parse_args()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise BenchError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    work = Path(arguments.out).resolve() / "orfs"
    logs = work / "logs" / FOLDER
    results = work / "results" / FOLDER
    started = time.time()

    # Constraints as loaded, before placement. A constraint that breaks its row ends the run here with the
    # figures known so far, and the rows of the routed layout get no figure, so they fail too. The exit
    # status stays 0 because sign-off drops every figure of a bench that exits with another, and would
    # then find the broken row unmeasured rather than missed.
    if not arguments.reports_only:
        run_floorplan(flow_home, work)
    plan = floorplan(read_text(logs / "2_1_floorplan.log", "the floorplan log"))
    loaded = constraints(read_text(results / "2_1_floorplan.sdc", "the floorplan's SDC"), plan["time_unit_ns"])
    broken = broken_constraints(loaded, constraint_limits(read_text(LIMITS, "the limits file")))
    if broken:
        for message in broken:
            print(f"# constraint slip: {message}; the flow is stopped before placement")
        print_start(loaded, plan)
        print_costs(step_costs(step_logs(work)))
        print(f"flow.py: the flow loaded constraints that break their rows: {'; '.join(broken)}", file=sys.stderr)
        return 0

    # Layout and its reports
    if not arguments.reports_only:
        run_layout(flow_home, work)
    reports = run_reports(flow_home, work)
    found = figures(read_text(results / "6_final.sdc", "the final SDC"), reports,
                    read_text(logs / "5_2_route.log", "the routing log"))
    costs = step_costs(step_logs(work))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# flow in {work} on {make_variable(flow_home, work, 'NUM_CORES')} threads; "
          f"{children.ru_utime + children.ru_stime:.1f} CPU s in this run's processes, {time.time() - started:.1f} s")
    print(f"# routed layout: {found['cells']} cells of logic, core {found['core_area_um2']:.1f} um2")
    print_start(worse_constraints(loaded, found), plan)
    for corner in CORNERS:
        for side in ("setup", "hold"):
            print(f"{side}_slack_{corner}_ns = {found[f'{side}_slack_{corner}_ns']:.4f}")
    print(f"route_violations = {found['route_violations']}")
    print_costs(costs)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ReportError, OSError) as error:
        print(f"flow.py failed: {error}", file=sys.stderr)
        sys.exit(1)
