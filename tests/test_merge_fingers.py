import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

N = "sky130_fd_pr__nfet_01v8_lvt"
NETLIST = f"""* cell, extracted
.subckt cell vdd vss a b g
X0 a g b vss {N} ad=0.2 pd=2.0 as=0.1 ps=1.0 w=0.6 l=0.35
X1 b g a vss {N} ad=0.3 pd=3.0 as=0.4
+ ps=4.0 w=0.6 l=0.35
X2 a g b vss {N} ad=0.2 pd=2.0 as=0.1 ps=1.0 w=0.6 l=0.5
X3 vss vss vss vss {N} ad=0.2 pd=2.0 as=0.1 ps=1.0 w=0.6 l=0.35
X4 a vdd a vss {N} ad=0.2 pd=2.0 as=0.1 ps=1.0 w=0.6 l=0.35
X5 a g a vss {N} ad=0.2 pd=2.0 as=0.1 ps=1.0 w=0.6 l=0.35
X6 vss vss sky130_fd_pr__cap_mim_m3_1 l=3 w=6
X7 a b sky130_fd_pr__cap_mim_m3_1 l=3 w=6
X8 a b vss sky130_fd_pr__res_high_po_0p35 l=45
C0 a vss 1.5f
.ends cell
"""


def devices(text):
    return [line for line in text.splitlines() if line[:1] in "XC"]


def test_fingers_in_both_orientations_become_one():
    out = devices(merge_fingers.merge(NETLIST))
    fets = [line for line in out if N in line]
    # X0 and X1 merge (X1 reversed), X2 differs in L, X4 and X5 load net a and stay
    assert len(fets) == 4
    pair = [line for line in fets if "l=0.35" in line and "m=2" in line]
    assert len(pair) == 1
    fields = pair[0].split()
    assert fields[1:5] == ["a", "g", "b", "vss"]
    params = dict(f.split("=") for f in fields[6:])
    # X1's source side (as=0.4) lies on a, the drain side of X0
    assert float(params["ad"]) == pytest.approx(0.3)
    assert float(params["as"]) == pytest.approx(0.2)
    assert float(params["pd"]) == pytest.approx(3.0)
    assert float(params["ps"]) == pytest.approx(2.0)
    assert params["mult"] == "2"
    assert any("l=0.5" in line and "m=1" in line for line in fets)
    assert any(line.split()[1:4] == ["a", "g", "a"] for line in fets)


def test_dummies_dropped_and_the_rest_kept():
    out = devices(merge_fingers.merge(NETLIST))
    assert not any(line.split()[1:5] == ["vss"] * 4 for line in out)
    # a shorted device on a signal net still loads it, so it stays
    assert any(line.split()[1:4] == ["a", "vdd", "a"] for line in out)
    assert not any(line.split()[1:3] == ["vss", "vss"] for line in out)
    assert "X7 a b sky130_fd_pr__cap_mim_m3_1 l=3 w=6" in out
    assert "X8 a b vss sky130_fd_pr__res_high_po_0p35 l=45" in out
    assert "C0 a vss 1.5f" in out


def test_ports_kept():
    out = merge_fingers.merge(NETLIST).splitlines()
    assert ".subckt cell vdd vss a b g" in out
    assert out[-1] == ".ends cell"


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("ps=1.0 w=0.6 l=0.5", "ps=1.0 w=0.6"), "without l"),
    (NETLIST.replace("as=0.4", "as="), "unread parameter"),
    (NETLIST.replace("C0 a vss 1.5f", "R0 a vss 10"), "unexpected element"),
    (NETLIST.replace(".ends cell\n", ""), "exactly one"),
    (NETLIST.replace("l=0.5", "l=0.5 m=2"), "already multiplied"),
    ("", "exactly one"),
])
def test_garbled_input_fails(text, message):
    with pytest.raises(merge_fingers.MergeError, match=message):
        merge_fingers.merge(text)


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers", str(tmp_path / "none.spice"),
                               str(tmp_path / "out.spice")]) == 1
