#!/usr/bin/env python3
# ==============================================================================
# bench.py -- channel loss, crosstalk and pulse agreement
# ==============================================================================

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
REFERENCE_HZ = 6e9

# ------------------------------------------------------------------------------
# Stimulus and sweep
# ------------------------------------------------------------------------------

UNIT_INTERVAL = 83.33e-12
EDGE_20_80    = 20e-12
RISE          = EDGE_20_80 / 0.6     # 0 to 100 % of a linear edge
PULSE_START   = 20e-12
STEP_HZ       = 25e6                 # 40 ns window for the inverse FFT
TOP_HZ        = 100e9
TRAN_STEP     = 0.5e-12
TRAN_STOP     = 3.5e-9
MINUTES       = 5

# ngspice can print these and still exit with 0
FATAL = re.compile(r"(?i)\berror\b|\bfatal\b|aborted|timestep too small|singular matrix|"
                   r"no such (command|file)|could not find|unable to open|unknown (subckt|model)|"
                   r"too (few|many) parameters|failed")


class ChannelError(RuntimeError):
    """A run or an input that can't give an honest figure."""

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------


def check_log(text, name="ngspice"):
    """Raise on any sign in an ngspice log that the run failed."""
    if not text.strip():
        raise ChannelError(f"{name}: the log is empty")
    if match := FATAL.search(text):
        start = text.rfind("\n", 0, match.start()) + 1
        line = text[start:].split("\n", 1)[0].strip()
        raise ChannelError(f"{name}: {line[:200]}")


