#!/usr/bin/env python3
"""Overshoot and settling of the stage-2 output common mode after the cm_step bench's step."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loops  # noqa: E402
import measure  # noqa: E402

EDGE = 2e-6
GEARS = ["low", "high"]


def main(folder):
    worst = None
    for index, gear in enumerate(GEARS):
        table = measure.read_table(folder / f"cm_step_{index}.dat", ["time", "cm"])
        overshoot, settle = loops.step_response(table["time"], table["cm"], EDGE)
        print(f"overshoot_{gear}_pct = {overshoot:.2f}")
        print(f"settle_{gear}_us = {settle * 1e6:.3f}")
        worst = overshoot if worst is None else max(worst, overshoot)
    print(f"overshoot_pct = {worst:.2f}")


if __name__ == "__main__":
    try:
        main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
    except measure.MeasureError as error:
        sys.exit(f"cm_step_post: {error}")
