import os
import pathlib
import subprocess
import sys

import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import logic  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def transcript(name):
    return (CASES / name).read_text()


# figures read from a simulation's output
def test_passing_bench_reads_zero():
    assert logic.figure(transcript("logic_tb_good.txt"), "failures") == 0


def test_failing_bench_reads_its_count():
    assert logic.figure(transcript("logic_tb_failing.txt"), "failures") == 3


def test_figure_line_is_not_shown_twice():
    shown = logic.others(transcript("logic_tb_failing.txt"), "failures")
    assert len(shown) == 8 and not any(line.startswith("failures") for line in shown)


def test_reset_counts():
    assert logic.figure(transcript("logic_reset_good.txt"), "unknown_outputs") == 0
    assert logic.figure(transcript("logic_reset_unknown.txt"), "unknown_outputs") == 2


@pytest.mark.parametrize("name, says", [
    ("logic_tb_cut.txt", "no line"),
    ("logic_tb_garbled.txt", "garbled"),
    ("logic_tb_twice.txt", "2 lines"),
])
def test_bad_bench_output_fails(name, says):
    with pytest.raises(logic.Failed, match=says):
        logic.figure(transcript(name), "failures")


def test_negative_count_fails():
    with pytest.raises(logic.Failed, match="garbled"):
        logic.figure(transcript("logic_reset_negative.txt"), "unknown_outputs")


# the whole runner on a bench of a few lines
def run_bench(tmp_path, bench, netlist_age=0):
    for folder in ("benches", "model/typical", "rtl", "build/ctrl", "run"):
        (tmp_path / folder).mkdir(parents=True)
    (tmp_path / "benches/logic_tb.sv").write_text((CASES / bench).read_text())
    (tmp_path / "model/files.f").write_text("")
    (tmp_path / "rtl/jamrel_ctrl.sv").write_text("")
    netlist = tmp_path / "build/ctrl/jamrel_ctrl.v"
    netlist.write_text("")
    stamp = (tmp_path / "rtl/jamrel_ctrl.sv").stat().st_mtime
    os.utime(netlist, (stamp + netlist_age, stamp + netlist_age))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, str(BENCHES / "logic.py")], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)


def test_runner_fails_on_garbled_line(tmp_path):
    done = run_bench(tmp_path, "logic_tb_garbled.sv")
    assert done.returncode != 0 and "garbled" in done.stderr
    assert "failures =" not in done.stdout


def test_runner_fails_when_bench_does_not_compile(tmp_path):
    done = run_bench(tmp_path, "logic_tb_broken.sv")
    assert done.returncode != 0 and "iverilog failed" in done.stderr


def test_runner_refuses_a_stale_netlist(tmp_path):
    done = run_bench(tmp_path, "logic_tb_passing.sv", netlist_age=-60)
    assert done.returncode != 0 and "older than" in done.stderr
    assert "unknown_outputs" not in done.stdout