def read_table(path, vectors, complex_values):
    """Read a wrdata file: the sweep and each vector (a complex one as real and imaginary)."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    width = vectors * (3 if complex_values else 2)
    if not lines:
        raise ChannelError(f"{path.name} is empty")
    header, rows = lines[0], lines[1:]
    if len(header) != width or header[0] not in ("time", "frequency"):
        raise ChannelError(f"{path.name} has no header of {width} vector names")
    if not rows:
        raise ChannelError(f"{path.name} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ChannelError(f"{path.name} holds rows of unequal length or text that is not a number") from None
    if data.ndim != 2 or data.shape[1] != width or not np.all(np.isfinite(data)):
        raise ChannelError(f"{path.name}: expected {width} columns of numbers")
    sweep = data[:, 0]
    step = 3 if complex_values else 2
    if np.any(data[:, ::step] != sweep[:, None]):
        raise ChannelError(f"{path.name}: the vectors were written on different sweeps")
    if complex_values:
        values = data[:, 1::3] + 1j * data[:, 2::3]
    else:
        values = data[:, 1::2]
    if np.any(np.diff(sweep) <= 0):
        raise ChannelError(f"{path.name}: the sweep does not rise")
    return sweep, values


def _response(freq, s21):
    freq, s21 = np.asarray(freq, float), np.asarray(s21, complex)
    if freq.ndim != 1 or freq.shape != s21.shape or freq.size < 2:
        raise ChannelError("a response needs equal frequency and value vectors of two points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s21))):
        raise ChannelError("a response holds values that are not numbers")
    return freq, s21


def gain_db(freq, s21, at):
    """|S21| in dB at one frequency, interpolated in dB between the nearest points."""
    freq, s21 = _response(freq, s21)
    if not freq[0] <= at <= freq[-1]:
        raise ChannelError(f"{at / 1e9:g} GHz lies outside the sweep")
    upper = min(int(np.searchsorted(freq, at)), freq.size - 1)
    lower = max(upper - 1, 0)
    magnitude = np.abs(s21[[lower, upper]])
    if np.any(magnitude <= 0):
        raise ChannelError("the response is zero beside the frequency asked for")
    return float(np.interp(at, freq[[lower, upper]], 20 * np.log10(magnitude)))


def loss_db(freq, s21, at=REFERENCE_HZ):
    return -gain_db(freq, s21, at)


def pick(values, worst):
    """The lowest or the highest of named figures, with its name."""
    if worst not in ("low", "high"):
        raise ValueError(f"worst must be 'low' or 'high', not {worst!r}")
    if not values:
        raise ChannelError("nothing to pick from")
    numbers = {name: float(value) for name, value in values.items()}
    if not all(np.isfinite(value) for value in numbers.values()):
        raise ChannelError("a figure is not a number")
    name = (min if worst == "low" else max)(numbers, key=numbers.get)
    return numbers[name], name


def trapezoid(times, start=PULSE_START, width=UNIT_INTERVAL, rise=RISE):
    """Unit pulse with linear edges, width measured between the 50 % points."""
    times = np.asarray(times, float)
    up = np.clip((times - start) / rise, 0, 1)
    down = np.clip((times - start - width) / rise, 0, 1)
    return up - down


def trapezoid_spectrum(freq, start=PULSE_START, width=UNIT_INTERVAL, rise=RISE):
    freq = np.asarray(freq, float)
    centre = start + (width + rise) / 2
    return width * np.sinc(freq * width) * np.sinc(freq * rise) * np.exp(-2j * np.pi * freq * centre)


def pulse_from_s21(freq, s21, **pulse):
    """Output between matched 50 ohm ports for a unit pulse from the source, by inverse FFT.

    freq must be a uniform grid from 0 Hz. Returns (times, volts) over one period of 1/step.
    """
    freq, s21 = _response(freq, s21)
    step = freq[1] - freq[0]
    if freq[0] != 0 or not np.allclose(np.diff(freq), step, rtol=1e-6, atol=0):
        raise ChannelError("the inverse FFT needs a uniform frequency grid that starts at 0 Hz")
    spectrum = 0.5 * s21 * trapezoid_spectrum(freq, **pulse)
    spectrum[-1] = spectrum[-1].real
    count = 2 * (freq.size - 1)
    volts = np.fft.irfft(spectrum, count) * count * step
    return np.arange(count) / (count * step), volts


def pulse_error_pct(times, volts, reference_times, reference_volts):
    """Largest difference from the reference over the common span, in percent of the reference peak."""
    times, volts = np.asarray(times, float), np.asarray(volts, float)
    reference_times = np.asarray(reference_times, float)
    reference_volts = np.asarray(reference_volts, float)
    for t, v in ((times, volts), (reference_times, reference_volts)):
        if t.ndim != 1 or t.shape != v.shape or t.size < 2:
            raise ChannelError("a waveform needs equal time and value vectors of two points or more")
        if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
            raise ChannelError("a waveform holds values that are not numbers")
        if np.any(np.diff(t) <= 0):
            raise ChannelError("a waveform's time does not rise")
    span = (times >= reference_times[0]) & (times <= reference_times[-1])
    if span.sum() < 2:
        raise ChannelError("the waveforms do not overlap")
    peak = np.abs(reference_volts).max()
    if peak == 0:
        raise ChannelError("the reference pulse is flat")
    difference = volts[span] - np.interp(times[span], reference_times, reference_volts)
    return float(np.abs(difference).max() / peak * 100)

# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------


def prepare(folder):
    """Make the run folder. A hand run outside signoff gets its own start-up file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def write_deck(folder, name, body):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(f"* {name}\n{body}\n.end\n")
    return deck


def start(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                   stdout=stream, stderr=subprocess.STDOUT)
    return process, log


