#!/usr/bin/env python3
# ==============================================================================
# logic.py -- the logic testbench around the model and the reset test
# ==============================================================================

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import closed_loop  # noqa: E402

CASES_MODULE = "test_lane"
RESET_MODULE = "test_reset"
SWEEP_MODULE = "test_trim_sweep"
CROSSING_MODULE = "test_crossing"
CROSSING_HARNESS = closed_loop.LOGIC_TESTS / "havrix_crossing.sv"
# a testbench model of the synchroniser with a transport delay, built in place of the RTL's own
DELAYED_SYNC = closed_loop.LOGIC_TESTS / "havrix_sync_delayed.sv"
# builds of the crossing harness: name, delayed synchronisers, cocotb tests, cases they decide
CROSSING_RUNS = (("crossing", False, ("overflow", "slip"), ("fifo_overflow_flagged", "prbs_bit_slip_relock")),
                 ("crossing_delayed", True, ("drift",), ("fifo_word_clock_drift",)))
# cases whose calibration cannot succeed carry this prefix
TIMEOUT_PREFIX = "timeout_"


class BenchError(RuntimeError):
    """A run whose results can't be read: the bench fails."""


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def count_cases(verdicts, tests):
    """Figures from the cases' verdicts and the cocotb tests that decided them.

    verdicts maps a case to {"passed", "message"}; tests is the list read from the results file. A
    cocotb test that failed with every one of its cases passed counts as one more failure, so that a
    crash after the verdicts is never lost.
    """
    if not isinstance(verdicts, dict) or not verdicts:
        raise BenchError("the testbench decided no case")
    misses = {}
    for name, verdict in verdicts.items():
        if not isinstance(verdict, dict) or not isinstance(verdict.get("passed"), bool):
            raise BenchError(f"case {name!r} has no verdict")
        if not verdict["passed"]:
            misses[name] = verdict.get("message") or "failed"
    if not tests:
        raise BenchError("the simulator ran no cocotb test")
    failed_tests = [test["name"] for test in tests if not test["passed"]]
    extra = 1 if failed_tests and not misses else 0
    return {"failures": len(misses) + extra, "cases": len(verdicts),
            "timeout_cases": sum(1 for name, verdict in verdicts.items()
                                 if name.startswith(TIMEOUT_PREFIX) and verdict["passed"]),
            "misses": misses, "failed_tests": failed_tests}


def crossing_occupancy(report):
    """The most entries the write side saw stored and the least stored at a read, over the drift runs."""
    runs = report.get("runs") if isinstance(report, dict) else None
    if not isinstance(runs, list) or not runs:
        raise BenchError("the crossing report holds no drift run")
    for run in runs:
        for name in ("seen_most", "stored_least"):
            value = run.get(name) if isinstance(run, dict) else None
            if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 16:
                raise BenchError(f"a drift run's {name} is {value!r}, not a count of entries")
    return max(run["seen_most"] for run in runs), min(run["stored_least"] for run in runs)


def missing_cases(verdicts, names):
    """Cases expected from a run that left no verdict."""
    return [name for name in names if name not in verdicts]


def reset_unknowns(report):
    """Output bits found unknown after reset, from the reset test's report."""
    if not isinstance(report, dict) or "unknown_outputs" not in report or "by_level" not in report:
        raise BenchError("the reset test's report is incomplete")
    count = report["unknown_outputs"]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise BenchError(f"the reset test's count {count!r} is not a count")
    if sorted(report["by_level"]) != ["0", "1", "X"]:
        raise BenchError(f"the reset test ran the levels {sorted(report['by_level'])}, not 0, 1 and X")
    return count


def synth_warnings(log):
    """Warnings of a Yosys run that read the RTL with read_slang and synthesised it.

    The front end's own count comes from its summary line, and each Yosys warning is a line that
    starts with "Warning:". ABC's remarks start with "ABC:" and are not Yosys warnings.
    """
    if "End of script." not in log:
        raise BenchError("the synthesis log has no end of script: Yosys stopped")
    summary = re.findall(r"^Build succeeded: (\d+) errors?, (\d+) warnings?$", log, re.M)
    if len(summary) != 1:
        raise BenchError("the synthesis log has no single summary of read_slang")
    errors, front = (int(value) for value in summary[0])
    if errors:
        raise BenchError(f"read_slang reported {errors} errors")
    return front + len(re.findall(r"^Warning:", log, re.M))


