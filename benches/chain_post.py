#!/usr/bin/env python3
"""Decoded bits, integrator margins and supply power of the chain bench."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

# pattern timing, as the deck drives it
PATTERN = [1, 0, 1, 1]
DECISIONS = [21e-6, 31e-6, 41e-6, 51e-6]
FIRST_BIT = 11e-6
ENABLE = 1e-6

# the phases run from the clock generator's start, within a microsecond of the enable edge
MIXER_PERIOD = 200e-9
CLOCK_START = 1e-6

# dout must follow a bitclk rise within 1 us
READ_AFTER = 0.95e-6
MARGIN_BEFORE = 5e-9


def main(folder, supply):
    table = measure.read_table(folder / "chain.dat", ["time", "v(dout)", "v(valid)", "v(xdut.vint)", "v(xdut.vdump)", "v(xdut.dump)",
                                                    "v(xdut.flush)", "v(xdut.ph0)", "i(vdd)"])
    time = table["time"]

    errors, read, premature = measure.decode(time, table["v(dout)"], table["v(valid)"], supply, DECISIONS, PATTERN, READ_AFTER, DECISIONS[0])
    print(f"bit_errors = {errors}")
    for index, (bit, flag) in enumerate(read):
        print(f"bit{index} = {-1 if bit is None else bit}")
        print(f"valid{index} = {-1 if flag is None else flag}")
    print(f"valid_early = {int(premature)}")

    # integrator against vdump just before each decision, positive when on the right side
    integrator = table["v(xdut.vint)"] - table["v(xdut.vdump)"]
    margins = []
    for index, (edge, bit) in enumerate(zip(DECISIONS, PATTERN)):
        level = float(measure.np.interp(edge - MARGIN_BEFORE, time, integrator))
        margin = level if bit else -level
        margins.append(margin)
        print(f"integrator{index}_mv = {level * 1e3:.2f}")
        print(f"margin{index}_mv = {margin * 1e3:.2f}")
    print(f"margin_mv = {min(margins) * 1e3:.2f}")

    # end of the start-up hold: dump rises when ctrl leaves reset and first falls after the
    # first counted bit edge, so the RTL's hold and dump counts set this time
    release = measure.pulse_end(time, table["v(xdut.dump)"], supply / 2, ENABLE)
    print(f"dump_release_us = {(release - ENABLE) * 1e6:.3f}")

    # the first flush comes with the first counted bit edge, two dump lengths before the release
    flush = measure.first_rise(time, table["v(xdut.flush)"], supply / 2, ENABLE)
    print(f"first_flush_us = {(flush - ENABLE) * 1e6:.3f}")

    # Every cycle of the mixer's clock is whole. A divider that races in the simulator (as the
    # clock generator's did over long steps) skips or doubles a cycle.
    error = measure.period_error(time, table["v(xdut.ph0)"], supply / 2, ENABLE + CLOCK_START, MIXER_PERIOD)
    print(f"phase_period_error_ns = {error * 1e9:.3f}")

    # ctrl runs in co-simulation here, so its cells' share of the supply is left out
    current = -measure.average(time, table["i(vdd)"], FIRST_BIT, DECISIONS[-1])
    print(f"power_without_ctrl_uw = {supply * current * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")), float(os.environ["SIGNOFF_VDD"]))
    except (measure.MeasureError, KeyError, ValueError) as error:
        sys.exit(f"chain_post: {error}")