def finish(process, log):
    try:
        code = process.wait(timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise ChannelError(f"{log.stem}: ngspice had not finished after {MINUTES} minutes") from None
    check_log(log.read_text(errors="replace") if log.is_file() else "", log.stem)
    if code != 0:
        raise ChannelError(f"{log.stem}: ngspice exited with {code}")


def run(decks):
    """Run decks two at a time and check every log."""
    errors = []
    for first in range(0, len(decks), 2):
        running = [start(Path(deck)) for deck in decks[first:first + 2]]
        for process, log in running:
            try:
                finish(process, log)
            except ChannelError as error:
                errors.append(str(error))
    if errors:
        raise ChannelError("; ".join(errors))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Each case is one copy of a channel with 50 ohm at every port. The driven port
# gets the source, and the probed node is the one written out.
LONG_PORTS = ["in", "out", "agg1_in", "agg1_out", "agg2_in", "agg2_out"]
CASES = {
    "short":     ("channel_short", ["in", "out"], "in", "out"),
    "long":      ("channel_long", LONG_PORTS, "in", "out"),
    "fext1":     ("channel_long", LONG_PORTS, "agg1_in", "out"),
    "fext2":     ("channel_long", LONG_PORTS, "agg2_in", "out"),
}
AC_CASES = ["short", "long", "fext1", "fext2"]
TRAN_CASES = ["short", "long"]


def circuit(case, source):
    subckt, ports, driven, probed = CASES[case]
    lines = []
    for port in ports:
        node = f"{case}_{port}"
        if port == driven:
            lines.append(f"V{case} {case}_source 0 {source}")
            lines.append(f"R{case}_{port} {case}_source {node} 50")
        else:
            lines.append(f"R{case}_{port} {node} 0 50")
    lines.append(f"X{case} {' '.join(f'{case}_{port}' for port in ports)} {subckt}")
    return lines, f"v({case}_{probed})"


def models():
    return [f".include {HERE / 'short.sp'}", f".include {HERE / 'long.sp'}"]


def ac_deck(step=STEP_HZ, top=TOP_HZ, start_hz=0.0):
    lines, probes = models(), []
    for case in AC_CASES:
        body, probe = circuit(case, "dc 0 ac 1")
        lines += body
        probes.append(probe)
    points = round((top - start_hz) / step) + 1
    lines += [f".ac lin {points} {start_hz:g} {top:g}",
              ".control", "set wr_vecnames", "option numdgt=12", "run",
              f"wrdata ac.txt {' '.join(probes)}", ".endc"]
    return "\n".join(lines)


def tran_deck():
    corners = [(0, 0), (PULSE_START, 0), (PULSE_START + RISE, 1),
               (PULSE_START + UNIT_INTERVAL, 1), (PULSE_START + UNIT_INTERVAL + RISE, 0)]
    pwl = "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in corners) + ")"
    lines, probes = models(), []
    for case in TRAN_CASES:
        body, probe = circuit(case, pwl)
        lines += body
        probes.append(probe)
    lines += [f".tran {TRAN_STEP:g} {TRAN_STOP:g} 0 {TRAN_STEP:g}",
              ".control", "set wr_vecnames", "option numdgt=12", "run",
              f"wrdata tran.txt {' '.join(probes)}", ".endc"]
    return "\n".join(lines)

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def figures(freq, responses, times, waveforms):
    """The four figures from the AC responses (source to probe) and the transient outputs."""
    s21 = {case: 2 * responses[:, index] for index, case in enumerate(AC_CASES)}
    fext = {case: gain_db(freq, s21[case], REFERENCE_HZ) for case in ("fext1", "fext2")}
    errors = {}
    for index, case in enumerate(TRAN_CASES):
        reference_times, reference_volts = pulse_from_s21(freq, s21[case])
        errors[case] = pulse_error_pct(times, waveforms[:, index], reference_times, reference_volts)
    return {
        "short_loss_db": loss_db(freq, s21["short"]),
        "long_loss_db": loss_db(freq, s21["long"]),
        "long_fext_db": pick(fext, "low")[0],
        "pulse_error_pct": pick(errors, "high")[0],
    }


def main():
    folder = prepare(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="channels-"))
    try:
        run([write_deck(folder, "channel_ac", ac_deck()), write_deck(folder, "channel_tran", tran_deck())])
        freq, responses = read_table(folder / "ac.txt", len(AC_CASES), complex_values=True)
        times, waveforms = read_table(folder / "tran.txt", len(TRAN_CASES), complex_values=False)
        results = figures(freq, responses, times, waveforms)
    except ChannelError as error:
        print(f"channel bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
