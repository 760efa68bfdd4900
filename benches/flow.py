# ==============================================================================
# flow.py : OpenROAD flow of the register and its routed timing
# ==============================================================================

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PERIOD_NS = 384.615
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
REPORT_KEYS = ("endpoints", "setup_slack_ns", "hold_slack_ns", "unrouted_nets",
               "antenna_nets")
REPORT_LINE = re.compile(r"^alder_flow (\w+) (\w+) (\S+)$", re.M)


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def corner_report(log, corner):
    """Slack and routing counts that report.tcl printed for one corner."""
    found = {}
    for name, key, value in REPORT_LINE.findall(log):
        if name != corner:
            raise FlowError(f"{corner} report holds a line of corner {name}")
        if key not in REPORT_KEYS or key in found:
            raise FlowError(f"{corner} report: unexpected or repeated {key}")
        try:
            found[key] = float(value)
        except ValueError as error:
            raise FlowError(f"{corner} report: {key} is '{value}'") from error
    missing = [key for key in REPORT_KEYS if key not in found]
    if missing:
        raise FlowError(f"{corner} report lacks {', '.join(missing)}")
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


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    flow_home = os.environ.get("FLOW_HOME")
    if not directory or not flow_home:
        print("SIGNOFF_DIR and FLOW_HOME must be set", file=sys.stderr)
        return 1
    work = Path(directory)
    work.mkdir(parents=True, exist_ok=True)
    orfs = work / "orfs"
    results = orfs / "results" / "ihp-sg13g2" / "alder_digital" / "base"
    logs = orfs / "logs" / "ihp-sg13g2" / "alder_digital" / "base"
    platform = Path(flow_home) / "platforms" / "ihp-sg13g2" / "lib"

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
    return 0


if __name__ == "__main__":
    sys.exit(main())
