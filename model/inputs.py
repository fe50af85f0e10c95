# ==============================================================================
# inputs.py -- block measurements read by the model
# ==============================================================================

import json
import math
import numbers

import numpy as np

CHANNELS = ("long", "short")
HALVES = ("even", "odd")
SLICERS = ("even", "odd", "error")

TERMINATION_CODES = 32
VREF_CODES = 64
CTLE_CODES = 8
DLY_CODES = 64


class ModelError(ValueError):
    """A measurement set or argument that the model can't use."""


def load(path):
    """Measurements from a JSON file, checked."""
    with open(path) as stream:
        found = json.load(stream)
    Measurements(found).check_present()
    return found


def _get(tree, path):
    node = tree
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise ModelError(f"measurements: {path} is missing")
        node = node[key]
    return node


def scalar(tree, path, low=-math.inf, high=math.inf, above=None):
    """A finite number at path, inside [low, high] and strictly greater than above when given."""
    value = _get(tree, path)
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ModelError(f"measurements: {path} = {value!r} is not a finite number")
    if not low <= value <= high or (above is not None and value <= above):
        raise ModelError(f"measurements: {path} = {value!r} is out of range")
    return float(value)


def vector(tree, path, length=None, shape=None, finite=True):
    """A numeric array at path, of the length or shape given."""
    value = _get(tree, path)
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"measurements: {path} is not an array of numbers") from None
    items = np.ravel(np.array(value, dtype=object))
    if not all(isinstance(item, numbers.Real) and not isinstance(item, bool) for item in items):
        raise ModelError(f"measurements: {path} holds entries that are not numbers")
    if length is not None and (array.ndim != 1 or array.size != length):
        raise ModelError(f"measurements: {path} has shape {array.shape}, not {length} values")
    if shape is not None and array.shape != shape:
        raise ModelError(f"measurements: {path} has shape {array.shape}, not {shape}")
    if np.isnan(array).any() or (finite and not np.isfinite(array).all()):
        raise ModelError(f"measurements: {path} holds values that are not finite numbers")
    return array


