#!/usr/bin/env python3
"""Headroom of both filter stages under mismatch, with ph0 and ph2 on."""

import math
import os
import pathlib
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from netlist import FILTER as CELL, FILTER_PINS as PORTS, NetlistError, check_filter, devices  # noqa: E402

PHASES = {"ph0", "ph1", "ph2", "ph3"}
OUTPUTS = {"stage1_outp": "s1p", "stage1_outn": "s1n", "stage2_outp": "outp", "stage2_outn": "outn"}

# The running mixer carries a stage's differential offset current on its capacitors, which
# adds about 8 mV a side per uA to the static operating point, and the signal swings a
# stage-2 output by 62 mV either way.
# Checked against --running on sample 1 at each corner: the outputs' means came within 3.5 mV
# of the operating point, and in mid-phase they stayed within about 7 mV of their means. At
# each phase edge the stage-1 outputs dip by up to 0.1 V and the stage-2 outputs rise by up to
# 0.19 V (ff_hot), a common-mode kick that decays in about 20 ns and that this estimate leaves
# out.
RIPPLE_V_PER_A = 8e-3 / 1e-6
HALF_SIGNAL = 0.062
RON_STEP = 1e-3

# bench nets of the filter's pins
PINS = {"vss": "0", "vcm1": "vcm", "vcm2": "vcm"}

CIRCUIT = """* stage_offset: both filter stages' outputs, cascodes and switches at DC, ph0 and ph2 on
.include header.spice
.include cells.spice

vdd vdd 0 {{vdd}}
vpd pdsrc 0 0
rpd pdsrc pd 1k
xbias vdd 0 pd ib1 ib2 ibd ithr vcm vdump jamrel_bias

{phases}
* input at rest through 5 kOhm per side
vsrc src 0 0.9
rsrcp src inp 5k
rsrcn src inn 5k

* servo in its slow gear, as while decoding, no flush
vgear gearsrc 0 {{vdd}}
rgear gearsrc gear 1k
vflush flushsrc 0 0
rflush flushsrc flush 1k

xfilter vdd 0 pd inp inn outp outn ph0 ph1 ph2 ph3 flush gear ib1 ib2 vcm vcm jamrel_filter

* the detector as stage 2's load, dump held on
vdumpsrc dumpsrc 0 {{vdd}}
rdumpsrc dumpsrc dump 1k
xdetector vdd 0 pd outp outn ibd ithr vdump dump vint jamrel_detector

* wire loads between blocks, as in the top netlist
cph0 ph0 0 13f
cph1 ph1 0 13f
cph2 ph2 0 13f
cph3 ph3 0 13f
cs2p outp 0 4f
cs2n outn 0 4f
cvcm vcm 0 20f
"""

STATIC_PHASES = """* ph0 and ph2 held on together
* The cross-coupled mixer then ties outp to outn through its switches, as the running mixer
* does at DC. With the phases static and apart, each stage keeps its full differential DC gain.
vph0 ph0s 0 {vdd}
vph1 ph1s 0 0
vph2 ph2s 0 {vdd}
vph3 ph3s 0 0
rph0 ph0s ph0 1k
rph1 ph1s ph1 1k
rph2 ph2s ph2 1k
rph3 ph3s ph3 1k
"""

# --running adds a short transient with these phases, to check the operating point against.
# Phases as the clock generator makes them from 10 MHz: 25% each with 1 ns edges and a 2.5 ns
# gap. Until 0.2 us ph0 and ph2 are both on, so the run starts from the static state.
RUNNING_PHASES = """* ph0 and ph2 on until 0.2 us, then the phases running
vph0 ph0s 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 0.2025u 0)
vph0run ph0r ph0s pulse(0 {vdd} 0.2025u 1n 1n 45.5n 200n)
vph1 ph1s 0 pulse(0 {vdd} 0.2525u 1n 1n 45.5n 200n)
vph2 ph2h 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
vph2run ph2s ph2h pulse(0 {vdd} 0.3025u 1n 1n 45.5n 200n)
vph3 ph3s 0 pulse(0 {vdd} 0.3525u 1n 1n 45.5n 200n)
rph0 ph0r ph0 1k
rph1 ph1s ph1 1k
rph2 ph2s ph2 1k
rph3 ph3s ph3 1k
"""
RUN_STOP = 6.2e-6
AVERAGE_FROM = 4.2e-6


