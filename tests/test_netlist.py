import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import netlist  # noqa: E402
from netlist import NetlistError, Split  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
HIERARCHICAL = (CASES / "filter_hierarchical.spice").read_text()
FLAT = (CASES / "filter_flat.spice").read_text()

BREAKS = [
    Split("stage1_fast", ("xstage1",), "cmfb"),
    Split("stage1_servo", ("xstage1", "xservo"), "mirror"),
    Split("stage2_fast", ("xstage2",), "cmfb"),
    Split("stage2_servo", ("xstage2", "xservo"), "mirror"),
]
EXTRA = "loops_0_load loops_0_drive loops_1_load loops_1_drive loops_2_load loops_2_drive loops_3_load loops_3_drive"


def lines_of(text, cell):
    return {line.split()[0].lower(): line.split() for line in netlist.cells_of(text)[cell].body if netlist.is_element(line)}


def test_hierarchical_copies_break_each_net_at_its_gates():
    text, name = netlist.split_copy(HIERARCHICAL, "jamrel_filter", BREAKS)
    assert name == "jamrel_filter_loops"
    assert text.startswith(HIERARCHICAL.rstrip("\n"))
    cells = netlist.cells_of(text)
    assert " ".join(cells["jamrel_filter_loops"].pins).endswith("vcm1 vcm2 " + EXTRA)

    # both stages share one copy of the stage, each with its own nets
    top = lines_of(text, "jamrel_filter_loops")
    assert top["xstage1"][-5:] == ["loops_0_load", "loops_0_drive", "loops_1_load", "loops_1_drive", "jamrel_stage_loops"]
    assert top["xstage2"][-5:] == ["loops_2_load", "loops_2_drive", "loops_3_load", "loops_3_drive", "jamrel_stage_loops"]
    assert cells["jamrel_stage_loops"].pins[-4:] == ["loops_0_load", "cmfb", "loops_1_load", "loops_1_drive"]

    stage = lines_of(text, "jamrel_stage_loops")
    assert stage["xcmfb_p"][2] == "loops_0_load" and stage["xcmfb_n"][2] == "loops_0_load"
    # the diode that drives the net, the pair that feeds it and the clamp stay on it
    assert stage["xerror_load_ref"][1:3] == ["cmfb", "cmfb"]
    assert stage["xerror_ref"][1] == "cmfb" and stage["xclamp_cmfb"][1] == "cmfb"
    assert stage["xservo"][-3:] == ["loops_1_load", "loops_1_drive", "jamrel_servo_loops"]

    servo = lines_of(text, "jamrel_servo_loops")
    assert cells["jamrel_servo_loops"].pins[-2:] == ["loops_0_load", "mirror"]
    assert servo["xmirror_out"][2] == "loops_0_load"
    assert servo["xmirror_in"][1:3] == ["mirror", "mirror"]
    # the originals are left as they were
    assert lines_of(text, "jamrel_stage")["xcmfb_p"][2] == "cmfb"


def test_flat_copy_breaks_the_flattened_nets():
    text, name = netlist.split_copy(FLAT, "jamrel_filter", BREAKS)
    cells = netlist.cells_of(text)
    assert cells[name].pins[-8:] == ["loops_0_load", "xstage1_cmfb", "loops_1_load", "xstage1_xservo_mirror",
                                     "loops_2_load", "xstage2_cmfb", "loops_3_load", "xstage2_xservo_mirror"]
    flat = lines_of(text, name)
    assert flat["xf4"][2] == "loops_0_load" and flat["xf5"][2] == "loops_0_load"
    assert flat["xf24"][2] == "loops_2_load" and flat["xf25"][2] == "loops_2_load"
    assert flat["xf7"][2] == "loops_1_load" and flat["xf27"][2] == "loops_3_load"
    # diodes written either way round stay on their nets, and so does wiring capacitance
    assert flat["xf3"][1:4] == ["vdd", "xstage1_cmfb", "xstage1_cmfb"]
    assert flat["xf26"][1:3] == ["xstage2_xservo_mirror", "xstage2_xservo_mirror"]
    assert flat["cw1"][1] == "xstage2_cmfb"


