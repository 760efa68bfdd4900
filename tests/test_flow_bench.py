# ==============================================================================
# test_flow_bench.py : report parsing of the routed register
# ==============================================================================

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def report(corner="fast", setup="131.5", hold="0.25", unrouted="0", antenna="0"):
    return (f"alder_flow {corner} endpoints 69\n"
            f"alder_flow {corner} setup_slack_ns {setup}\n"
            f"alder_flow {corner} hold_slack_ns {hold}\n"
            f"alder_flow {corner} unrouted_nets {unrouted}\n"
            f"alder_flow {corner} antenna_nets {antenna}\n")


# ------------------------------------------------------------------------------
# Corner reports
# ------------------------------------------------------------------------------

def test_routed_report_is_read():
    found = flow.corner_report((CASES / "flow_report_slow.log").read_text(), "slow")
    assert found["setup_slack_ns"] == pytest.approx(129.7807)
    assert found["hold_slack_ns"] == pytest.approx(1.2065)
    assert found["unrouted_nets"] == 0


def test_setup_and_hold_are_not_swapped():
    found = flow.corner_report(report(setup="131.5", hold="-0.02"), "fast")
    assert found["setup_slack_ns"] == 131.5
    assert found["hold_slack_ns"] == -0.02


@pytest.mark.parametrize("log", [
    "",
    report().replace("alder_flow fast hold_slack_ns 0.25\n", ""),
    report(hold="INF"),
    report(setup="1e30"),
    report(setup="abc"),
    report() + "alder_flow fast setup_slack_ns 2.0\n",
    report().replace("endpoints 69", "endpoints 0"),
])
def test_bad_report_fails(log):
    with pytest.raises(flow.FlowError):
        flow.corner_report(log, "fast")


def test_report_of_other_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_report(report(corner="slow"), "fast")


# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

def test_drc_count_is_read():
    metrics = {"detailedroute__route__drc_errors__iter:0": 110,
               "detailedroute__route__drc_errors": 3}
    assert flow.route_drc_errors(json.dumps(metrics)) == 3


@pytest.mark.parametrize("text", ["", "{}", '{"detailedroute__route__drc_errors": "x"}'])
def test_missing_drc_count_fails(text):
    with pytest.raises(flow.FlowError):
        flow.route_drc_errors(text)


def test_violations_take_the_worse_corner_in_both_orders():
    quiet = flow.corner_report(report(unrouted="0", antenna="1"), "fast")
    noisy = flow.corner_report(report(unrouted="2", antenna="0"), "fast")
    assert flow.violations(4, [quiet, noisy]) == 7
    assert flow.violations(4, [noisy, quiet]) == 7
    assert flow.violations(0, [quiet, quiet]) == 1


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def test_missing_run_folder_exits_nonzero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main() != 0


def test_failing_flow_exits_nonzero(monkeypatch, tmp_path, capsys):
    def failing_make(*args, **kwargs):
        raise flow.FlowError("make exited 2")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    monkeypatch.setattr(flow, "run", failing_make)
    assert flow.main() != 0
    assert "=" not in capsys.readouterr().out