class Stage:
    """The devices of one stage that the bench reads, found by their nets."""

    def __init__(self, number, switches, cascodes):
        self.number = number
        self.switches = switches
        self.cascodes = cascodes


def node(net):
    return PINS.get(net, net) if net in PORTS else f"xfilter.{net}"


def find_stages(text):
    check_filter(text)
    found = devices(text, CELL)
    stages = []
    for number in (1, 2):
        switches, cascodes = {}, {}
        for side in ("outp", "outn"):
            output = OUTPUTS[f"stage{number}_{side}"]
            on_output = [device for device in found if device.terminal(output)]
            switches[side] = [device for device in on_output if device.gate in PHASES]
            cascodes[side] = [device for device in on_output
                              if "nfet" in device.model and device.gate not in PHASES
                              and (device.source if device.terminal(output) == "drain" else device.drain) not in ("vss", "0")]
            if len(switches[side]) < 2:
                raise NetlistError(f"stage {number} has {len(switches[side])} mixer switches on {output}")
            if not cascodes[side]:
                raise NetlistError(f"stage {number} has no cascode on {output}")
        stages.append(Stage(number, switches, cascodes))
    return stages


def parameter(device, name):
    return f"@m.xfilter.{device.path}.m{device.model}[{name}]"


def op_control(stages):
    """Control lines that print every value the figures need, as name = number."""
    lets = ["vcm_v = v(vcm)"]
    for stage in stages:
        for side in ("outp", "outn"):
            name = f"stage{stage.number}_{side}"
            output = OUTPUTS[name]
            lets.append(f"{name}_v = v({node(output)})")
            for index, device in enumerate(stage.switches[side]):
                label = f"{name}_switch{index}"
                lets.append(f"{label}_vds = {parameter(device, 'vds')}")
                lets.append(f"{label}_id = {parameter(device, 'id')}")
            for index, device in enumerate(stage.cascodes[side]):
                label = f"{name}_cascode{index}"
                lets.append(f"{label}_vds = abs(v({node(device.drain)}) - v({node(device.source)}))")
                lets.append(f"{label}_vdsat = {parameter(device, 'vdsat')}")
    names = [line.split()[0] for line in lets]
    lines = [f"let {line}" for line in lets] + [f'echo "{name} = $&{name}"' for name in names]
    return names, "\n".join(lines)


def op_deck(stages):
    names, lines = op_control(stages)
    deck = CIRCUIT.format(phases=STATIC_PHASES) + f"""
.control
set num_threads=1
op
{lines}
.endc
.end
"""
    return names, deck


def running_deck():
    saved = " ".join(f"v({node(net)})" for net in OUTPUTS.values())
    return CIRCUIT.format(phases=RUNNING_PHASES) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved} v(vcm)
tran 0.5n {RUN_STOP:g} 0 1n
linearize {saved} v(vcm)
wrdata running.dat {saved} v(vcm)
.endc
.end
"""


def ron_deck(device, level):
    """One switch like the mixer's, gated at the supply, with both ends at level."""
    line = " ".join(["xron", "ron_d", "ron_g", "ron_s", "0", device.model] + device.params)
    return f"""* stage_offset: one mixer switch at the top of the output swing
.include header.spice

vgate gatesrc 0 {{vdd}}
rgate gatesrc ron_g 1k
vron_s ron_s 0 {level:.6f}
vron_d ron_d 0 {level + RON_STEP:.6f}
{line}

.control
set num_threads=1
op
let ron_ohm = {RON_STEP:g}/(-i(vron_d))
echo "ron_ohm = $&ron_ohm"
.endc
.end
"""