def sweep_figures(report):
    """Searches and refusals of the trim sweep, checked from its report."""
    if not isinstance(report, dict) or not isinstance(report.get("points"), list) or not report["points"]:
        raise BenchError("the trim sweep's report has no points")
    for name in ("searches", "refusals", "bound", "walked", "mismatches"):
        value = report.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise BenchError(f"the trim sweep's {name} {value!r} is not a count")
    for name in ("expected", "expected_without_walk"):
        value = report.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < float("inf"):
            raise BenchError(f"the trim sweep's {name} {value!r} is not an expected count")
    for point in report["points"]:
        if not isinstance(point, dict) or any(isinstance(point.get(name), bool) or not isinstance(point.get(name), int)
                                              for name in ("samples", "searches", "refusals", "walked")):
            raise BenchError(f"the trim sweep's point {point!r} is incomplete")
    if sum(point["searches"] for point in report["points"]) != report["searches"] or \
            sum(point["refusals"] for point in report["points"]) != report["refusals"]:
        raise BenchError("the trim sweep's points do not add up to its totals")
    if report["refusals"] > report["searches"]:
        raise BenchError("the trim sweep refused more searches than it ran")
    return report


def remove(*paths):
    """Results of an earlier run, which must never pass for this one's."""
    for path in paths:
        if path.exists():
            path.unlink()


def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"{what} can't be read: {error}") from None


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_cases(folder):
    verdicts = folder / "verdicts.json"
    report = folder / "crossing_report.json"
    remove(verdicts, report)
    runner = closed_loop.build(folder / "lane")
    results = closed_loop.simulate(runner, folder / "lane", CASES_MODULE, {"HAVRIX_VERDICTS": str(verdicts)},
                                   log_name="cases.log")
    tests = closed_loop.read_results(results)
    tests += run_crossing(folder, {"HAVRIX_VERDICTS": str(verdicts), "HAVRIX_CROSSING_REPORT": str(report)})
    found = read_json(verdicts, "the cases' verdicts")
    missing = missing_cases(found, [name for run in CROSSING_RUNS for name in run[3]])
    if missing:
        raise BenchError(f"no verdict for {', '.join(missing)}")
    return found, tests, crossing_occupancy(read_json(report, "the crossing report"))


def run_crossing(folder, environment):
    """The crossing cases on one slice's FIFO and state, each build in its own simulation."""
    from cocotb_tools.runner import get_runner
    tests = []
    for name, delayed, testcases, _ in CROSSING_RUNS:
        sources = [path for path in closed_loop.RTL if not (delayed and path.name == "havrix_sync.sv")]
        sources += [DELAYED_SYNC] if delayed else []
        build = folder / name
        results = build / "results.xml"
        remove(results)
        runner = get_runner("icarus")
        runner.build(sources=[*map(str, sources), str(CROSSING_HARNESS)], hdl_toplevel="havrix_crossing",
                     build_args=["-g2012"], build_dir=str(build), timescale=("1ps", "1fs"), always=True,
                     log_file=str(build / "build.log"))
        runner.test(hdl_toplevel="havrix_crossing", test_module=CROSSING_MODULE, testcase=list(testcases),
                    test_dir=str(closed_loop.LOGIC_TESTS), build_dir=str(build), results_xml=str(results),
                    extra_env=environment, log_file=str(build / "sim.log"), timescale=("1ps", "1fs"))
        if not results.exists():
            raise BenchError(f"the simulator wrote no results for {name}; see {build / 'sim.log'}")
        tests += closed_loop.read_results(results)
    return tests


