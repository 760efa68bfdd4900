# ==============================================================================
# flow.py : routed register's timing, gate-level run and power
# ==============================================================================

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alder import runlog                                      # noqa: E402

PERIOD_NS = 384.615
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
REPORT_KEYS = ("endpoints", "setup_slack_ns", "hold_slack_ns", "unrouted_nets",
               "antenna_nets")
REPORT_LINE = re.compile(r"^alder_flow (\w+) (\w+) (\S+)$", re.M)

CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
GATE_BENCH = "tb/alder_digital_gate_tb.sv"
GATE_TOP = "alder_digital_gate_tb"
VCD_SCOPE = "alder_digital_gate_tb/dut"
CODES = 1024
GATE_SUMMARY = re.compile(
    r"^alder_digital gate bench: (\d+) conversions, (\d+) checks, (\d+) failed$", re.M)

# Icarus 12 leaves the kit's flip-flops at x, because it does not drive the
# delayed clock and data of their timing checks.
ICARUS_MAJOR = 13
ICARUS_VERSION = re.compile(r"^Icarus Verilog version (\d+)\.", re.M)

POWER_KEYS = ("annotated_pins", "unannotated_pins", "internal_w", "switching_w",
              "leakage_w", "total_w")
POWER_LINE = re.compile(r"^alder_power (\w+) (\w+) (\S+)$", re.M)


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def keyed_values(lines, corner, keys, what):
    """{key: value} of (corner, key, value) report lines, each key of KEYS
    exactly once and every line of CORNER."""
    found = {}
    for name, key, value in lines:
        if name != corner:
            raise FlowError(f"{what} holds a line of corner {name}")
        if key not in keys or key in found:
            raise FlowError(f"{what}: unexpected or repeated {key}")
        try:
            found[key] = float(value)
        except ValueError as error:
            raise FlowError(f"{what}: {key} is '{value}'") from error
    missing = [key for key in keys if key not in found]
    if missing:
        raise FlowError(f"{what} lacks {', '.join(missing)}")
    return found


def corner_report(log, corner):
    """Slack and routing counts that report.tcl printed for one corner."""
    found = keyed_values(REPORT_LINE.findall(log), corner, REPORT_KEYS, f"{corner} report")
    if found["endpoints"] < 1:
        raise FlowError(f"{corner} report has no timing endpoints")
    for key in ("setup_slack_ns", "hold_slack_ns"):
        if not math.isfinite(found[key]) or abs(found[key]) > PERIOD_NS:
            raise FlowError(f"{corner} {key} of {found[key]} is not a constrained path")
    return found


