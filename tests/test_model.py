"""Tests of the model bench's arithmetic on block runs."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import characterise  # noqa: E402
from characterise import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
F = 5.02e6
W = 2 * math.pi * F


def node(r, c):
    return 1 / (1 / r + 1j * W * c)


def path(r, c):
    return r + 1 / (1j * W * c)


# node and path

def test_node_params_known():
    r, c = characterise.node_params(F, node(366e3, 52.7e-15))
    assert r == pytest.approx(366e3, rel=1e-9)
    assert c == pytest.approx(52.7e-15, rel=1e-9)


def test_node_params_rejects_inductive():
    with pytest.raises(MeasureError):
        characterise.node_params(F, 1 / (1 / 366e3 - 1j * W * 52.7e-15))


def test_path_params_known():
    open_node = node(366e3, 52.7e-15)
    closed = 1 / (1 / open_node + 1 / path(1053.0, 0.86e-12))
    r, c = characterise.path_params(F, closed, open_node)
    assert r == pytest.approx(1053.0, rel=1e-6)
    assert c == pytest.approx(0.86e-12, rel=1e-6)


def test_path_params_swapped_states_fail():
    open_node = node(366e3, 52.7e-15)
    closed = 1 / (1 / open_node + 1 / path(1053.0, 0.86e-12))
    with pytest.raises(MeasureError):
        characterise.path_params(F, open_node, closed)


def flushed(rsw, rflush, c):
    return rsw + 1 / (1 / rflush + 1j * W * c)


def test_flush_resistance_known():
    open_node = node(366e3, 52.7e-15)
    closed = 1 / (1 / open_node + 1 / flushed(1053.0, 3.2e3, 1.6e-12))
    assert characterise.flush_resistance(F, closed, open_node, 1053.0) == pytest.approx(3.2e3, rel=1e-6)


def test_flush_resistance_follows_the_switch_resistance():
    open_node = node(366e3, 52.7e-15)
    closed = 1 / (1 / open_node + 1 / flushed(2000.0, 3.2e3, 1.6e-12))
    # taking the wrong switch resistance moves the answer, it does not hide in the capacitor
    assert characterise.flush_resistance(F, closed, open_node, 1053.0) != pytest.approx(3.2e3, rel=0.05)
    assert characterise.flush_resistance(F, closed, open_node, 2000.0) == pytest.approx(3.2e3, rel=1e-6)


def test_flush_resistance_without_flush_fails():
    open_node = node(366e3, 52.7e-15)
    closed = 1 / (1 / open_node + 1 / path(1053.0, 1.6e-12))
    with pytest.raises(MeasureError):
        characterise.flush_resistance(F, closed, open_node, 1053.0)


def test_transconductance_known():
    z = node(366e3, 52.7e-15)
    assert characterise.transconductance(-29.4e-6 * z, z) == pytest.approx(29.4e-6, rel=1e-9)


# clock phases

def phase_waves(gaps, period=200e-9, step=0.05e-9, cycles=5):
    """Four phases, each ending at a quarter-period edge, the next rising gaps[k] later."""
    time = np.arange(0, cycles * period, step)
    quarter = period / 4
    waves = []
    for k in range(4):
        start = k * quarter + gaps[(k - 1) % 4]
        stop = (k + 1) * quarter
        position = np.mod(time, period)
        waves.append(np.where((position >= start) & (position < stop), 1.8, 0.0))
    return time, waves


def test_phase_gaps_known():
    time, waves = phase_waves([2.5e-9] * 4)
    mean, low, high = characterise.phase_gaps(time, waves, 0.9, 10e-9)
    assert mean == pytest.approx(2.5e-9, abs=0.06e-9)


@pytest.mark.parametrize("gaps", [[2e-9, 3e-9, 2.5e-9, 2.5e-9], [3e-9, 2e-9, 2.5e-9, 2.5e-9]])
def test_phase_gaps_extremes_either_order(gaps):
    time, waves = phase_waves(gaps)
    mean, low, high = characterise.phase_gaps(time, waves, 0.9, 10e-9)
    assert low == pytest.approx(2e-9, abs=0.06e-9)
    assert high == pytest.approx(3e-9, abs=0.06e-9)
    assert mean == pytest.approx(2.5e-9, abs=0.06e-9)


def test_crossings_direction():
    time = np.linspace(0, 1, 101)
    signal = np.where(time < 0.3, 0.0, np.where(time < 0.7, 1.0, 0.0))
    assert characterise.crossings(time, signal, 0.5, rising=True) == pytest.approx([0.295], abs=0.006)
    assert characterise.crossings(time, signal, 0.5, rising=False) == pytest.approx([0.695], abs=0.006)


def test_phase_gaps_stopped_clock_fails():
    time = np.arange(0, 1e-6, 0.1e-9)
    waves = [np.zeros_like(time) for _ in range(4)]
    with pytest.raises(MeasureError):
        characterise.phase_gaps(time, waves, 0.9, 10e-9)


# comparator and integrator

def test_first_flip_known():
    inputs = [-1e-3, -0.5e-3, 0.0, 0.5e-3, 1e-3]
    assert characterise.first_flip(inputs, [0, 0, 0, 1, 1]) == pytest.approx(0.25e-3)


def test_first_flip_takes_last_zero():
    inputs = [-1e-3, -0.5e-3, 0.0, 0.5e-3, 1e-3]
    assert characterise.first_flip(inputs, [0, 1, 0, 1, 1]) == pytest.approx(0.25e-3)


def test_first_flip_without_flip_fails():
    with pytest.raises(MeasureError):
        characterise.first_flip([0.0, 1e-3, 2e-3], [0, 0, 0])


def test_integrator_capacitance_known():
    time = np.linspace(0, 5e-6, 501)
    voltage = np.where(time < 2e-6, 0.0, -60e-9 / 3e-12 * (time - 2e-6))
    assert characterise.integrator_capacitance(-60e-9, time, voltage, 2.5e-6, 4.5e-6) == pytest.approx(3e-12, rel=1e-6)


def test_integrator_capacitance_wrong_sign_fails():
    time = np.linspace(0, 5e-6, 501)
    voltage = 60e-9 / 3e-12 * time
    with pytest.raises(MeasureError):
        characterise.integrator_capacitance(-60e-9, time, voltage, 2.5e-6, 4.5e-6)


# tables

def test_read_complex_good():
    values, frequency = characterise.read_complex(CASES / "model_ac_good.txt", ["z"])
    assert frequency[0] == pytest.approx(5.02e6)
    assert values["z"][0] == pytest.approx(4156.96 - 34157.5j)


@pytest.mark.parametrize("name", ["model_ac_garbled.txt", "model_ac_short.txt", "missing.txt"])
def test_read_complex_bad_fails(name):
    with pytest.raises(MeasureError):
        characterise.read_complex(CASES / name, ["z"])


def test_squarer_table_wrong_points_fails(tmp_path):
    (tmp_path / "squarer.dat").write_text(" v-sweep current\n-0.4 1e-7\n-0.3 1e-7\n")
    with pytest.raises(MeasureError):
        characterise.squarer_table(tmp_path)


# model records

def test_read_record_unknown_fails():
    with pytest.raises(MeasureError):
        bench.read_record(CASES / "model_record_unknown.txt")


def record(pattern, decisions, dout_bits, vint_levels):
    time = np.arange(0, 60e-6, 10e-9)
    dout = np.zeros_like(time)
    valid = np.zeros_like(time)
    vint = np.zeros_like(time)
    for index, edge in enumerate(decisions):
        after = time >= edge + 0.3e-6
        dout[after] = dout_bits[index]
        valid[after] = 1
        before = (time >= edge - 9e-6) & (time < edge + 0.1e-6)
        vint[before] = vint_levels[index]
    return {"time": time, "dout": dout, "valid": valid, "vint": vint}


def test_decode_known():
    levels = [0.15, -0.12, 0.13, 0.16]
    errors, margins = bench.decode(record(bench.PATTERN, bench.DECISIONS, [1, 0, 1, 1], levels))
    assert errors == 0
    assert margins == pytest.approx([0.15, 0.12, 0.13, 0.16])


def test_decode_counts_a_wrong_bit_and_side():
    levels = [0.15, 0.02, 0.13, 0.16]
    errors, margins = bench.decode(record(bench.PATTERN, bench.DECISIONS, [1, 1, 1, 1], levels))
    assert errors == 1
    assert margins[1] == pytest.approx(-0.02)


def test_write_params_holds_every_value(tmp_path):
    bench.write_params(tmp_path, {"STAGE1_GM": 2.938e-5}, {"table": (-0.01, 0.01, [1e-7, -6e-8, 1e-7]), "INTEGRATOR_C": 3e-12}, "tt")
    params = (tmp_path / "jamrel_model_params.svh").read_text()
    squarer = (tmp_path / "jamrel_model_squarer.svh").read_text()
    assert "localparam real STAGE1_GM = 2.938000e-05;" in params
    assert "1: return -6.000000e-08;" in squarer
    assert "localparam integer SQUARER_POINTS = 3;" in squarer


def test_squarer_table_known(tmp_path):
    points = np.arange(-0.4, 0.405, 0.01)
    currents = 1e-6 * points ** 2 - 60e-9
    (tmp_path / "squarer.dat").write_text(" v-sweep current\n" + "".join(f"{x:.8e} {i:.8e}\n" for x, i in zip(points, currents)))
    start, step, table, zero = characterise.squarer_table(tmp_path)
    assert start == pytest.approx(-0.4)
    assert step == pytest.approx(0.01)
    assert len(table) == 81
    assert zero == pytest.approx(-60e-9, abs=1e-12)
    assert table[-1] == pytest.approx(1e-6 * 0.16 - 60e-9)


# committed parameters against a fresh run

import compare_params  # noqa: E402


def write_params(folder, gain=3.0394e-05, extra="", squarer="        0: return -2.500000e-07;\n"):
    folder.mkdir(exist_ok=True)
    (folder / "jamrel_model_params.svh").write_text(
        "// Generated by model/bench.py from the block runs at tt. Do not edit.\n"
        f"localparam real STAGE1_GM = {gain:.6e};\nlocalparam real STAGE1_ROUT = 3.558500e+05;\n{extra}")
    (folder / "jamrel_model_squarer.svh").write_text(
        "localparam integer SQUARER_POINTS = 2;\nfunction automatic real squarer_point(input integer index);\n"
        f"    case (index)\n{squarer}        1: return 1.000000e-07;\n        default: return 0.0;\n    endcase\nendfunction\n")


def test_compare_params_agree(tmp_path):
    write_params(tmp_path / "committed")
    write_params(tmp_path / "run")
    assert compare_params.main(tmp_path / "committed", tmp_path / "run") == 0


def test_compare_params_differ_either_way(tmp_path):
    write_params(tmp_path / "committed", gain=3.0394e-05)
    write_params(tmp_path / "run", gain=3.0400e-05)
    assert compare_params.main(tmp_path / "committed", tmp_path / "run") == 1
    assert compare_params.main(tmp_path / "run", tmp_path / "committed") == 1


def test_compare_params_squarer_point_differs(tmp_path):
    write_params(tmp_path / "committed")
    write_params(tmp_path / "run", squarer="        0: return -2.600000e-07;\n")
    assert compare_params.main(tmp_path / "committed", tmp_path / "run") == 1


def test_compare_params_missing_name(tmp_path):
    write_params(tmp_path / "committed", extra="localparam real STAGE1_C0 = 1.6e-12;\n")
    write_params(tmp_path / "run")
    assert compare_params.main(tmp_path / "committed", tmp_path / "run") == 1


def test_compare_params_garbled_and_missing_files(tmp_path):
    write_params(tmp_path / "committed")
    write_params(tmp_path / "run", extra="localparam real STAGE1_C0 = 1.6e-12x;\n")
    with pytest.raises(compare_params.ParamsError):
        compare_params.main(tmp_path / "committed", tmp_path / "run")
    with pytest.raises(compare_params.ParamsError):
        compare_params.main(tmp_path / "committed", tmp_path / "absent")