def run_reset(folder):
    from cocotb_tools.runner import get_runner
    report = folder / "reset_report.json"
    remove(report)
    build = folder / "reset"
    runner = get_runner("icarus")
    runner.build(sources=[str(path) for path in closed_loop.RTL], hdl_toplevel="havrix_lane", build_args=["-g2012"],
                 build_dir=str(build), timescale=("1ps", "1fs"), always=True, log_file=str(build / "build.log"))
    results = build / "reset.results.xml"
    runner.test(hdl_toplevel="havrix_lane", test_module=RESET_MODULE, test_dir=str(closed_loop.LOGIC_TESTS),
                build_dir=str(build), results_xml=str(results), extra_env={"HAVRIX_RESET_REPORT": str(report)},
                log_file=str(build / "reset.log"), timescale=("1ps", "1fs"))
    closed_loop.read_results(results)
    return reset_unknowns(read_json(report, "the reset test's report"))


def run_sweep(folder):
    from cocotb_tools.runner import get_runner
    verdicts = folder / "sweep_verdicts.json"
    report = folder / "trim_sweep.json"
    remove(verdicts, report)
    build = folder / "sweep"
    runner = get_runner("icarus")
    runner.build(sources=[str(closed_loop.ROOT / "rtl" / "havrix_step_unit.sv")], hdl_toplevel="havrix_step_unit",
                 build_args=["-g2012"], build_dir=str(build), timescale=("1ps", "1fs"), always=True,
                 log_file=str(build / "build.log"))
    results = build / "sweep.results.xml"
    runner.test(hdl_toplevel="havrix_step_unit", test_module=SWEEP_MODULE, test_dir=str(closed_loop.LOGIC_TESTS),
                build_dir=str(build), results_xml=str(results),
                extra_env={"HAVRIX_VERDICTS": str(verdicts), "HAVRIX_SWEEP_REPORT": str(report)},
                log_file=str(build / "sweep.log"), timescale=("1ps", "1fs"))
    tests = closed_loop.read_results(results)
    return read_json(verdicts, "the trim sweep's verdict"), tests, sweep_figures(read_json(report, "the trim sweep's report"))


def run_synthesis(folder):
    log = folder / "synth.log"
    sources = " ".join(str(path) for path in closed_loop.RTL)
    script = f"read_slang {sources}; synth -top havrix_lane"
    try:
        done = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"Yosys can't run: {error}") from None
    if done.returncode:
        raise BenchError(f"Yosys exited with status {done.returncode}: {done.stderr.strip()[-400:]}")
    return synth_warnings(log.read_text())


def main():
    parser = argparse.ArgumentParser(description="Havrix logic testbench around the model")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic_bench"),
                        help="folder for builds and logs")
    arguments = parser.parse_args()
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    verdicts, tests, (seen_most, stored_least) = run_cases(folder)
    sweep_verdicts, sweep_tests, sweep = run_sweep(folder)
    verdicts.update(sweep_verdicts)
    figures = count_cases(verdicts, tests + sweep_tests)
    unknown = run_reset(folder)
    warnings = run_synthesis(folder)

    for name, verdict in verdicts.items():
        print(f"# case {name}: {'passed' if verdict['passed'] else 'MISSED, ' + (verdict['message'] or '')}")
    for name in figures["failed_tests"]:
        print(f"# cocotb test {name} failed")
    for point in sweep["points"]:
        print(f"# trim sweep: {point['samples']} decisions, {point['slope']} sigma a code, crossing at "
              f"{point['crossing']}: {point['refusals']} of {point['searches']} refused, {point['walked']} walked")
    print(f"# trim sweep: {sweep['refusals']} of {sweep['searches']} refused against a bound of {sweep['bound']} "
          f"(expected {sweep['expected']:.1e}, and {sweep['expected_without_walk']:.1f} with no walk toward half), "
          f"{sweep['walked']} walked, {sweep['mismatches']} apart from the model's search")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    print(f"# logs in {folder}; {cpu:.1f} CPU s, {time.time() - started:.1f} s")
    print(f"failures = {figures['failures']}")
    print(f"cases = {figures['cases']}")
    print(f"timeout_cases = {figures['timeout_cases']}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"trim_refusals = {sweep['refusals']}")
    print(f"trim_searches = {sweep['searches']}")
    print(f"synth_warnings = {warnings}")
    print(f"crossing_seen_most = {seen_most}")
    print(f"crossing_stored_least = {stored_least}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, closed_loop.LoopError, RuntimeError, OSError, ImportError) as error:
        print(f"logic.py failed: {error}", file=sys.stderr)
        sys.exit(1)
