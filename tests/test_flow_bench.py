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


def case(name):
    return (CASES / name).read_text()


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
# Gate-level run
# ------------------------------------------------------------------------------

def gate_summary(conversions=1026, checks=84143, failed=0):
    return (f"alder_digital gate bench: {conversions} conversions, {checks} checks, "
            f"{failed} failed\n")


def test_clean_gate_level_run_has_no_failures():
    assert flow.gate_level_failures(case("gate_bench_pass.log")) == 0


def test_multiplexed_dout_glitch_is_counted():
    assert flow.gate_level_failures(case("gate_bench_mux_glitch.log")) == 1017


@pytest.mark.parametrize("log", [
    "",
    "FAIL timing at edge 16: DOUT changed 2 times\n",
    gate_summary().replace(" 0 failed", " failed"),
    gate_summary() * 2,
    gate_summary(conversions=12, checks=900),
    gate_summary(checks=0),
    "FAIL result at edge 28: code 511 read 0\n" + gate_summary(),
    gate_summary(failed=3),
    case("gate_bench_mux_glitch.log").split("alder_digital gate bench")[0],
])
def test_bad_gate_level_summary_fails(log):
    with pytest.raises(flow.FlowError):
        flow.gate_level_failures(log)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def power(internal="4e-06", switching="1e-06", leakage="3e-07", total="5.3e-06",
          annotated="873", unannotated="0", corner="typ"):
    return (f"alder_power {corner} annotated_pins {annotated}\n"
            f"alder_power {corner} unannotated_pins {unannotated}\n"
            f"alder_power {corner} internal_w {internal}\n"
            f"alder_power {corner} switching_w {switching}\n"
            f"alder_power {corner} leakage_w {leakage}\n"
            f"alder_power {corner} total_w {total}\n")


def test_routed_power_is_read():
    found = flow.power_report(case("flow_power_typ.log"))
    assert found["total_w"] == pytest.approx(5.4643e-6, rel=1e-4)
    assert found["internal_w"] == pytest.approx(4.3354e-6, rel=1e-4)
    assert found["switching_w"] == pytest.approx(8.2851e-7, rel=1e-4)
    assert found["leakage_w"] == pytest.approx(3.0039e-7, rel=1e-4)
    assert found["annotated_pins"] == 873


def test_power_parts_are_not_swapped():
    found = flow.power_report(power(internal="1e-06", leakage="4e-06", total="6e-06"))
    assert found["internal_w"] == 1e-6
    assert found["leakage_w"] == 4e-6


@pytest.mark.parametrize("log", [
    "",
    case("flow_report_slow.log"),
    case("flow_power_typ.log").replace("alder_power typ total_w", "alder_power typ tot"),
    power().replace("alder_power typ leakage_w 3e-07\n", ""),
    power(total="nan"),
    power(total="abc"),
    power(switching="-1e-06", total="3.3e-06"),
    power(total="1.06e-05"),
    power(total="0", internal="0", switching="0", leakage="0"),
    power(annotated="none"),
    power(annotated="0"),
    power(unannotated="12"),
    power() + "alder_power typ total_w 5.3e-06\n",
    power(corner="slow"),
])
def test_bad_power_report_fails(log):
    with pytest.raises(flow.FlowError):
        flow.power_report(log)


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def fake_flow(power_log, icarus="Icarus Verilog version 13.0 (stable) (v13_0)\n"):
    """A stand-in for run() that answers each step of main() with a stored log."""
    def fake_run(command, log_path, cwd, environment=None):
        if command == ["iverilog", "-V"]:
            return icarus
        if command[0] == "make":
            logs = Path(cwd) / "orfs" / "logs" / "ihp-sg13g2" / "alder_digital" / "base"
            logs.mkdir(parents=True)
            (logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0}')
            return ""
        if command[-1].endswith("report.tcl"):
            corner = environment["ALDER_CORNER"]
            return report(corner=corner, setup="130.9" if corner == "slow" else "131.4",
                          hold="0.36" if corner == "slow" else "0.09")
        if command[0] == "iverilog":
            return ""
        if command[0] == "vvp":
            return case("gate_bench_pass.log")
        if command[-1].endswith("power.tcl"):
            return power_log
        raise AssertionError(f"unexpected command {command}")
    return fake_run


def test_figures_are_printed(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs_home"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setattr(flow, "run", fake_flow(case("flow_power_typ.log")))
    assert flow.main() == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert lines == ["violations = 0",
                     "setup_slack_slow_ns = 130.9000", "hold_slack_slow_ns = 0.3600",
                     "setup_slack_fast_ns = 131.4000", "hold_slack_fast_ns = 0.0900",
                     "gate_level_failures = 0", "logic_power_uw = 5.464"]


def test_old_icarus_exits_nonzero(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs_home"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setattr(flow, "run", fake_flow(case("flow_power_typ.log"),
                                               "Icarus Verilog version 12.0 (stable) ()\n"))
    assert flow.main() != 0
    assert "gate_level_failures" not in capsys.readouterr().out


def test_missing_power_section_exits_nonzero(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs_home"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setattr(flow, "run", fake_flow("Annotated 873 pin activities.\n"))
    assert flow.main() != 0
    assert "=" not in capsys.readouterr().out


def test_missing_kit_exits_nonzero(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs_home"))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert flow.main() != 0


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


# ------------------------------------------------------------------------------
# Icarus version
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, major", [
    ("Icarus Verilog version 13.0 (stable) (v13_0)\n", 13),
    ("Icarus Verilog version 12.0 (stable) ()\n", 12),
])
def test_icarus_version_is_read(text, major):
    assert flow.icarus_major(text) == major


@pytest.mark.parametrize("text", ["", "iverilog: command not found\n", "Icarus Verilog version x\n"])
def test_missing_icarus_version_fails(text):
    with pytest.raises(flow.FlowError):
        flow.icarus_major(text)
