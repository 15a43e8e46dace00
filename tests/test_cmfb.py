import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import cmfb  # noqa: E402
from measure import MeasureError  # noqa: E402
from netlist import NetlistError  # noqa: E402

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
CASES = pathlib.Path(__file__).parent / "cases"
FREQUENCY = np.logspace(1, 9, 201)


def loop(dc, first, second, third=None):
    s = 2j * math.pi * FREQUENCY
    gain = dc / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))
    if third:
        gain = gain / (1 + s / (2 * math.pi * third))
    return gain


def write_runs(folder, gear, index, forward, source=1e3, load=1e-6):
    """The two injection tables that ngspice writes for one break, from a known loop."""
    d = 1 + forward + source * load
    vx1, vx2 = 1 / d, source / d
    runs = {1: (vx1, -load * vx1), 2: (vx2, 1 - load * vx2)}
    for run, (vx, ix) in runs.items():
        rows = np.column_stack([FREQUENCY, vx.real, vx.imag, ix.real, ix.imag])
        text = " frequency vx_re vx_im ix_re ix_im\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows)
        (folder / f"tian_{gear}_{index}_{run}.dat").write_text(text + "\n")


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


LOOPS = [loop(300, 1e3, 2e6), loop(3, 30e3, 1e6), loop(100, 10e3, 3e6, 20e6), loop(4, 20e3, 2e6)]


def test_every_loop_and_the_worst(tmp_path):
    for gear in (0, 1):
        for index, forward in enumerate(LOOPS):
            write_runs(tmp_path, gear, index, forward if gear == 0 or index % 2 == 0 else forward / 2)
    found = figures(cmfb.loop_lines(tmp_path))
    margins = {name: value for name, value in found.items() if name.endswith("_margin_deg") and name.startswith("stage")}
    assert len(margins) == 8
    assert found["stage1_fast_low_dc_gain_db"] == pytest.approx(20 * math.log10(300 / 1.001), abs=0.01)
    assert found["phase_margin_deg"] == pytest.approx(min(margins.values()))
    servo = [value for name, value in margins.items() if "_servo_" in name]
    assert found["servo_margin_deg"] == pytest.approx(min(servo))
    # the third pole of stage 2's fast loop makes it the worst, and halving a servo's gain
    # makes its slow gear the better one
    assert found["phase_margin_deg"] == pytest.approx(found["stage2_fast_low_margin_deg"])
    assert found["stage1_servo_high_margin_deg"] > found["stage1_servo_low_margin_deg"]
    assert found["servo_margin_deg"] == pytest.approx(min(found["stage1_servo_low_margin_deg"], found["stage2_servo_low_margin_deg"]))


def test_the_worst_in_either_order(tmp_path):
    swapped = [LOOPS[2], LOOPS[1], LOOPS[0], LOOPS[3]]
    for gear in (0, 1):
        for index, forward in enumerate(swapped):
            write_runs(tmp_path, gear, index, forward)
    found = figures(cmfb.loop_lines(tmp_path))
    assert found["phase_margin_deg"] == pytest.approx(found["stage1_fast_low_margin_deg"])
    assert found["stage1_fast_low_margin_deg"] < found["stage2_fast_low_margin_deg"]


def test_a_loop_that_never_crosses_leaves_the_worst_unprinted(tmp_path):
    for gear in (0, 1):
        for index, forward in enumerate(LOOPS):
            write_runs(tmp_path, gear, index, forward * 0.2 if (gear, index) == (1, 3) else forward)
    found = figures(cmfb.loop_lines(tmp_path))
    assert "stage2_servo_high_margin_deg" not in found and "stage2_servo_high_ugf_mhz" not in found
    assert found["stage2_servo_high_peak_gain_db"] < 0
    assert "phase_margin_deg" not in found and "servo_margin_deg" not in found
    assert "stage1_fast_high_margin_deg" in found