def switch_current(values, name, switches, output):
    """Current from an output into its mixer switches. BSIM4 gives id as a magnitude when the
    channel conducts from source to drain, so its sign is taken from vds."""
    total = 0.0
    for index, device in enumerate(switches):
        vds = values[f"{name}_switch{index}_vds"]
        through = math.copysign(abs(values[f"{name}_switch{index}_id"]), vds)
        total += through if device.terminal(output) == "drain" else -through
    return total


def headroom(stages, values):
    """Figures from the operating point's values, and the level at which Ron is taken."""
    vcm = values["vcm_v"]
    figures = {}
    ripple = {}
    for stage in stages:
        into = {side: switch_current(values, f"stage{stage.number}_{side}", stage.switches[side], OUTPUTS[f"stage{stage.number}_{side}"])
                for side in ("outp", "outn")}
        current = (into["outp"] - into["outn"]) / 2
        ripple[stage.number] = RIPPLE_V_PER_A * abs(current)
        figures[f"stage{stage.number}_offset_current_ua"] = current * 1e6
        figures[f"stage{stage.number}_ripple_mv"] = ripple[stage.number] * 1e3

    distance, top, margins = {}, None, []
    for name in OUTPUTS:
        number = int(name[5])
        level = values[f"{name}_v"]
        distance[name] = level - vcm
        figures[f"{name}_mv"] = distance[name] * 1e3
        peak = level + ripple[number] + HALF_SIGNAL
        if top is None or peak > top[0]:
            top = (peak, number, name.split("_")[1])
        index = 0
        while f"{name}_cascode{index}_vds" in values:
            margin = values[f"{name}_cascode{index}_vds"] - values[f"{name}_cascode{index}_vdsat"]
            margins.append(margin - ripple[number] - HALF_SIGNAL)
            index += 1
    if not margins:
        raise MeasureError("no cascode was read")
    figures["offset_mv"] = max(abs(value) for value in distance.values()) * 1e3
    figures["cascode_margin_mv"] = min(margins) * 1e3
    figures["swing_top_v"] = top[0]
    return figures, top


def running_figures(folder):
    columns = ["time"] + [f"v({node(net)})" for net in OUTPUTS.values()] + ["v(vcm)"]
    table = measure.read_table(folder / "running.dat", columns)
    time = table["time"]
    inside = measure.window(time, AVERAGE_FROM, RUN_STOP)
    vcm = table["v(vcm)"][inside].mean()
    figures = {}
    for name, net in OUTPUTS.items():
        trace = table[f"v({node(net)})"][inside]
        figures[f"running_{name}_mv"] = (trace.mean() - vcm) * 1e3
        figures[f"running_{name}_top_v"] = float(trace.max())
    figures["running_offset_mv"] = max(abs(figures[f"running_{name}_mv"]) for name in OUTPUTS)
    figures["running_top_v"] = max(figures[f"running_{name}_top_v"] for name in OUTPUTS)
    return figures


def main(running):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    text = netlist.read_text()
    stages = find_stages(text)
    if netlist.resolve() != (folder / "cells.spice").resolve():
        shutil.copy(netlist, folder / "cells.spice")
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    if header.resolve() != (folder / "header.spice").resolve():
        shutil.copy(header, folder / "header.spice")

    names, deck = op_deck(stages)
    values = measure.printed(measure.ngspice(folder, "stage_offset", deck), names)
    figures, (top, number, side) = headroom(stages, values)
    switch = stages[number - 1].switches[side][0]
    ron = measure.printed(measure.ngspice(folder, "switch_ron", ron_deck(switch, top)), ["ron_ohm"])["ron_ohm"]
    if not ron > 0:
        raise MeasureError(f"the switch gives {ron:g} Ohm")
    figures["ron_kohm"] = ron / 1e3
    if running:
        measure.ngspice(folder, "running", running_deck())
        figures.update(running_figures(folder))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main("--running" in sys.argv[1:])
    except (MeasureError, NetlistError, KeyError, OSError) as error:
        sys.exit(f"stage_offset: {error}")
