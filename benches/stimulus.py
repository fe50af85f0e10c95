# ==============================================================================
# stimulus.py -- DRAM driver and strobe waveforms for the benches
# ==============================================================================

import numpy as np

UI = 1 / 12e9
EDGE_20_80 = 20e-12

# a straight ramp spends 60 % of its time between 20 % and 80 %
RAMP = EDGE_20_80 / 0.6


def nrz(bits, high, low, start, unit_interval=UI, ramp=RAMP, idle=None):
    """PWL points (time, volts) of an NRZ stream. Bit k starts its edge at start + k*UI.

    idle is the level held before start (default: the first bit's level).
    """
    bits = [int(bit) for bit in bits]
    if not bits or set(bits) - {0, 1}:
        raise ValueError("bits must be a non-empty list of 0 and 1")
    if not 0 < ramp < unit_interval:
        raise ValueError("the edge must be shorter than a UI")
    level = {1: high, 0: low}
    current = level[bits[0]] if idle is None else idle
    points = [(0.0, current)]
    for index, bit in enumerate(bits):
        target = level[bit]
        if target != current:
            edge = start + index * unit_interval
            points += [(edge, current), (edge + ramp, target)]
            current = target
    return points


def clock(cycles, high, low, start, half_period=UI, ramp=RAMP, rising_first=True):
    """PWL points of a clock whose first edge starts at start (rising unless told otherwise)."""
    pattern = [1, 0] * cycles if rising_first else [0, 1] * cycles
    idle = low if rising_first else high
    return nrz(pattern, high, low, start, half_period, ramp, idle)


def pwl_source(name, node, points, reference="0"):
    """An ngspice PWL voltage source, a few points per line."""
    words = [f"{time:.6e} {volts:.6g}" for time, volts in points]
    lines = [f"{name} {node} {reference} PWL("]
    for first in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[first:first + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def levels(points, instants):
    """The PWL's value at given instants, for checks."""
    times, volts = np.array(points).T
    return np.interp(instants, times, volts)
