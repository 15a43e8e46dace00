#!/usr/bin/env python3
"""Overshoot, ringing and settling of the stage-2 output common mode after the cm_step bench's step."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loops  # noqa: E402
import measure  # noqa: E402

EDGE = 2e-6
GEARS = ["low", "high"]


def main(folder):
    overshoots, swings = [], []
    for index, gear in enumerate(GEARS):
        table = measure.read_table(folder / f"cm_step_{index}.dat", ["time", "cm"])
        overshoot, settle = loops.step_response(table["time"], table["cm"], EDGE)
        swing = loops.ringing(table["time"], table["cm"], EDGE)
        print(f"overshoot_{gear}_pct = {overshoot:.2f}")
        print(f"ringing_{gear}_pct = {swing:.2f}")
        print(f"settle_{gear}_us = {settle * 1e6:.3f}")
        overshoots.append(overshoot)
        swings.append(swing)
    print(f"overshoot_pct = {max(overshoots):.2f}")
    print(f"ringing_pct = {max(swings):.2f}")


if __name__ == "__main__":
    try:
        main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
    except measure.MeasureError as error:
        sys.exit(f"cm_step_post: {error}")
