# ==============================================================================
# spice.py -- ngspice runs for the command benches
# ==============================================================================

import os
import re
import resource
import subprocess
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ngspice prints these and still exits 0 on ASAP7
FATAL = re.compile(r"(?im)^[ \t]*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|unable to open|"
                   r"too (few|many) parameters for subcircuit|undefined parameter|"
                   r"could not find a valid modelname|unknown subckt|"
                   r"doanalyses: .*failed")
FAILED_MEASURE = re.compile(r"(?im)^[ \t]*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")

# KLU for the transients of the pad, pulse, clock and idle decks. It gave the clock waveforms of
# Sparse 1.3 to within 0.001 ps for about a fifth less CPU. It breaks .noise and can fail an
# operating point or the first time step (the clock decks at ss_hot and ff with doubled wire loads,
# and the lane's transient in 6 of 13 runs), so the small decks and the lane keep Sparse and a KLU
# deck that fails so runs again.
KLU = ".options klu"
OP_FAILED = re.compile(r"(?i)\bop failed|operating point could not")
STEP_FAILED = re.compile(r"(?i)timestep too small; time = ([-+0-9.eE]+)")
FIRST_STEP = 1e-12
# source stepping straight away: about 120 Newton iterations to the operating point against 550 to
# 900 by ngspice's own route through dynamic gmin stepping
QUICK_OP = ".option noopiter gminsteps=0"
# Where source stepping fails, ngspice goes on to its transient operating point and reports
# success, and after the quick route that point can be wrong (the pad with the driver at VDD read
# 0.624 V at ss_cold against 0.662 V by the default route), so such a deck runs again.
STEPPING_FAILED = re.compile(r"(?im)^\s*warning: source stepping failed")


class SimulationError(RuntimeError):
    """An ngspice run that failed, stopped early or left out a result."""


class Corner:
    """The corner a command bench runs at, from signoff's environment."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        needed = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
        if missing := [name for name in needed if not environment.get(name)]:
            raise SimulationError(f"not started by signoff: {', '.join(missing)} unset")
        self.name = environment["SIGNOFF_CORNER"]
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.temp = float(environment["SIGNOFF_TEMP"])
        self.params = {name: float(environment[f"SIGNOFF_{name.upper()}"])
                       for name in ("rscale", "cscale", "cwire", "wirefactor")}
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.folder = Path(environment.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="havrix-"))
        self.seed = environment.get("SIGNOFF_SEED") or ""


def check_log(text, name="ngspice"):
    """Raise on any sign that a run failed, whatever its exit code."""
    if match := FATAL.search(text):
        line = text[max(0, text.rfind("\n", 0, match.start()) + 1):].split("\n", 1)[0].strip()
        raise SimulationError(f"{name}: {line[:200]}")
    if failed := [first or second for first, second in FAILED_MEASURE.findall(text)]:
        raise SimulationError(f"{name}: measure {', '.join(failed)} failed")


def failed_at_start(text):
    """True for a failed operating point, or a time step too small before FIRST_STEP."""
    if OP_FAILED.search(text):
        return True
    step = STEP_FAILED.search(text)
    try:
        return bool(step) and float(step[1]) < FIRST_STEP
    except ValueError:
        return False


def values(text):
    """The 'name = number' lines of a log, last value of each name."""
    found = {}
    for line in text.split("\n"):
        if match := VALUE.match(line):
            found[match[1].lower()] = float(match[2])
    return found


class Runner:
    """Runs decks in one folder and keeps the CPU time that ngspice used."""

    def __init__(self, folder, header_lines, params=None, minutes=30):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = header_lines
        # after the body, because the last .param wins and a deck may hold defaults for hand runs
        self.trailer = "\n".join(f".param {name}={value}" for name, value in (params or {}).items())
        self.minutes = minutes
        self.cpu_seconds = {}
        self.retried = []

    def run(self, name, body, expect=()):
        """Run a deck body and return (log text, values). expect names values that must be present."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(f"* {name}\n{self.header}\n{body}\n{self.trailer}\n.end\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as stream:
            try:
                done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=stream,
                                      stderr=subprocess.STDOUT, timeout=self.minutes * 60)
            except subprocess.TimeoutExpired:
                raise SimulationError(f"{name}: ngspice had not finished after {self.minutes} minutes") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds[name] = self.cpu_seconds.get(name, 0.0) + (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        text = log.read_text(errors="replace")
        check_log(text, name)
        if done.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited with {done.returncode}")
        if "Doing analysis" not in text and "No. of Data Rows" not in text:
            raise SimulationError(f"{name}: ngspice ran no analysis")
        found = values(text)
        if missing := [key for key in expect if key.lower() not in found or not np.isfinite(found[key.lower()])]:
            raise SimulationError(f"{name}: no value for {', '.join(missing)}")
        return text, found

    def run_quick(self, name, body, expect=()):
        """As run, with the operating point found by source stepping. A deck that fails, or whose
        source stepping fails, runs again with ngspice's defaults, and its name is kept in retried."""
        try:
            text, found = self.run(name, f"{QUICK_OP}\n{body}", expect)
            if not STEPPING_FAILED.search(text):
                return text, found
        except SimulationError:
            pass
        self.retried.append(f"{name} (default operating point)")
        return self.run(name, body, expect)

    def run_klu(self, name, body, expect=()):
        """As run, under KLU. A deck that fails at its start so runs again with Sparse 1.3, and its
        name is kept in retried; any other failure stands."""
        try:
            return self.run(name, f"{KLU}\n{body}", expect)
        except SimulationError as error:
            if not failed_at_start(str(error)):
                raise
        self.retried.append(f"{name} (Sparse 1.3)")
        return self.run(name, body, expect)

    def table(self, name, columns):
        """Read a wrdata file written by a deck: one time (or frequency) column per vector pair."""
        path = self.folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"{name} was not written")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 2 * columns or not np.all(np.isfinite(data)):
            raise SimulationError(f"{name}: expected {columns} vectors, found {data.shape[1] / 2:g} or values that are not numbers")
        return data[:, 0], data[:, 1::2]
