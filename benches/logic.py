"""The logic bench around the model and the reset test on RTL and gates, in Icarus."""
import os
import pathlib
import re
import resource
import subprocess
import sys

RTL = "rtl/jamrel_ctrl.sv"
GATES = "build/ctrl/jamrel_ctrl.v"


class Failed(Exception):
    pass


def figure(text, name):
    """The whole number that a simulation printed once as 'name = N'."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise Failed(f"no line '{name} = N' in the simulation's output")
    if len(lines) > 1:
        raise Failed(f"{len(lines)} lines '{name} = N' in the simulation's output")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise Failed(f"garbled line '{lines[0]}'")
    return int(match[1])


def others(text, name):
    return [line for line in text.splitlines() if not re.match(rf"\s*{name}\s*=", line)]


def compile_bench(folder, image, sources, options=()):
    log = folder / f"{image}.compile.log"
    command = ["iverilog", "-g2012", *options, "-o", str(folder / f"{image}.vvp"), *sources]
    done = subprocess.run(command, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise Failed(f"iverilog failed for {image}: {(done.stdout + done.stderr).strip()[:600]}")


def simulate(folder, image):
    done = subprocess.run(["vvp", "-n", f"{image}.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{image}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise Failed(f"vvp {image} exited with {done.returncode}: {(done.stdout + done.stderr).strip()[-600:]}")
    return done.stdout


def show(title, lines):
    print(title)
    for line in lines:
        print("  " + line)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    cells = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

    # Icarus reads the model's file list with paths from the project's root.
    compile_bench(folder, "logic_tb", ["benches/logic_tb.sv"], ["-s", "logic_tb", "-I", "model/typical", "-c", "model/files.f"])
    text = simulate(folder, "logic_tb")
    failures = figure(text, "failures")
    show("logic bench around the model:", others(text, "failures"))
    print(f"failures = {failures}")

    gates = pathlib.Path(GATES)
    if not gates.exists() or gates.stat().st_mtime < pathlib.Path(RTL).stat().st_mtime:
        raise Failed(f"{GATES} is missing or older than {RTL}: make ctrl")
    compile_bench(folder, "reset_rtl", ["benches/logic_reset_tb.sv", RTL], ["-s", "logic_reset_tb"])
    compile_bench(folder, "reset_gates", ["benches/logic_reset_tb.sv", GATES, str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v")],
                  ["-s", "logic_reset_tb", "-DFUNCTIONAL", "-DUNIT_DELAY=#1"])
    unknown = 0
    for image, title in (("reset_rtl", "reset test, RTL:"), ("reset_gates", "reset test, gate netlist:")):
        text = simulate(folder, image)
        unknown += figure(text, "unknown_outputs")
        show(title, others(text, "unknown_outputs"))
    print(f"unknown_outputs = {unknown}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of compiling and simulating: {used.ru_utime + used.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except Failed as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
