#!/usr/bin/env python3
# ==============================================================================
# logic_measurements.py -- writes the measurement set for the logic testbench
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_synthetic  # noqa: E402

OUTPUT = Path(__file__).with_name("logic_measurements.json")

# offsets that only an 8-bit trim reaches: the 7-bit trim of the first lane spans about +-93 mV
OFFSETS_V = {"even": 95.0e-3, "odd": -60.0e-3, "error": 130.0e-3}


def build():
    found = model_synthetic.build()
    found["comment"] = ("Made-up numbers for the logic testbench, written by logic_measurements.py from the model's "
                        "made-up set (model_synthetic.py) with slicer offsets that need the 8-bit trim "
                        "(centre code 128). No simulation of the slice produced them.")
    for slicer, offset in OFFSETS_V.items():
        found["slicers"][slicer]["offset_v"] = offset
    found["codes"] = {"odt": 11, "vref_code": 39}
    return found


if __name__ == "__main__":
    OUTPUT.write_text(model_synthetic.dump(build()))
