#!/usr/bin/env python3
"""Run the nodecap deck on jamrel_filter with its inner stage-1 outputs brought out as pins."""

import os
import pathlib
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

CELL = "jamrel_filter"
PROBED = ["s1p", "s1n"]
FIGURES = ["rout1_kohm", "cout1_ff"]


class ProbeError(Exception):
    """The netlist or the simulation cannot give the figures."""


def with_probe_pins(netlist, cell=CELL, nets=PROBED):
    """The netlist with a copy of cell, named cell_probe, that has nets as extra pins.

    The copy's header and body are the cell's own, so the nets keep every device and
    parasitic that the cell gives them."""
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise ProbeError(f"the netlist has no subcircuit {cell}")
    stop = next((index for index in range(start + 1, len(lines))
                 if lines[index].lower().split()[:1] == [".ends"]), None)
    if stop is None:
        raise ProbeError(f"subcircuit {cell} has no .ends")

    header_end = start + 1
    while header_end < stop and lines[header_end].startswith("+"):
        header_end += 1
    header = " ".join([lines[start]] + [line[1:] for line in lines[start + 1:header_end]]).split()
    body = lines[header_end:stop]
    words = {word.lower() for line in body if not line.startswith("*") for word in line.split()}
    for net in nets:
        if net.lower() in (word.lower() for word in header[2:]):
            raise ProbeError(f"{net} is already a pin of {cell}")
        if net.lower() not in words:
            raise ProbeError(f"{cell} has no net {net}")

    probe = [" ".join([".subckt", f"{cell}_probe"] + header[2:] + nets)] + body + [f".ends {cell}_probe"]
    return netlist + "\n\n" + "\n".join(probe) + "\n"


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    (folder / "filter_probe.spice").write_text(with_probe_pins(netlist))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    if header.resolve() != (folder / "header.spice").resolve():
        shutil.copy(header, folder / "header.spice")
    output = measure.ngspice(folder, "nodecap", pathlib.Path(__file__).with_suffix(".sp").read_text())
    for name, value in measure.printed(output, FIGURES).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ProbeError, measure.MeasureError, KeyError, OSError) as error:
        sys.exit(f"nodecap: {error}")
