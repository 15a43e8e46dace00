#!/usr/bin/env python3
"""Rejection of the 7.00 MHz tone against the 5.02 MHz tone at each filter output."""

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

WANTED = 5.02e6
UNWANTED = 7.0e6
INPUT_PEAK = 2e-3

# 50 us holds whole cycles of 5.02, 7.00 and 5.00 MHz
START = 10e-6
STOP = 60e-6


def main(folder):
    table = measure.read_table(folder / "rejection.dat", ["time", "out1", "out2"])
    time = table["time"]
    for stage in ("1", "2"):
        signal = table["out" + stage]
        wanted = measure.tone_amplitude(time, signal, WANTED, START, STOP)
        rejection = measure.rejection_db(time, signal, WANTED, UNWANTED, START, STOP)
        print(f"gain{stage}_db = {20 * math.log10(wanted / INPUT_PEAK):.3f}")
        print(f"rejection{stage}_db = {rejection:.3f}")
        if stage == "2":
            print(f"rejection_db = {rejection:.3f}")


if __name__ == "__main__":
    try:
        main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
    except measure.MeasureError as error:
        sys.exit(f"rejection_post: {error}")
