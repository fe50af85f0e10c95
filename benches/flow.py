#!/usr/bin/env python3
# ==============================================================================
# flow.py -- the logic's OpenROAD flow and its figures
# ==============================================================================

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.flow_report import CORNERS, ReportError, figures  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"
LIBRARIES = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
FOLDER = "asap7/havrix_lane/base"


class BenchError(RuntimeError):
    """A flow that did not run to its end: the bench fails."""


def run(command, log, **options):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, text=True, **options)
    if done.returncode:
        tail = Path(log).read_text(errors="replace").strip().splitlines()[-15:]
        raise BenchError(f"{command[0]} exited with status {done.returncode} (log {log}):\n" + "\n".join(tail))


def make_variable(flow_home, work, name):
    """A variable of the design's configuration, as the flow's make sees it."""
    done = subprocess.run(["make", "-s", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                           f"print-{name}"], capture_output=True, text=True)
    prefix = f"{name}: "
    lines = [line for line in done.stdout.splitlines() if line.startswith(prefix)]
    if done.returncode or len(lines) != 1 or not lines[0][len(prefix):].split():
        raise BenchError(f"the flow gives no {name}: {done.stderr.strip()[-300:]}")
    return lines[0][len(prefix):].strip()


# ------------------------------------------------------------------------------
# Flow and reports
# ------------------------------------------------------------------------------

def run_flow(flow_home, work):
    # a clean build folder, so that no step is taken from an earlier run
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    final = work / "logs" / FOLDER / "6_report.log"
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", str(final)], work / "flow.log")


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


def step_cpu(logs):
    """User and system CPU seconds that the flow's steps logged, for a build read with --reports-only."""
    total = 0.0
    for log in sorted(Path(logs).glob("*.log")):
        for user, system in re.findall(r"CPU time: user (\S+) sys (\S+)", log.read_text(errors="replace")):
            total += float(user) + float(system)
    return total


def read_text(path, what):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"{what} can't be read: {error}") from None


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
    started = time.time()

    if not arguments.reports_only:
        run_flow(flow_home, work)
    reports = run_reports(flow_home, work)
    results = work / "results" / FOLDER
    found = figures(read_text(results / "6_final.sdc", "the final SDC"), reports,
                    read_text(work / "logs" / FOLDER / "5_2_route.log", "the routing log"))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = children.ru_utime + children.ru_stime
    print(f"# flow in {work}; {cpu:.1f} CPU s in this run's processes, {time.time() - started:.1f} s")
    print(f"# the flow's steps logged {step_cpu(work / 'logs' / FOLDER):.1f} CPU s")
    for name in ("period_ns", "word_period_ns", "derate_pct"):
        print(f"{name} = {found[name]:.4f}")
    for corner in CORNERS:
        for side in ("setup", "hold"):
            print(f"{side}_slack_{corner}_ns = {found[f'{side}_slack_{corner}_ns']:.4f}")
    print(f"route_violations = {found['route_violations']}")
    print(f"cells = {found['cells']}")
    print(f"core_area_um2 = {found['core_area_um2']:.1f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ReportError, OSError) as error:
        print(f"flow.py failed: {error}", file=sys.stderr)
        sys.exit(1)
