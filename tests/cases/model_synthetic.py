#!/usr/bin/env python3
# ==============================================================================
# model_synthetic.py -- writes the made-up measurement set for model tests
# ==============================================================================

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import model  # noqa: E402

OUTPUT = Path(__file__).with_name("model_measurements.json")

UI = 1 / 12e9
VDD = 0.7
DT = 2e-12
SAMPLES = 500
FINE = 0.5e-12
FINE_SIZE = 1 << 14

# channel, made up
CHANNELS = {"long": {"loss_db": 10.0, "delay": 150e-12, "stub": 0.15, "bend": 0.06},
            "short": {"loss_db": 3.0, "delay": 60e-12, "stub": 0.0, "bend": 0.04}}
PAD_POLE_HZ = 12.7e9
STUB_DELAY = 70e-12
EDGE_TAU = 14.4e-12
PAD_ZERO = 0.444 * VDD

# front end, made up
CTLE_BOOST_DB = (-0.5, 0.6, 1.7, 2.8, 3.9, 5.0, 6.1, 7.2)
CTLE_POLES_HZ = (14e9, 40e9, 32e9)
CTLE_DELAY = 10e-12
FRONT_GAIN = 1.1
AGGRESSOR_SCALE = (0.15, -0.10)
AGGRESSOR_TAU = 5e-12


def rounded(values, digits=5):
    return [float(f"{value:.{digits}g}") for value in np.ravel(values)]


# ------------------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------------------

def channel_response(freq, setting):
    """Skin-effect line (causal square root), a stub echo, a pole per pad and the bulk delay, unity at DC."""
    skin = setting["loss_db"] / (20 * np.log10(np.e)) * np.sqrt(2)
    stub = 1 - setting["stub"] + setting["stub"] * np.exp(-2j * np.pi * freq * STUB_DELAY)
    pads = (1 / (1 + 1j * freq / PAD_POLE_HZ)) ** 2
    return np.exp(-skin * np.sqrt(1j * freq / 6e9)) * stub * pads * np.exp(-2j * np.pi * freq * setting["delay"])


def ctle_response(freq, index):
    """One zero, three poles and a short delay; the zero is placed for the code's boost at 6 GHz."""
    poles = np.prod([abs(1 + 1j * 6e9 / pole) for pole in CTLE_POLES_HZ])
    peak = 10 ** (CTLE_BOOST_DB[index] / 20) * poles
    zero = 6e9 / np.sqrt(peak ** 2 - 1)
    gain = FRONT_GAIN * 10 ** (-0.6 * CTLE_BOOST_DB[index] / 20)
    shape = (1 + 1j * freq / zero) / np.prod([1 + 1j * freq / pole for pole in CTLE_POLES_HZ], axis=0)
    return gain * shape * np.exp(-2j * np.pi * freq * CTLE_DELAY)


def driven_pulse(response):
    """Response to a one-UI pulse with a single-pole driver edge, unity DC, on the output grid."""
    time = np.arange(FINE_SIZE) * FINE
    source = ((time >= 0) & (time < UI)).astype(float)
    freq = np.fft.rfftfreq(FINE_SIZE, FINE)
    edge = 1 / (1 + 2j * np.pi * freq * EDGE_TAU)
    fine = np.fft.irfft(np.fft.rfft(source) * edge * response(freq), FINE_SIZE)
    return np.interp(np.arange(SAMPLES) * DT, time, fine)


# ------------------------------------------------------------------------------
# Measurement set
# ------------------------------------------------------------------------------

def build():
    found = {"comment": "Made-up numbers for the model's tests, written by model_synthetic.py. "
                        "No simulation of the slice produced them.",
             "corner": "tt", "vdd": VDD, "ui_s": UI, "jitter_s_rms": 0.5e-12}

    legs = np.array([2 ** leg / 1085 * (1 + 0.02 * leg) for leg in range(5)])
    ohms = [1 / legs[[(value >> leg & 1) == 0 for leg in range(5)]].sum() if value != 31 else 2e9
            for value in range(32)]
    found["termination"] = {"ohms": rounded(ohms)}
    codes = np.arange(64)
    found["vref"] = {"volts": rounded(0.60 * VDD + codes * 0.25 * VDD / 63 + 0.4e-3 * np.sin(codes / 9))}

    freq = np.linspace(1e8, 48e9, 96)
    found["ctle"] = {"freq_hz": rounded(freq),
                     "gain": {str(index): [rounded([value.real, value.imag]) for value in ctle_response(freq, index)]
                              for index in range(8)}}

    found["pad"] = {}
    for channel, setting in CHANNELS.items():
        pulse = driven_pulse(lambda f: channel_response(f, setting))
        found["pad"][channel] = {"dt_s": DT, "zero_v": PAD_ZERO, "one_v": VDD,
                                 "rise": rounded((VDD - PAD_ZERO) * pulse)}

    # the CTLE choice reads the DFE as built and each code's noise
    found["taps"] = {"h1_step_v": {"even": 1.60e-3, "odd": 1.52e-3}, "h2_step_v": {"even": 1.00e-3, "odd": 0.96e-3},
                     "f1": {"even": 0.88, "odd": 0.93}}
    found["noise"] = {"codes_v_rms": rounded(1.1e-3 + 0.06e-3 * np.arange(8))}

    found["frontend"] = {}
    for channel, setting in CHANNELS.items():
        index = model.choose_ctle(found, channel)
        gain = abs(ctle_response(np.array([0.0]), index)[0])
        swing = (VDD - PAD_ZERO) * gain
        q = driven_pulse(lambda f: channel_response(f, setting) * ctle_response(f, index) / gain)
        bend = setting["bend"] * q * (1 - q)
        slope = np.gradient(q, DT)
        aggressors = [swing * scale * AGGRESSOR_TAU * slope for scale in AGGRESSOR_SCALE] if channel == "long" else []
        found["frontend"][channel] = {"ctle_code": index, "dt_s": DT, "zeros_v": -swing / 2, "ones_v": swing / 2,
                                      "rise": rounded(swing * (q + bend)), "fall": rounded(swing * (q - bend)),
                                      "aggressors": [rounded(pulse) for pulse in aggressors]}

    even = (40e-12 + 1.55e-12 * codes) % (2 * UI)
    odd = (even + UI + 1.2e-12) % (2 * UI)
    found["clock"] = {"sample_even_s": rounded(even, 6), "sample_odd_s": rounded(odd, 6)}
    found["slicers"] = {"even": {"offset_v": 11.0e-3, "trim_step_v": 1.45e-3},
                        "odd": {"offset_v": -6.0e-3, "trim_step_v": 1.50e-3},
                        "error": {"offset_v": 17.0e-3, "trim_step_v": 1.55e-3, "level_step_v": 3.15e-3}}
    found["noise"]["frontend_v_rms"] = 1.3e-3
    return found


def dump(found):
    """One line per section, so that the file stays small and a change shows up by section."""
    lines = [f" {json.dumps(key)}: {json.dumps(value, separators=(',', ':'))}" for key, value in found.items()]
    return "{\n" + ",\n".join(lines) + "\n}\n"


if __name__ == "__main__":
    OUTPUT.write_text(dump(build()))