def test_known_unity_gain_frequency(tmp_path):
    for gear in (0, 1):
        for index in range(4):
            write_runs(tmp_path, gear, index, loop(100, 10e3, 100e6), source=0, load=0)
    found = figures(cmfb.loop_lines(tmp_path))
    # a pole well below the crossing and one far above it: 100 times 10 kHz
    assert found["stage2_fast_high_ugf_mhz"] == pytest.approx(1.0, rel=0.01)
    expected = 180 - math.degrees(math.atan(100) + math.atan(0.01))
    assert found["stage2_fast_high_margin_deg"] == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("case, message", [("tian_garbled.dat", "not numbers"), ("tian_short.dat", "1 rows")])
def test_garbled_or_short_tables_fail(tmp_path, case, message):
    for gear in (0, 1):
        for index, forward in enumerate(LOOPS):
            write_runs(tmp_path, gear, index, forward)
    shutil.copy(CASES / case, tmp_path / "tian_1_2_2.dat")
    with pytest.raises(MeasureError, match=message):
        cmfb.loop_lines(tmp_path)


def test_a_missing_table_fails(tmp_path):
    for index, forward in enumerate(LOOPS):
        write_runs(tmp_path, 0, index, forward)
    with pytest.raises(MeasureError, match="cannot read"):
        cmfb.loop_lines(tmp_path)


def test_runs_on_different_frequencies_fail(tmp_path):
    for gear in (0, 1):
        for index, forward in enumerate(LOOPS):
            write_runs(tmp_path, gear, index, forward)
    path = tmp_path / "tian_0_0_2.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError, match="different"):
        cmfb.loop_lines(tmp_path)


def test_the_bench_refuses_other_ports():
    text = (CASES / "filter_hierarchical.spice").read_text()
    assert "jamrel_filter_loops" in cmfb.broken_filter(text)
    with pytest.raises(NetlistError, match="the bench expects"):
        cmfb.broken_filter(text.replace("ph3 flush gear ib1 ib2", "ph3 ib1 ib2", 1))


def test_printed_common_mode_figures():
    assert cmfb.printed("cm_error_mv = -4.84\nstage1_cm_error_mv = 1.5e+01\n") == ["cm_error_mv = -4.84", "stage1_cm_error_mv = 15"]
    with pytest.raises(MeasureError, match="stage1_cm_error_mv"):
        cmfb.printed("cm_error_mv = -4.84\nstage1_cm_error_mv = \n")


# the step bench's post script
def run_step_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(BENCHES / "cm_step_post.py")], env=environment, capture_output=True, text=True)
    return done.returncode, figures(done.stdout.splitlines()), done.stderr


def write_step(path, damping):
    time = np.linspace(0, 32e-6, 6401)
    t = np.clip(time - 2e-6, 0, None)
    natural = 2 * math.pi * 1e6
    if damping < 1:
        damped = natural * math.sqrt(1 - damping ** 2)
        shape = 1 - np.exp(-damping * natural * t) * np.sin(damped * t + math.acos(damping)) / math.sqrt(1 - damping ** 2)
    else:
        shape = 1 - np.exp(-natural * t)
    cm = 0.55 + 5e-3 * shape
    path.write_text(" time cm\n" + "\n".join(f" {a:.9e} {b:.9e}" for a, b in zip(time, cm)) + "\n")


@pytest.mark.parametrize("dampings", [(0.5, 2.0), (2.0, 0.5)])
def test_step_post_prints_the_worst_gear(tmp_path, dampings):
    for index, damping in enumerate(dampings):
        write_step(tmp_path / f"cm_step_{index}.dat", damping)
    code, found, _ = run_step_post(tmp_path)
    assert code == 0
    assert found["overshoot_pct"] == pytest.approx(16.30, abs=0.1)
    assert found["ringing_pct"] == pytest.approx(100 * 0.1630 ** 2, abs=0.1)
    low, high = (found["overshoot_low_pct"], found["overshoot_high_pct"])
    assert (low > high) == (dampings[0] < dampings[1])
    assert min(low, high) == pytest.approx(0, abs=0.01)


def test_step_post_fails_on_a_cut_or_missing_table(tmp_path):
    write_step(tmp_path / "cm_step_0.dat", 0.5)
    code, _, error = run_step_post(tmp_path)
    assert code != 0 and "cm_step_1.dat" in error
    shutil.copy(CASES / "cm_step_cut.dat", tmp_path / "cm_step_1.dat")
    code, _, error = run_step_post(tmp_path)
    assert code != 0 and "cm_step_post" in error