def test_a_missing_net_fails():
    with pytest.raises(NetlistError, match="no net xstage2_xservo_mirror"):
        netlist.split_copy(FLAT.replace("xstage2_xservo_mirror", "xstage2_mirror"), "jamrel_filter", BREAKS)
    with pytest.raises(NetlistError, match="jamrel_servo has no net mirror"):
        netlist.split_copy(HIERARCHICAL.replace("mirror", "bias_in"), "jamrel_filter", BREAKS)


def test_a_net_that_drives_no_gate_fails():
    text = HIERARCHICAL.replace("xmirror_out gate_bias mirror", "xmirror_out gate_bias mirror_in")
    with pytest.raises(NetlistError, match="no gate in jamrel_servo is driven by mirror"):
        netlist.split_copy(text, "jamrel_filter", BREAKS)


def test_a_missing_cell_or_an_open_subcircuit_fails():
    with pytest.raises(NetlistError, match="no subcircuit jamrel_filter"):
        netlist.split_copy(HIERARCHICAL.replace("jamrel_filter", "jamrel_pair"), "jamrel_filter", BREAKS)
    with pytest.raises(NetlistError, match="no .ends"):
        netlist.cells_of(HIERARCHICAL.replace(".ends jamrel_mixer", ""))


def test_devices_are_named_as_ngspice_flattens_them():
    found = {device.path: device for device in netlist.devices(HIERARCHICAL, "jamrel_filter")}
    switch = found["xstage1.xmixer.xswitch_2p"]
    assert (switch.drain, switch.gate, switch.source, switch.bulk) == ("s1n", "ph2", "xstage1.xmixer.a0", "vss")
    assert switch.model == "sky130_fd_pr__nfet_01v8_lvt"
    assert switch.params[:2] == ["w=2.5", "l=0.15"]
    cascode = found["xstage2.xcascode_p"]
    assert (cascode.drain, cascode.gate, cascode.source) == ("outn", "ib2", "xstage2.drain_p")
    assert cascode.params == ["w=0.6", "l=0.35", "m=10", "mult=10"]
    assert found["xstage2.xservo.xmirror_out"].drain == "xstage2.gate_bias"
    assert len(found) == 2 * (11 + 4 + 5)

    flat = {device.path: device for device in netlist.devices(FLAT, "jamrel_filter")}
    assert (flat["xf9"].drain, flat["xf9"].source) == ("xstage1_a0", "s1n")
    assert flat["xf9"].terminal("s1n") == "source" and flat["xf8"].terminal("s1p") == "drain"


def test_nodesets_carry_each_node_voltage():
    text = (CASES / "wrnodev_divider.ic").read_text()
    assert netlist.nodesets(text).splitlines() == [
        ".nodeset v(a)=1.8", ".nodeset v(xstage.b)=0.6", ".nodeset v(c)=-0.0025"]


def test_nodesets_from_ngspice_itself(tmp_path):
    deck = "divider\nv1 a 0 1.8\nr1 a b 2k\nr2 b 0 1k\n.control\nop\nwrnodev divider.ic\n.endc\n.end\n"
    (tmp_path / "divider.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "divider.sp"], cwd=tmp_path, check=True, capture_output=True)
    lines = netlist.nodesets((tmp_path / "divider.ic").read_text()).splitlines()
    assert lines == [".nodeset v(a)=1.8", ".nodeset v(b)=0.6"]


@pytest.mark.parametrize("text", [
    "",
    "* only a comment\n",
    ".ic v(a) = one\n",
    ".ic i(v1) = 1e-3\n",
    ".ic v(a) 1.8\n",
    ".nodeset v(a) = 1.8\n",
])
def test_unreadable_or_empty_node_voltages_fail(text):
    with pytest.raises(NetlistError):
        netlist.nodesets(text)
