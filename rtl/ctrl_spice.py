#!/usr/bin/env python3
"""Write the synthesised jamrel_ctrl as a SPICE subcircuit on the kit's standard-cell netlists."""

import json
import os
import re
import sys

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
PORTS = ["vdd", "vss", "clk", "rst", "bitclk", "cmp", "dump", "flush", "gear", "dout", "valid"]


def with_junctions(line):
    """A kit transistor line with drain and source junctions, which the kit's cell netlists leave out.

    We take the PDK's rule of thumb for one finger, 0.29 um of diffusion beyond the gate on each side."""
    words = line.split()
    if not words or words[0][0] not in "Xx" or not any(word.startswith("sky130_fd_pr__") and "fet" in word for word in words):
        return line
    if any(word.startswith(("ad=", "as=")) for word in words):
        return line
    width = next((word[2:] for word in words if word.startswith("w=")), None)
    if width is None:
        raise SystemExit(f"transistor without a width: {line.strip()}")
    microns = float(width[:-1]) * 1e-6 if width.endswith("u") else float(width)
    area, perimeter = 0.29 * microns, 2 * (microns + 0.29)
    return f"{line.rstrip()} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}\n"


def kit_cells(path):
    """Each cell's port order and its subcircuit text, from the kit's SPICE."""
    cells, name, lines = {}, None, []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == [".subckt"]:
                name, lines = words[1], [line]
            elif name:
                lines.append(with_junctions(line))
                if words[:1] == [".ends"]:
                    header = "".join(lines[:1]).split()
                    cells[name] = (header[2:], "".join(lines))
                    name = None
    return cells


def net_names(module):
    names = {}
    for name, net in module["netnames"].items():
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and (bit not in names or not name.startswith("$")):
                names[bit] = name if len(net["bits"]) == 1 else f"{name}[{index}]"
    return names


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$")).lower()


def main(design_json, kit_spice, output):
    with open(design_json) as handle:
        module = json.load(handle)["modules"]["jamrel_ctrl"]
    cells = kit_cells(kit_spice)
    names = net_names(module)

    def net(bit):
        if bit in ("0", "1"):
            raise SystemExit(f"constant {bit} left in the netlist: map it to a tie cell")
        return spice_name(names[bit])

    ports = {name: net(port["bits"][0]) for name, port in module["ports"].items()}
    if sorted(ports) != sorted(PORTS[2:]):
        raise SystemExit(f"jamrel_ctrl has ports {sorted(ports)}, expected {sorted(PORTS[2:])}")
    if any(ports[name] != name for name in ports):
        raise SystemExit("a port net was renamed by synthesis")

    lines, used = [], set()
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in cells:
            raise SystemExit(f"{instance}: {kind} is not a cell of the kit's SPICE")
        used.add(kind)
        order, _ = cells[kind]
        pins = []
        for pin in order:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                pins.append(net(cell["connections"][pin][0]))
            else:
                raise SystemExit(f"{instance}: pin {pin} of {kind} is not connected")
        lines.append(f"xc{len(lines)} {' '.join(pins)} {kind}")

    with open(output, "w") as handle:
        handle.write("* jamrel_ctrl on sky130_fd_sc_hd, written by rtl/ctrl_spice.py from the Yosys netlist\n")
        handle.write(f".subckt jamrel_ctrl {' '.join(PORTS)}\n")
        handle.write("\n".join(lines) + "\n.ends jamrel_ctrl\n\n")
        for kind in sorted(used):
            handle.write(cells[kind][1])
    print(f"{output}: {len(lines)} cells of {len(used)} kinds")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: ctrl_spice.py DESIGN.json KIT.spice OUT.spice")
    main(*sys.argv[1:])