def route_drc_errors(metrics_text):
    """Detailed-route DRC count from the flow's route metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError("route metrics are not JSON") from error
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"route metrics give no DRC count ({value!r})")
    return value


def violations(drc_errors, reports):
    return drc_errors + max(int(report["unrouted_nets"]) for report in reports) \
        + max(int(report["antenna_nets"]) for report in reports)


def gate_level_failures(log):
    """Failed checks of the gate-level run, from its summary line."""
    return runlog.sequence_failures(GATE_SUMMARY, log, "gate-level run", CODES, FlowError)


def power_report(log):
    """Power and VCD annotation that power.tcl printed at the typical corner."""
    found = keyed_values(POWER_LINE.findall(log), "typ", POWER_KEYS, "power report")
    if found["annotated_pins"] < 1 or found["unannotated_pins"] != 0:
        raise FlowError(f"VCD annotated {found['annotated_pins']:.0f} pins and left "
                        f"{found['unannotated_pins']:.0f} without activity")
    parts = [found[key] for key in ("internal_w", "switching_w", "leakage_w")]
    total = found["total_w"]
    if not all(math.isfinite(value) and value >= 0 for value in parts + [total]):
        raise FlowError("power report holds a negative or non-finite power")
    if total <= 0 or abs(sum(parts) - total) > 1e-3 * total:
        raise FlowError(f"power report total {total} is not the sum of its parts")
    return found


# ------------------------------------------------------------------------------
# Flow and timing runs
# ------------------------------------------------------------------------------

def run(command, log_path, cwd, environment=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT,
                                env=environment, timeout=3600)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited {result.returncode}, see {log_path}")
    return log_path.read_text()


def icarus_major(text):
    """Major version from the first line of iverilog -V."""
    match = ICARUS_VERSION.search(text)
    if not match:
        raise FlowError("iverilog -V printed no version")
    return int(match.group(1))


# Icarus prints a 'sorry' for every conditional edge path in the kit's specify
# blocks and then ignores them. Their delays are all zero, so nothing is lost.
def gate_level_run(work, netlist, models, vcd):
    version = run(["iverilog", "-V"], work / "iverilog_version.log", work)
    if icarus_major(version) < ICARUS_MAJOR:
        raise FlowError(f"the iverilog first on PATH is older than {ICARUS_MAJOR}, "
                        "which leaves the kit's flip-flops at x")
    image = work / "alder_digital_gate_tb.vvp"
    sources = [str(models / name) for name in CELL_MODELS] + [str(netlist),
                                                               str(ROOT / GATE_BENCH)]
    run(["iverilog", "-g2012", "-s", GATE_TOP, "-o", str(image)] + sources,
        work / "gate_build.log", work)
    return run(["vvp", "-n", str(image), f"+vcd={vcd}"], work / "gate_bench.log", work)


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not directory or not flow_home or not pdk_root:
        print("SIGNOFF_DIR, FLOW_HOME and PDK_ROOT must be set", file=sys.stderr)
        return 1
    work = Path(directory)
    work.mkdir(parents=True, exist_ok=True)
    orfs = work / "orfs"
    results = orfs / "results" / "ihp-sg13g2" / "alder_digital" / "base"
    logs = orfs / "logs" / "ihp-sg13g2" / "alder_digital" / "base"
    platform = Path(flow_home) / "platforms" / "ihp-sg13g2" / "lib"
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    vcd = work / "alder_digital_gate.vcd"

    try:
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
             f"WORK_HOME={orfs}", "NUM_CORES=2"], work / "orfs.log", work)
        drc_errors = route_drc_errors((logs / "5_2_route.json").read_text())

        reports = []
        for corner, liberty in LIBERTY.items():
            environment = dict(os.environ, ALDER_CORNER=corner,
                               ALDER_ODB=str(results / "6_final.odb"),
                               ALDER_SPEF=str(results / "6_final.spef"),
                               ALDER_SDC=str(ROOT / "flow" / "alder_digital.sdc"),
                               ALDER_LIB=str(platform / liberty))
            log = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                       str(ROOT / "flow" / "report.tcl")],
                      work / f"report_{corner}.log", work, environment)
            reports.append(corner_report(log, corner))

        gate = gate_level_failures(gate_level_run(work, results / "6_final.v", models, vcd))

        environment = dict(os.environ, ALDER_ODB=str(results / "6_final.odb"),
                           ALDER_SPEF=str(results / "6_final.spef"),
                           ALDER_SDC=str(ROOT / "flow" / "alder_digital.sdc"),
                           ALDER_LIB=str(platform / TYPICAL_LIBERTY),
                           ALDER_VCD=str(vcd), ALDER_VCD_SCOPE=VCD_SCOPE)
        power = power_report(run(["openroad", "-no_init", "-no_splash", "-threads", "1",
                                  "-exit", str(ROOT / "flow" / "power.tcl")],
                                 work / "power_typ.log", work, environment))
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow bench error: {error}", file=sys.stderr)
        return 1

    slow, fast = reports
    print("routed register and trim decoder: OpenROAD flow on sg13g2_stdcell, 5% derate (layout)")
    print(f"violations = {violations(drc_errors, reports)}")
    print(f"setup_slack_slow_ns = {slow['setup_slack_ns']:.4f}")
    print(f"hold_slack_slow_ns = {slow['hold_slack_ns']:.4f}")
    print(f"setup_slack_fast_ns = {fast['setup_slack_ns']:.4f}")
    print(f"hold_slack_fast_ns = {fast['hold_slack_ns']:.4f}")
    print("gate-level run: Icarus, routed netlist with the kit's zero-delay cell models, "
          "1024 codes (layout)")
    print(f"gate_level_failures = {gate}")
    print("logic power: OpenROAD report_power at the typical Liberty, routed netlist and "
          "SPEF, activity of the gate-level run at 2.6 MHz (layout)")
    print(f"logic_power_uw = {power['total_w'] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