def code(value, name, high):
    """A register code given as an argument, 0..high."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 0 <= value <= high:
        raise ModelError(f"{name} = {value!r} is not a code in 0..{high}")
    return int(value)


# ------------------------------------------------------------------------------
# Checked view
# ------------------------------------------------------------------------------

class Measurements:
    """Checked, typed access to one corner's measurement dict.

    Each section is checked when it is first read, so that the choices made before the front end is
    measured (termination, reference, CTLE) need only the sections they use.
    """

    def __init__(self, tree):
        if not isinstance(tree, dict):
            raise ModelError("measurements must be a dict")
        self.tree = tree
        corner = _get(tree, "corner")
        if not isinstance(corner, str) or not corner:
            raise ModelError("measurements: corner must be a name")
        self.corner = corner
        self.vdd = scalar(tree, "vdd", 0.3, 1.5)
        self.ui = scalar(tree, "ui_s", 1e-12, 1e-9)
        self._cache = {}

    def check_present(self):
        """Check every section that the dict holds."""
        readers = {"termination": self.termination_ohms, "vref": self.vref_volts, "ctle": self.ctle,
                   "clock": self.clock, "taps": self.taps, "slicers": self.slicers,
                   "noise": self.frontend_noise, "jitter_s_rms": self.jitter}
        for key, reader in readers.items():
            if key in self.tree:
                reader()
        for section, reader in (("pad", self.pad), ("frontend", self.frontend)):
            for channel in self.tree.get(section, {}):
                reader(channel)

    def _once(self, key, build):
        if key not in self._cache:
            self._cache[key] = build()
        return self._cache[key]

    def termination_ohms(self):
        def build():
            ohms = vector(self.tree, "termination.ohms", TERMINATION_CODES, finite=False)
            if (ohms <= 0).any():
                raise ModelError("measurements: termination.ohms must be positive (inf for a code that is off)")
            return ohms
        return self._once("termination", build)

    def vref_volts(self):
        return self._once("vref", lambda: vector(self.tree, "vref.volts", VREF_CODES))

    def ctle(self):
        def build():
            freq = vector(self.tree, "ctle.freq_hz")
            if freq.ndim != 1 or freq.size < 2 or freq[0] < 0 or (np.diff(freq) <= 0).any():
                raise ModelError("measurements: ctle.freq_hz must rise strictly from zero or above")
            gains = {}
            for index in range(CTLE_CODES):
                pairs = vector(self.tree, f"ctle.gain.{index}", shape=(freq.size, 2))
                gains[index] = pairs[:, 0] + 1j * pairs[:, 1]
            return freq, gains
        return self._once("ctle", build)

    def channel(self, channel):
        if channel not in CHANNELS:
            raise ModelError(f"channel {channel!r} is neither long nor short")
        return channel

    def pad(self, channel):
        channel = self.channel(channel)

        def build():
            base = f"pad.{channel}"
            dt = scalar(self.tree, f"{base}.dt_s", 1e-15, self.ui / 4)
            zero = scalar(self.tree, f"{base}.zero_v", 0.0, 2 * self.vdd)
            one = scalar(self.tree, f"{base}.one_v", 0.0, 2 * self.vdd, above=zero)
            rise = vector(self.tree, f"{base}.rise")
            if rise.ndim != 1 or rise.size * dt < 4 * self.ui:
                raise ModelError(f"measurements: {base}.rise must cover at least 4 UI")
            aggressors = np.zeros((0, rise.size))
            if "aggressors" in _get(self.tree, base):
                aggressors = vector(self.tree, f"{base}.aggressors")
                if aggressors.size == 0:
                    aggressors = np.zeros((0, rise.size))
                elif aggressors.ndim != 2 or aggressors.shape[1] != rise.size:
                    raise ModelError(f"measurements: {base}.aggressors must be a list of pulses as long as rise")
            return {"dt": dt, "zero": zero, "one": one, "rise": rise, "aggressors": aggressors}
        return self._once(("pad", channel), build)

    def frontend(self, channel):
        channel = self.channel(channel)

        def build():
            base = f"frontend.{channel}"
            ctle_code = code(_get(self.tree, f"{base}.ctle_code"), f"{base}.ctle_code", CTLE_CODES - 1)
            dt = scalar(self.tree, f"{base}.dt_s", 1e-15, self.ui / 4)
            zeros = scalar(self.tree, f"{base}.zeros_v", -self.vdd, self.vdd)
            ones = scalar(self.tree, f"{base}.ones_v", -self.vdd, self.vdd, above=zeros)
            rise = vector(self.tree, f"{base}.rise")
            if rise.ndim != 1 or rise.size * dt < 4 * self.ui:
                raise ModelError(f"measurements: {base}.rise must cover at least 4 UI")
            fall = vector(self.tree, f"{base}.fall", rise.size)
            aggressors = vector(self.tree, f"{base}.aggressors")
            if aggressors.size == 0:
                aggressors = np.zeros((0, rise.size))
            elif aggressors.ndim != 2 or aggressors.shape[1] != rise.size:
                raise ModelError(f"measurements: {base}.aggressors must be a list of pulses as long as rise")
            return {"ctle_code": ctle_code, "dt": dt, "zeros": zeros, "ones": ones,
                    "rise": rise, "fall": fall, "aggressors": aggressors}
        return self._once(("frontend", channel), build)

    def clock(self):
        def build():
            return {half: vector(self.tree, f"clock.sample_{half}_s", DLY_CODES) for half in HALVES}
        return self._once("clock", build)

    def taps(self):
        def build():
            found = {}
            for half in HALVES:
                found[half] = {"h1_step": scalar(self.tree, f"taps.h1_step_v.{half}", above=0.0, high=0.1),
                               "h2_step": scalar(self.tree, f"taps.h2_step_v.{half}", above=0.0, high=0.1),
                               "f1": scalar(self.tree, f"taps.f1.{half}", high=1.5, above=0.0)}
            return found
        return self._once("taps", build)

    def slicers(self):
        def build():
            found = {}
            for slicer in SLICERS:
                step = scalar(self.tree, f"slicers.{slicer}.trim_step_v", -0.05, 0.05)
                if step == 0:
                    raise ModelError(f"measurements: slicers.{slicer}.trim_step_v is zero")
                found[slicer] = {"offset": scalar(self.tree, f"slicers.{slicer}.offset_v", -0.5, 0.5),
                                 "trim_step": step, "kick": 0.0}
                if "kick_v" in _get(self.tree, f"slicers.{slicer}"):
                    found[slicer]["kick"] = scalar(self.tree, f"slicers.{slicer}.kick_v", -0.2, 0.2)
            found["error"]["level_step"] = scalar(self.tree, "slicers.error.level_step_v", high=0.05, above=0.0)
            return found
        return self._once("slicers", build)

    def frontend_noise(self):
        return self._once("noise", lambda: scalar(self.tree, "noise.frontend_v_rms", 0.0, 0.1))

    def jitter(self):
        return self._once("jitter", lambda: scalar(self.tree, "jitter_s_rms", 0.0, self.ui / 4))
