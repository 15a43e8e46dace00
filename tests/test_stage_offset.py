import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import stage_offset  # noqa: E402
from netlist import NetlistError  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
HIERARCHICAL = (CASES / "filter_hierarchical.spice").read_text()
FLAT = (CASES / "filter_flat.spice").read_text()


@pytest.mark.parametrize("text", [HIERARCHICAL, FLAT])
def test_switches_and_cascodes_found_by_their_nets(text):
    stages = stage_offset.find_stages(text)
    assert [stage.number for stage in stages] == [1, 2]
    for stage in stages:
        for side in ("outp", "outn"):
            assert len(stage.switches[side]) == 2
            assert {device.gate for device in stage.switches[side]} == {"ph0", "ph2"}
            assert len(stage.cascodes[side]) == 1
            assert stage.cascodes[side][0].gate in ("ib1", "ib2", "xstage1.ibias", "xstage2.ibias")
    paths = [device.path for device in stages[0].cascodes["outp"] + stages[1].switches["outn"]]
    if text is HIERARCHICAL:
        assert paths == ["xstage1.xcascode_n", "xstage2.xmixer.xswitch_0n", "xstage2.xmixer.xswitch_2p"]
    else:
        assert paths == ["xf2", "xf29", "xf30"]


def test_a_stage_without_a_cascode_fails():
    with pytest.raises(NetlistError, match="stage 2 has no cascode on outp"):
        stage_offset.find_stages(FLAT.replace("XF22 outp ib2 xstage2_drain_n", "XF22 outp ib2 vss"))


def test_a_filter_with_other_ports_fails():
    with pytest.raises(NetlistError, match="the bench expects"):
        stage_offset.find_stages(HIERARCHICAL.replace("ph3 flush gear ib1 ib2", "ph3 ib1 ib2", 1))


def test_switch_current_takes_its_sign_from_vds():
    stages = stage_offset.find_stages(FLAT)
    # xf8 has s1p on its drain, xf11 too; 1 uA leaves s1p through xf8 and 0.25 uA comes back
    # through xf11, which BSIM4 reports as a positive id with a negative vds
    values = {"stage1_outp_switch0_vds": 1e-3, "stage1_outp_switch0_id": 1e-6,
              "stage1_outp_switch1_vds": -2e-4, "stage1_outp_switch1_id": 0.25e-6}
    current = stage_offset.switch_current(values, "stage1_outp", stages[0].switches["outp"], "s1p")
    assert current == pytest.approx(0.75e-6)
    # on xf9 s1n is the source, so a positive drain current flows into s1n
    values = {"stage1_outn_switch0_vds": 1e-3, "stage1_outn_switch0_id": 0.5e-6,
              "stage1_outn_switch1_vds": 1e-3, "stage1_outn_switch1_id": 0.25e-6}
    switches = stages[0].switches["outn"]
    assert [device.path for device in switches] == ["xf9", "xf10"]
    current = stage_offset.switch_current(values, "stage1_outn", switches, "s1n")
    assert current == pytest.approx(-0.5e-6 + 0.25e-6)


def operating_point(stages, high=0.62, low=0.50, vcm=0.55, current=1e-6, swapped=False):
    values = {"vcm_v": vcm}
    levels = {"stage1_outp": vcm + 0.01, "stage1_outn": vcm - 0.01, "stage2_outp": high, "stage2_outn": low}
    if swapped:
        levels["stage2_outp"], levels["stage2_outn"] = low, high
    for stage in stages:
        for side in ("outp", "outn"):
            name = f"stage{stage.number}_{side}"
            values[f"{name}_v"] = levels[name]
            flow = current if side == "outp" else -current
            for index, device in enumerate(stage.switches[side]):
                drain = device.terminal(stage_offset.OUTPUTS[name]) == "drain"
                values[f"{name}_switch{index}_vds"] = 1e-3 if (flow > 0) == drain else -1e-3
                values[f"{name}_switch{index}_id"] = abs(flow) / 2
            values[f"{name}_cascode0_vds"] = levels[name] - 0.2
            values[f"{name}_cascode0_vdsat"] = 0.1
    return values


@pytest.mark.parametrize("high, low, swapped", [(0.62, 0.50, False), (0.60, 0.47, False), (0.62, 0.50, True)])
def test_headroom_from_a_known_operating_point(high, low, swapped):
    stages = stage_offset.find_stages(HIERARCHICAL)
    figures, (top, number, side) = stage_offset.headroom(stages, operating_point(stages, high, low, swapped=swapped))
    assert figures["stage2_offset_current_ua"] == pytest.approx(1.0)
    assert figures["stage2_ripple_mv"] == pytest.approx(8.0)
    assert figures["offset_mv"] == pytest.approx(1e3 * max(high - 0.55, 0.55 - low))
    assert (number, side) == (2, "outn" if swapped else "outp")
    assert top == pytest.approx(high + 0.008 + 0.062)
    # the lowest output's cascode, less the ripple and half the signal
    assert figures["cascode_margin_mv"] == pytest.approx(1e3 * (low - 0.2 - 0.1 - 0.008 - 0.062))


def test_a_missing_value_fails():
    stages = stage_offset.find_stages(HIERARCHICAL)
    values = operating_point(stages)
    del values["stage2_outn_switch1_id"]
    with pytest.raises(KeyError):
        stage_offset.headroom(stages, values)


def test_the_decks_name_every_device_as_ngspice_does():
    stages = stage_offset.find_stages(HIERARCHICAL)
    names, deck = stage_offset.op_deck(stages)
    assert "let stage1_outp_switch0_id = @m.xfilter.xstage1.xmixer.xswitch_0p.msky130_fd_pr__nfet_01v8_lvt[id]" in deck
    assert "let stage2_outn_cascode0_vds = abs(v(outn) - v(xfilter.xstage2.drain_p))" in deck
    assert "let stage1_outp_v = v(xfilter.s1p)" in deck
    assert len(names) == 1 + 4 * (1 + 2 * 2 + 2)
    ron = stage_offset.ron_deck(stages[1].switches["outp"][0], 0.7)
    assert "xron ron_d ron_g ron_s 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15" in ron
    assert "vron_s ron_s 0 0.700000" in ron and "vron_d ron_d 0 0.701000" in ron
