import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
DESIGN = "ihp-sg13g2/pipit_ctrl/base"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORES = 2
FLOW_TIMEOUT_S = 900
TIMING_TIMEOUT_S = 120


class FlowError(Exception):
    pass


def number(text):
    value = float(text)
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{text} is not a usable time")
    return value


def one(pattern, text, what):
    matches = re.findall(pattern, text, re.MULTILINE)
    if len(matches) != 1:
        raise FlowError(f"expected one {what}, found {len(matches)}")
    return matches[0]


def corner_timing(text):
    """Clock period and worst setup and hold slack of one corner's timing log, in ns."""
    try:
        return {
            "period": number(one(r"^period (\S+)\s*$", text, "clock period")),
            "setup": number(one(r"^worst slack max (\S+)\s*$", text, "worst setup slack")),
            "hold": number(one(r"^worst slack min (\S+)\s*$", text, "worst hold slack")),
        }
    except ValueError as error:
        raise FlowError(f"unreadable timing log: {error}")


def route_violations(report, log):
    """Violations left by the detailed router, from its report and its last count in the log."""
    listed = len(re.findall(r"(?m)^violation type:", report))
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    if int(counts[-1]) != listed:
        raise FlowError(f"the router's log ends at {counts[-1]} violations, its report lists {listed}")
    return listed


def figures(timings, report, log):
    """Figures over every corner: each slack the worst of its corners."""
    if set(timings) != set(LIBERTY):
        raise FlowError(f"timing for {sorted(timings)}, expected {sorted(LIBERTY)}")
    corners = {name: corner_timing(text) for name, text in timings.items()}
    periods = {values["period"] for values in corners.values()}
    if len(periods) != 1:
        raise FlowError(f"the corners read different periods: {sorted(periods)}")
    return {
        "period_ns": periods.pop(),
        "drc_violations": route_violations(report, log),
        "setup_slack_ns": min(values["setup"] for values in corners.values()),
        "hold_slack_ns": min(values["hold"] for values in corners.values()),
    }


def tool(name):
    if shutil.which(name) is None:
        raise FlowError(f"{name} is not installed")


def run(command, folder, log_name, timeout, environment=None):
    log = folder / log_name
    try:
        with log.open("w") as output:
            result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=timeout, env=environment)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{log_name}: no end after {timeout} s")
    if result.returncode != 0:
        raise FlowError(f"{log_name}: {command[0]} exited with {result.returncode}")
    return log.read_text()


def read(path):
    if not path.is_file():
        raise FlowError(f"no {path}")
    return path.read_text()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    try:
        for name in ("make", "yosys", "openroad"):
            tool(name)
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no ORFS flow at {flow_home}")

        # A run by hand starts afresh, because the flow does not track its configuration.
        for stage in ("logs", "objects", "reports", "results"):
            shutil.rmtree(folder / stage, ignore_errors=True)
        folder.mkdir(parents=True, exist_ok=True)

        run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
             f"NUM_CORES={CORES}", "finish"], folder, "flow.log", FLOW_TIMEOUT_S)

        results = folder / "results" / DESIGN
        timings = {}
        for corner, liberty in LIBERTY.items():
            environment = dict(os.environ, TIMING_LIBERTY=str(flow_home / "platforms/ihp-sg13g2/lib" / liberty),
                               TIMING_RESULTS=str(results), TIMING_SDC=str(SDC))
            timings[corner] = run(["openroad", "-no_init", "-exit", "-threads", "1", str(TIMING)], folder,
                                  f"timing_{corner}.log", TIMING_TIMEOUT_S, environment)

        values = figures(timings, read(folder / "reports" / DESIGN / "5_route_drc.rpt"),
                         read(folder / "logs" / DESIGN / "5_2_route.log"))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"period_ns = {values['period_ns']:g}")
    print(f"drc_violations = {values['drc_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
