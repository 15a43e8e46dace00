"""jamrel_ctrl through the stock OpenROAD flow, with its route violations and slacks."""
import os
import pathlib
import shutil
import subprocess
import sys

FLOW = pathlib.Path(__file__).resolve().parent
ROOT = FLOW.parent
sys.dont_write_bytecode = True
sys.path.insert(0, str(FLOW))
import reports  # noqa: E402

NETLIST = ROOT / "build" / "ctrl" / "jamrel_ctrl.v"
CORNERS = ("slow", "fast")
# The machine's cores are shared with the analog simulations.
CORES = 2


class FlowError(Exception):
    """A step of the flow that failed or could not start."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"${name} is not set")
    return value


def orfs(work, log, *targets, **variables):
    command = ["make", "-f", str(pathlib.Path(environment("FLOW_HOME")) / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={CORES}",
               *targets]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT,
                                env=dict(os.environ, **variables))
    if result.returncode:
        raise FlowError(f"make {' '.join(targets)} stopped with status {result.returncode}, see {log}")


def main():
    if not NETLIST.exists():
        raise FlowError(f"no {NETLIST.relative_to(ROOT)}: run make ctrl first")
    work = pathlib.Path(environment("SIGNOFF_DIR")).resolve() / "orfs"
    environment("PDK_ROOT")

    # Flow from a clean work folder
    # make is incremental, so results left by an earlier run would stand in for new ones.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    orfs(work, work / "flow.log", "finish")

    logs = work / "logs" / "sky130hd" / "jamrel_ctrl" / "base"
    figures = {"route_violations": reports.route_violations(reports.read(logs / "5_2_route.log"))}

    # Slacks, one corner at a time
    for corner in CORNERS:
        log = work / f"slacks_{corner}.log"
        orfs(work, log, "run", f"RUN_SCRIPT={FLOW / 'slacks.tcl'}",
             f"RUN_LOG_NAME_STEM=slacks_{corner}", JAMREL_CORNER=corner)
        setup, hold = reports.worst_slacks(reports.read(log))
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, reports.ReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
