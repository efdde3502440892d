"""Figures that flow/run.py reads from the flow's reports."""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def case(name):
    return (CASES / name).read_text()


def corner_sections(text):
    """The report split into its paths at slow and at fast."""
    blocks = ["Startpoint:" + block for block in text.split("Startpoint:")[1:]]
    slow = "".join(block for block in blocks if "Corner: slow" in block)
    fast = "".join(block for block in blocks if "Corner: fast" in block)
    return slow, fast


def with_slack(block_text, corner, kind, value):
    """One path of the excerpt at a corner, with its slack replaced."""
    for block in ("Startpoint:" + b for b in block_text.split("Startpoint:")[1:]):
        if f"Corner: {corner}" in block and f"Path Type: {kind}" in block:
            status = "VIOLATED" if value < 0 else "MET"
            return re.sub(r"-?\d+\.\d+\s+slack \(\w+\)", f"{value:.4f}   slack ({status})", block)
    raise AssertionError("no such path in the excerpt")


# Known excerpt

def test_known_slacks():
    setup, hold = flow_run.worst_slacks(case("corners.rpt"))
    assert setup == pytest.approx(0.4533)
    assert hold == pytest.approx(0.1237)


def test_known_violations():
    counts = flow_run.route_violations(case("route.log"), case("finish.rpt"), case("drc.lyrdb"))
    assert counts == {"router": 0, "antenna": 0, "slew": 0, "fanout": 0, "capacitance": 0, "drc": 12}


def test_known_power():
    power = flow_run.corner_power(case("power.rpt"))
    assert power["slow"] == pytest.approx(7.7874e-06)
    assert power["fast"] == pytest.approx(1.1941e-05)


# Worst of two corners, in both orders

@pytest.mark.parametrize("fast_first", [False, True])
@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_corner(fast_first, worse):
    text = case("corners.rpt")
    other = "fast" if worse == "slow" else "slow"
    paths = {
        (worse, "max"): with_slack(text, worse, "max", -0.25),
        (other, "max"): with_slack(text, other, "max", 0.75),
        (worse, "min"): with_slack(text, worse, "min", 0.02),
        (other, "min"): with_slack(text, other, "min", 0.5),
    }
    order = ["fast", "slow"] if fast_first else ["slow", "fast"]
    report = "".join(paths[(corner, kind)] for corner in order for kind in ("max", "min"))
    assert flow_run.worst_slacks(report) == (pytest.approx(-0.25), pytest.approx(0.02))


@pytest.mark.parametrize("fast_first", [False, True])
def test_power_worst_corner_either_order(fast_first):
    text = case("power.rpt")
    sections = ["Corner: " + section for section in text.split("Corner: ")[1:]]
    report = "".join(reversed(sections)) if fast_first else "".join(sections)
    power = flow_run.corner_power(report)
    assert max(power, key=power.get) == "fast"


# Garbled or missing sections must fail

def test_missing_corner_fails():
    slow, fast = corner_sections(case("corners.rpt"))
    with pytest.raises(flow_run.ReportError, match="fast"):
        flow_run.worst_slacks(slow)
    with pytest.raises(flow_run.ReportError, match="slow"):
        flow_run.worst_slacks(fast)


def test_garbled_slack_fails():
    text = case("corners.rpt").replace("0.4533   slack (MET)", "0.45#3   slack (MET)", 1)
    with pytest.raises(flow_run.ReportError):
        flow_run.worst_slacks(text)


def test_slack_against_its_status_fails():
    text = case("corners.rpt").replace("0.4533   slack (MET)", "-0.4533   slack (MET)", 1)
    with pytest.raises(flow_run.ReportError):
        flow_run.worst_slacks(text)


def test_no_paths_fails():
    with pytest.raises(flow_run.ReportError):
        flow_run.worst_slacks("No paths found.\n")


def test_missing_router_count_fails():
    route = "\n".join(line for line in case("route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow_run.ReportError, match="router"):
        flow_run.route_violations(route, case("finish.rpt"), case("drc.lyrdb"))


def test_missing_electrical_count_fails():
    finish = case("finish.rpt").replace("max fanout violation count 0", "max fanout violation count")
    with pytest.raises(flow_run.ReportError, match="fanout"):
        flow_run.route_violations(case("route.log"), finish, case("drc.lyrdb"))


def test_truncated_drc_database_fails():
    database = case("drc.lyrdb")
    with pytest.raises(flow_run.ReportError):
        flow_run.route_violations(case("route.log"), case("finish.rpt"), database[: len(database) // 2])


def test_missing_power_corner_fails():
    text = case("power.rpt")
    with pytest.raises(flow_run.ReportError, match="fast"):
        flow_run.corner_power(text[: text.index("Corner: fast")])


def test_garbled_power_total_fails():
    text = case("power.rpt").replace("1.1941e-05 100.0%", "1.19x1e-05 100.0%")
    with pytest.raises(flow_run.ReportError, match="fast"):
        flow_run.corner_power(text)
