import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))
import reports  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return reports.read(CASES / name)


def report(paths, unit="1ns"):
    """A report_checks report of (type, slack) paths with report_worst_slack after it."""
    lines = [f" time {unit}", " capacitance 1pF"]
    for number, (kind, slack) in enumerate(paths):
        verdict = "VIOLATED" if slack < 0 else "MET"
        lines += [f"Startpoint: _{number}_ (rising edge-triggered flip-flop clocked by clk_logic)",
                  "Path Group: clk_logic", f"Path Type: {kind}", "",
                  f"  {slack:10.4f}   slack ({verdict})", "", ""]
    for kind in ("max", "min"):
        lines.append(f"worst slack {kind} {min(s for k, s in paths if k == kind):.4f}")
    return "\n".join(lines) + "\n"


# slacks
def test_slacks_of_a_routed_run():
    assert reports.worst_slacks(case("flow_slacks_fast.txt")) == pytest.approx((19.8079, 0.19), abs=1e-9)


def test_violated_hold_keeps_its_sign_and_unit():
    setup, hold = reports.worst_slacks(case("flow_slacks_violated.txt"))
    assert hold == pytest.approx(-0.12, abs=1e-9)
    assert setup == pytest.approx(19.8079, abs=1e-9)


def test_picoseconds_read_as_nanoseconds():
    text = report([("max", 150000.0), ("min", -120.0)], unit="1ps")
    assert reports.worst_slacks(text) == pytest.approx((150.0, -0.12), abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_in_either_order(order):
    paths = [("min", 0.3), ("min", -0.05), ("max", 5.0), ("max", 19.5)]
    assert reports.worst_slacks(report(paths[::order])) == pytest.approx((5.0, -0.05), abs=1e-9)


# route violations
def test_final_count_of_a_routed_run():
    assert reports.route_violations(case("flow_route.log")) == 0


def test_later_rounds_and_antennas_count():
    text = case("flow_route.log") + ("[INFO DRT-0199]   Number of violations = 3.\n"
                                     "[INFO ANT-0002] Found 2 net violations.\n")
    assert reports.route_violations(text) == 5


# missing, cut short or garbled
SLACKS = (reports.worst_slacks, "flow_slacks_fast.txt")
ROUTE = (reports.route_violations, "flow_route.log")


def test_missing_report_fails():
    with pytest.raises(reports.ReportError):
        reports.read(CASES / "no_such_report.txt")


@pytest.mark.parametrize("reader, name", [
    (reports.worst_slacks, "flow_slacks_truncated.txt"),
    (reports.route_violations, "flow_route_truncated.log"),
])
def test_report_cut_short_fails(reader, name):
    with pytest.raises(reports.ReportError):
        reader(case(name))


@pytest.mark.parametrize("reader, name, old, new", [
    (*SLACKS, "0.1900   slack (MET)", "0.19#0   slack (MET)"),
    (*SLACKS, "0.1900   slack (MET)", "-0.0000   slack (VIOLATED)"),
    (*SLACKS, "worst slack min 0.1900", "worst slack min 0.2083"),
    (*SLACKS, "worst slack max 19.8079\n", ""),
    (*SLACKS, " time 1ns", " time 1fs"),
    (*SLACKS, "Path Type: min", "Path Type: hold"),
    (*ROUTE, "Number of violations = 0.", "Number of violations = ?."),
    (*ROUTE, "Found 0 net violations.", "Found O net violations."),
])
def test_garbled_report_fails(reader, name, old, new):
    # Only the last occurrence, which the readers take as final
    start, found, end = case(name).rpartition(old)
    assert found
    with pytest.raises(reports.ReportError):
        reader(start + new + end)


def test_report_without_paths_fails():
    with pytest.raises(reports.ReportError):
        reports.worst_slacks(" time 1ns\nNo paths found.\nworst slack max INF\nworst slack min INF\n")


def test_report_without_hold_path_fails():
    text = report([("max", 5.0), ("min", 1.0)])
    text = text[:text.index("Startpoint: _1_")] + "worst slack min 1.0000\n"
    with pytest.raises(reports.ReportError):
        reports.worst_slacks(text)
