import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import nodecap  # noqa: E402

NETLIST = """* two cells
.subckt other a b
r1 a b 1k
.ends other
.subckt jamrel_filter vdd vss inp inn
+ outp outn
x1 s1p inp vss n
c1 s1p vss 2f
c2 s1n outn 1f
.ends jamrel_filter
"""


def test_probe_copy_has_the_nets_as_pins():
    text = nodecap.with_probe_pins(NETLIST)
    assert text.startswith(NETLIST)
    probe = text[len(NETLIST):].strip().splitlines()
    assert probe[0] == ".subckt jamrel_filter_probe vdd vss inp inn outp outn s1p s1n"
    assert probe[1:4] == ["x1 s1p inp vss n", "c1 s1p vss 2f", "c2 s1n outn 1f"]
    assert probe[-1] == ".ends jamrel_filter_probe"


def test_probe_needs_the_net_inside_the_cell():
    # s1n only in another cell must not count
    text = NETLIST.replace("c2 s1n outn 1f", "c2 outp outn 1f").replace("r1 a b 1k", "r1 s1n b 1k")
    with pytest.raises(nodecap.ProbeError, match="no net s1n"):
        nodecap.with_probe_pins(text)


def test_probe_needs_the_cell():
    with pytest.raises(nodecap.ProbeError, match="no subcircuit"):
        nodecap.with_probe_pins(NETLIST.replace("jamrel_filter", "jamrel_stage"))


def test_probe_refuses_a_net_that_is_a_pin():
    with pytest.raises(nodecap.ProbeError, match="already a pin"):
        nodecap.with_probe_pins(NETLIST, nets=["outp"])
