#!/usr/bin/env python3
"""Both common-mode loops of both filter stages by double injection, in each servo gear."""

import os
import pathlib
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loops  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from netlist import FILTER as CELL, NetlistError, Split, check_filter, nodesets, split_copy  # noqa: E402

# in the deck's order of break points
BREAKS = [
    Split("stage1_fast", ("xstage1",), "cmfb"),
    Split("stage1_servo", ("xstage1", "xservo"), "mirror"),
    Split("stage2_fast", ("xstage2",), "cmfb"),
    Split("stage2_servo", ("xstage2", "xservo"), "mirror"),
]
GEARS = ["low", "high"]
FIGURES = ["cm_error_mv", "stage1_cm_error_mv"]


def broken_filter(text):
    check_filter(text)
    copied, name = split_copy(text, CELL, BREAKS)
    if name != f"{CELL}_loops":
        raise NetlistError(f"the copy of {CELL} is named {name}")
    return copied


def loop_gain(folder, gear, loop):
    runs = []
    for run in (1, 2):
        table = measure.read_table(folder / f"tian_{gear}_{loop}_{run}.dat",
                                   ["frequency", "vx_re", "vx_im", "ix_re", "ix_im"])
        runs.append(table)
    if len(runs[0]["frequency"]) != len(runs[1]["frequency"]) or any(
            abs(a - b) > 1e-6 * a for a, b in zip(runs[0]["frequency"], runs[1]["frequency"])):
        raise MeasureError(f"the two runs of break {loop}, gear {gear}, have different frequencies")
    vx1, ix1, vx2, ix2 = (table[f"{name}_re"] + 1j * table[f"{name}_im"] for table in runs for name in ("vx", "ix"))
    return runs[0]["frequency"], loops.tian(vx1, ix1, vx2, ix2)


def loop_lines(folder):
    """Figure lines for every loop and gear, and the worst margins."""
    lines = []
    margins = {}
    for gear_index, gear in enumerate(GEARS):
        for loop_index, split in enumerate(BREAKS):
            frequency, gain = loop_gain(folder, gear_index, loop_index)
            unity, margin, dc_db = loops.loop_figures(frequency, gain)
            name = f"{split.key}_{gear}"
            lines.append(f"{name}_dc_gain_db = {dc_db:.2f}")
            lines.append(f"{name}_peak_gain_db = {loops.peak_db(gain):.2f}")
            if unity is not None:
                lines.append(f"{name}_ugf_mhz = {unity / 1e6:.4g}")
            if margin is not None:
                lines.append(f"{name}_margin_deg = {margin:.2f}")
            margins[name] = margin

    # A loop that never crosses unity has no margin, so a worst that would include it is left
    # unprinted and its row fails.
    if None not in margins.values():
        lines.append(f"phase_margin_deg = {min(margins.values()):.2f}")
    servo = [margin for name, margin in margins.items() if "_servo_" in name]
    if None not in servo:
        lines.append(f"servo_margin_deg = {min(servo):.2f}")
    return lines


def printed(output):
    return [f"{name} = {value:.4g}" for name, value in measure.printed(output, FIGURES).items()]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    (folder / "filter_loops.spice").write_text(broken_filter(netlist))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    if header.resolve() != (folder / "header.spice").resolve():
        shutil.copy(header, folder / "header.spice")
    deck = pathlib.Path(__file__).with_suffix(".sp").read_text()
    if "\n.control" not in deck:
        raise MeasureError("cmfb.sp has no control section")
    circuit, control = deck.split("\n.control", 1)

    # Every AC run starts from its own operating point, which took gmin stepping each time (a
    # thousand iterations). Nodesets from one first solution cut each to a few iterations.
    measure.ngspice(folder, "cmfb_op", circuit + "\n.control\nset num_threads=1\nop\nwrnodev cmfb_op.ic\n.endc\n.end\n")
    (folder / "nodes.spice").write_text(nodesets((folder / "cmfb_op.ic").read_text()))
    output = measure.ngspice(folder, "cmfb", circuit + "\n.include nodes.spice\n\n.control" + control)
    for line in printed(output) + loop_lines(folder):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, NetlistError, KeyError, OSError) as error:
        sys.exit(f"cmfb: {error}")
