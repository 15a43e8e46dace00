#!/usr/bin/env python3
"""Rejection at 7 and 10 MHz, in-band gain and the input-referred 5.000 MHz output of the filter bench."""

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

WANTED = 5.02e6
UNWANTED = 7.0e6
DOUBLE = 10.0e6
CLOCK = 5.0e6
INPUT_PEAK = 2e-3

# 50 us holds whole cycles of 5.02, 7.00, 10.00 and 5.00 MHz; 10 us holds whole cycles of 5.00 MHz
TONES = (10e-6, 60e-6)
IDLE = (10e-6, 20e-6)


def clock_tone_run(setting):
    """Whether the run has the idle record, from the bench's clock_tone parameter."""
    try:
        value = float(setting)
    except ValueError:
        raise measure.MeasureError(f"clock_tone is {setting!r}, not a number") from None
    if value not in (0, 1):
        raise measure.MeasureError(f"clock_tone is {setting}, neither 0 nor 1")
    return value == 1


def main(folder, clock_tone=True):
    tones = measure.read_table(folder / "filter_tones.dat", ["time", "out"])

    wanted = measure.tone_amplitude(tones["time"], tones["out"], WANTED, *TONES)
    gain = wanted / INPUT_PEAK
    print(f"gain_db = {20 * math.log10(gain):.3f}")
    print(f"rejection_db = {measure.rejection_db(tones['time'], tones['out'], WANTED, UNWANTED, *TONES):.3f}")
    print(f"rejection_10mhz_db = {measure.rejection_db(tones['time'], tones['out'], WANTED, DOUBLE, *TONES):.3f}")

    # the clock's own frequency at the output, referred to the input by the in-band gain
    if not clock_tone:
        return
    idle = measure.read_table(folder / "filter_idle.dat", ["time", "out"])
    spur = measure.tone_amplitude(idle["time"], idle["out"], CLOCK, *IDLE)
    print(f"clock_tone_output_mv = {spur * 1e3:.4g}")
    print(f"clock_tone_input_mv = {spur / gain * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")), clock_tone_run(os.environ.get("SIGNOFF_CLOCK_TONE", "1")))
    except measure.MeasureError as error:
        sys.exit(f"filter_post: {error}")
