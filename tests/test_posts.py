import math
import os
import pathlib
import subprocess
import sys

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"


def run_post(script, folder, supply="1.8", **settings):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=supply, **settings)
    done = subprocess.run([sys.executable, str(BENCHES / script)], env=environment, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def write_chain(folder, bits, current=-36e-6, early_valid=False, dump_release=13.5e-6, flush_at=11.5e-6,
                skipped_cycle=None):
    time = np.arange(0, 52.5e-6, 5e-9)
    # 200 ns is exactly 40 samples, and each phase pulse is 9 samples long
    sample = np.arange(len(time))
    phase = np.where((np.mod(sample, 40) < 9) & (time > 1.5e-6), 1.8, 0.0)
    if skipped_cycle is not None:
        phase[(time > skipped_cycle) & (time < skipped_cycle + 100e-9)] = 0.0
    dump = np.where((time > 1.5e-6) & (time < dump_release), 1.8, 0.0)
    flush = np.zeros_like(time)
    for index in range(4):
        flush[(time > flush_at + index * 10e-6) & (time < flush_at + 0.2e-6 + index * 10e-6)] = 1.8
    dout = np.zeros_like(time)
    valid = np.zeros_like(time)
    vdump = np.full_like(time, 0.85)
    vint = vdump.copy()
    for index, bit in enumerate(bits):
        dout[time >= 21.5e-6 + index * 10e-6] = 1.8 * bit
        ramp = (time > 12.5e-6 + index * 10e-6) & (time < 21e-6 + index * 10e-6)
        vint[ramp] += (0.3 if [1, 0, 1, 1][index] else -0.1) * (time[ramp] - time[ramp][0]) / 8.5e-6
    valid[time >= 21.5e-6] = 1.8
    if early_valid:
        valid[(time > 3e-6) & (time < 4e-6)] = 1.8
    supply = np.full_like(time, current)
    header = "time v(dout) v(valid) v(xdut.vint) v(xdut.vdump) v(xdut.dump) v(xdut.flush) v(xdut.ph0) i(vdd)\n"
    rows = np.column_stack([time, dout, valid, vint, vdump, dump, flush, phase, supply])
    (folder / "chain.dat").write_text(header + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_chain_post_clean(tmp_path):
    write_chain(tmp_path, [1, 0, 1, 1])
    code, figures, _ = run_post("chain_post.py", tmp_path)
    assert code == 0
    assert figures["bit_errors"] == 0
    assert figures["power_without_ctrl_uw"] == 64.8
    assert math.isclose(figures["dump_release_us"], 12.5, abs_tol=0.01)
    assert math.isclose(figures["first_flush_us"], 10.5, abs_tol=0.01)
    assert figures["phase_period_error_ns"] < 0.1
    assert figures["margin0_mv"] > 250 and figures["margin1_mv"] > 80


def test_chain_post_wrong_bit_and_sign(tmp_path):
    write_chain(tmp_path, [1, 1, 1, 1])
    code, figures, _ = run_post("chain_post.py", tmp_path)
    assert code == 0 and figures["bit_errors"] == 1 and figures["bit1"] == 1


def test_chain_post_power_scales_with_supply(tmp_path):
    write_chain(tmp_path, [1, 0, 1, 1], current=-18e-6)
    _, figures, _ = run_post("chain_post.py", tmp_path, supply="1.62")
    assert math.isclose(figures["power_without_ctrl_uw"], 29.16, rel_tol=1e-3)


def test_chain_post_dump_release_follows_the_record(tmp_path):
    write_chain(tmp_path, [1, 0, 1, 1], dump_release=12.5e-6)
    _, figures, _ = run_post("chain_post.py", tmp_path)
    assert math.isclose(figures["dump_release_us"], 11.5, abs_tol=0.01)


def test_chain_post_first_flush_follows_the_record(tmp_path):
    write_chain(tmp_path, [1, 0, 1, 1], flush_at=10.75e-6)
    _, figures, _ = run_post("chain_post.py", tmp_path)
    assert math.isclose(figures["first_flush_us"], 9.75, abs_tol=0.01)


def test_chain_post_skipped_phase_cycle(tmp_path):
    write_chain(tmp_path, [1, 0, 1, 1], skipped_cycle=30.39e-6)
    _, figures, _ = run_post("chain_post.py", tmp_path)
    assert math.isclose(figures["phase_period_error_ns"], 200.0, abs_tol=1.0)


def test_chain_post_flush_never_raised(tmp_path):
    write_chain(tmp_path, [1, 0, 1, 1], flush_at=60e-6)
    code, figures, error = run_post("chain_post.py", tmp_path)
    assert code != 0 and "first_flush_us" not in figures and "never rises" in error


def test_chain_post_dump_never_released(tmp_path):
    write_chain(tmp_path, [1, 0, 1, 1], dump_release=60e-6)
    code, figures, error = run_post("chain_post.py", tmp_path)
    assert code != 0 and "never falls" in error


def test_chain_post_early_valid(tmp_path):
    write_chain(tmp_path, [1, 0, 1, 1], early_valid=True)
    _, figures, _ = run_post("chain_post.py", tmp_path)
    assert figures["bit_errors"] == 1 and figures["valid_early"] == 1


def test_chain_post_missing_file(tmp_path):
    code, figures, error = run_post("chain_post.py", tmp_path)
    assert code != 0 and "bit_errors" not in figures and "chain.dat" in error


def test_chain_post_missing_supply(tmp_path):
    write_chain(tmp_path, [1, 0, 1, 1])
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    environment.pop("SIGNOFF_VDD", None)
    done = subprocess.run([sys.executable, str(BENCHES / "chain_post.py")], env=environment, capture_output=True, text=True)
    assert done.returncode != 0


def test_rejection_post_known_answer(tmp_path):
    time = np.arange(9e-6, 60.5e-6, 1e-9)
    out1 = 16e-3 * np.sin(2 * math.pi * 5.02e6 * time) + 1.6e-3 * np.sin(2 * math.pi * 7e6 * time)
    out2 = 125e-3 * np.sin(2 * math.pi * 5.02e6 * time) + 1.25e-3 * np.cos(2 * math.pi * 7e6 * time)
    rows = np.column_stack([time, out1, out2])
    (tmp_path / "rejection.dat").write_text("time out1 out2\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    code, figures, _ = run_post("rejection_post.py", tmp_path)
    assert code == 0
    assert math.isclose(figures["rejection1_db"], 20.0, abs_tol=0.01)
    assert math.isclose(figures["rejection_db"], 40.0, abs_tol=0.01)
    assert math.isclose(figures["gain2_db"], 20 * math.log10(125 / 2), abs_tol=0.01)


def test_rejection_post_garbled(tmp_path):
    (tmp_path / "rejection.dat").write_text("time out1 out2\n1e-6 0.1 nan\n2e-6 0.2 0.1\n")
    code, figures, _ = run_post("rejection_post.py", tmp_path)
    assert code != 0 and "rejection_db" not in figures


def write_filter(folder, wanted=0.1, unwanted=1e-3, clock=2e-4, idle_file=True, double=3e-4):
    time = np.arange(9e-6, 60.5e-6, 1e-9)
    out = (wanted * np.sin(2 * math.pi * 5.02e6 * time) + unwanted * np.cos(2 * math.pi * 7e6 * time)
           + double * np.sin(2 * math.pi * 10e6 * time + 0.3))
    (folder / "filter_tones.dat").write_text("time out\n" + "\n".join(f"{t:.12e} {x:.12e}" for t, x in zip(time, out)) + "\n")
    if idle_file:
        time = np.arange(9e-6, 20.5e-6, 1e-9)
        out = clock * np.sin(2 * math.pi * 5e6 * time + 0.4)
        (folder / "filter_idle.dat").write_text("time out\n" + "\n".join(f"{t:.12e} {x:.12e}" for t, x in zip(time, out)) + "\n")


def test_filter_post_known_answer(tmp_path):
    write_filter(tmp_path)
    code, figures, _ = run_post("filter_post.py", tmp_path)
    assert code == 0
    assert math.isclose(figures["gain_db"], 20 * math.log10(50), abs_tol=0.01)
    assert math.isclose(figures["rejection_db"], 40.0, abs_tol=0.01)
    assert math.isclose(figures["rejection_10mhz_db"], 20 * math.log10(0.1 / 3e-4), abs_tol=0.01)
    # 0.2 mV at the output over a gain of 50 is 4 uV at the input
    assert math.isclose(figures["clock_tone_input_mv"], 0.004, rel_tol=0.01)


def test_filter_post_clock_tone_scales_with_gain(tmp_path):
    write_filter(tmp_path, wanted=0.2)
    _, figures, _ = run_post("filter_post.py", tmp_path)
    assert math.isclose(figures["clock_tone_input_mv"], 0.002, rel_tol=0.01)


def test_filter_post_missing_idle_record(tmp_path):
    write_filter(tmp_path, idle_file=False)
    code, figures, error = run_post("filter_post.py", tmp_path)
    assert code != 0 and "clock_tone_input_mv" not in figures and "filter_idle.dat" in error


def test_filter_post_tones_alone_without_the_idle_record(tmp_path):
    write_filter(tmp_path, idle_file=False)
    code, figures, _ = run_post("filter_post.py", tmp_path, SIGNOFF_CLOCK_TONE="0")
    assert code == 0
    assert math.isclose(figures["rejection_db"], 40.0, abs_tol=0.01)
    assert "clock_tone_input_mv" not in figures


def test_filter_post_asked_for_the_clock_tone_needs_the_idle_record(tmp_path):
    write_filter(tmp_path, idle_file=False)
    code, figures, error = run_post("filter_post.py", tmp_path, SIGNOFF_CLOCK_TONE="1")
    assert code != 0 and "clock_tone_input_mv" not in figures and "filter_idle.dat" in error


def test_filter_post_garbled_clock_tone_setting_fails(tmp_path):
    write_filter(tmp_path)
    for setting in ("yes", "2", ""):
        code, _, error = run_post("filter_post.py", tmp_path, SIGNOFF_CLOCK_TONE=setting)
        assert code != 0 and "clock_tone" in error


def test_filter_post_10mhz_above_the_carrier_reads_negative(tmp_path):
    write_filter(tmp_path, double=0.2)
    code, figures, _ = run_post("filter_post.py", tmp_path)
    assert code == 0
    assert math.isclose(figures["rejection_10mhz_db"], -6.021, abs_tol=0.01)
