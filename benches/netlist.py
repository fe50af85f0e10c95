# ==============================================================================
# netlist.py -- per-instance cells and mismatch draws for the benches
# ==============================================================================

import hashlib
import re

import numpy as np

from benches.spice import ROOT

# sigma of a one-fin device's threshold, scaled by 1/sqrt(nfin*nf)
SIGMA_1FIN = 0.040

# instance of the slice -> (its own cell name, the cell it copies)
INSTANCES = {
    "xctle":   ("ctle_drawn",         "ctle"),
    "xsum_e":  ("summer_even",        "summer"),
    "xsum_o":  ("summer_odd",         "summer"),
    "xslc_e":  ("slicer_even",        "slicer"),
    "xslc_o":  ("slicer_odd",         "slicer"),
    "xerr":    ("error_slicer_main",  "error_slicer"),
    "xdummy":  ("error_slicer_dummy", "error_slicer"),
    "xwck":    ("strobe_rx_drawn",    "strobe_rx"),
    "xdly":    ("delay_line_drawn",   "delay_line"),
}

# drawn only where the netlist holds them: the offset bench's netlist has no clock path
CLOCK_PATH = ("xwck", "xdly")


class NetlistError(ValueError):
    """A netlist that the benches can't read."""


def _logical_lines(text):
    """Lines with their continuations joined and inline comments ($ or ;) taken off."""
    lines = []
    for line in text.split("\n"):
        line = re.sub(r"(\s\$|;).*", "", line)
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist, continuation lines joined."""
    found, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            if current:
                raise NetlistError(f".subckt {words[1]} opens inside {current[0]}")
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
        elif first == ".ends":
            if not current:
                raise NetlistError(".ends with no .subckt")
            found[current[0].lower()] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(line)
    if current:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return found


def device_sigma(line):
    """The threshold sigma of a FinFET instance line, from its nfin and nf."""
    sizes = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*([\w.+-]+)", line)}
    try:
        fins = float(sizes.get("nfin", "1")) * float(sizes.get("nf", "1"))
    except ValueError:
        raise NetlistError(f"can't read the size of: {line.strip()}") from None
    if fins <= 0:
        raise NetlistError(f"no fins in: {line.strip()}")
    return SIGMA_1FIN / np.sqrt(fins)


def device_draw(seed, path, sigma):
    """One device's threshold draw, from a generator seeded by the seed and the device's instance path.

    A hash of the two, not Python's salted hash, seeds the generator, so a draw stays put when
    devices are added or removed anywhere else and is the same in every process.
    """
    digest = hashlib.sha256(f"{seed}/{path.lower()}".encode()).digest()
    return float(np.random.default_rng(int.from_bytes(digest[:16], "big")).normal(0.0, sigma))


def drawn(text, seed):
    """The netlist with a copy of each drawn cell per instance, each FinFET given a threshold draw.

    seed None gives the copies with no draw. Each draw is keyed by the seed and the device's path
    (instance.device), so it does not depend on netlist order. Returns (text, {copy: [(device,
    delvtrand, sigma)]}).
    """
    cells = subcircuits(text)
    extra, draws = [], {}
    for instance, (copy, original) in INSTANCES.items():
        if original not in cells and instance in CLOCK_PATH:
            continue
        if original not in cells:
            raise NetlistError(f"the netlist has no .subckt {original}")
        ports, body = cells[original]
        lines, draws[copy] = [], []
        for line in body:
            if line[:1] in "Nn" and seed is not None:
                device = line.split()[0]
                sigma = device_sigma(line)
                value = device_draw(seed, f"{instance}.{device}", sigma)
                draws[copy].append((device, value, sigma))
                line = f"{line} delvtrand={value:.6g}"
            lines.append(line)
        extra.append("\n".join([f".subckt {copy} {' '.join(ports)}", *lines, f".ends {copy}"]))
    return text + "\n* per-instance copies\n" + "\n\n".join(extra) + "\n", draws


def slice_top(path=None):
    """cells/rx_slice.sp with its drawn instances pointing at their own copies."""
    text = (path or ROOT / "cells" / "rx_slice.sp").read_text()
    lines = _logical_lines(text)
    seen = set()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() in INSTANCES:
            copy, original = INSTANCES[words[0].lower()]
            if words[-1].lower() != original:
                raise NetlistError(f"{words[0]} in rx_slice.sp is a {words[-1]}, not a {original}")
            lines[index] = " ".join(words[:-1] + [copy])
            seen.add(words[0].lower())
    if missing := set(INSTANCES) - seen:
        raise NetlistError(f"rx_slice.sp has no instance {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"
