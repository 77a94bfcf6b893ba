#!/usr/bin/env python3
# ==============================================================================
# run.py -- stock OpenROAD flow on the calibration logic
# ==============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

WORK = Path("build/flow")
CONFIG = Path("flow/config.mk")
RTL = Path("rtl/nevtal_cal.sv")
STAGE = "ihp-sg13g2/nevtal_cal/base"
CORES = 2


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report reading
# ------------------------------------------------------------------------------
def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def last_number(path, pattern):
    found = re.findall(pattern, read(path), re.M)
    if not found:
        raise FlowError(f"no line matching '{pattern}' in {path}")
    return float(found[-1])


def metric(metrics, name):
    if name not in metrics:
        raise FlowError(f"metric {name} missing from the final report")
    return float(metrics[name])


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the stock flow")
    for path in (CONFIG, RTL):
        if not path.is_file():
            raise FlowError(f"missing {path}; run from the project root")

    # Earlier results go first, so that no report can outlive its run.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # KLayout keeps its settings under HOME, so it gets one in the run folder.
    # A calling make's flags would reach the flow's own make.
    home = work / "home"
    home.mkdir(exist_ok=True)
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment |= {"HOME": str(home.resolve()), "NUM_CORES": str(CORES)}

    command = ["make", f"--file={flow_home}/Makefile",
               f"DESIGN_CONFIG={CONFIG.resolve()}", f"WORK_HOME={work.resolve()}",
               f"NUM_CORES={CORES}", "finish"]
    log = work / "flow.log"
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=work, env=environment, stdin=subprocess.DEVNULL,
                              stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        first = re.search(r"^.*\bERROR\b.*$", log.read_text(errors="replace"), re.M)
        cause = f" ({first[0].strip()})" if first else ""
        raise FlowError(f"the flow exited with {done.returncode}{cause}; see {log}")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(work):
    logs, reports = work / "logs" / STAGE, work / "reports" / STAGE
    results = work / "results" / STAGE
    for built in ("6_final.odb", "6_final.gds"):
        if not (results / built).is_file():
            raise FlowError(f"the flow left no {results / built}")

    # Violations are summed from the detailed router's DRC count after its
    # last iteration and the antenna check after it (route log, with the
    # router's marker file present), and from the final report's max slew,
    # max fanout, max capacitance, setup and hold violation counts.
    route_log = logs / "5_2_route.log"
    read(reports / "5_route_drc.rpt")
    read(reports / "drt_antennas.log")
    violations = last_number(route_log, r"DRT-0199\]\s+Number of violations = (\d+)")
    violations += last_number(route_log, r"ANT-0002\] Found (\d+) net violations")
    final = reports / "6_finish.rpt"
    for kind in ("max slew", "max fanout", "max cap", "setup", "hold"):
        violations += last_number(final, rf"^{kind} violation count (\d+)")

    # Worst setup (and recovery) or hold (and removal) slack of each corner,
    # with the SDC's derate, on the final parasitics
    slack = {}
    text = read(reports / "6_corner_slack.rpt")
    for corner in ("slow", "fast"):
        found = re.findall(rf"^{corner}\s+(setup|hold)\s+(\S+)", text, re.M)
        if sorted(check for check, _ in found) != ["hold", "setup"]:
            raise FlowError(f"corner {corner} incomplete in 6_corner_slack.rpt")
        slack[corner] = min(float(value) for _, value in found)

    # The area is the routed die's (core, power ring and margin), not the
    # cells'. The cell count leaves out fill.
    metrics = json.loads(read(logs / "6_report.json"))
    area = metric(metrics, "finish__design__die__area")
    cells = metric(metrics, "finish__design__instance__count__stdcell")

    return [("violations", f"{violations:.0f}"),
            ("slack_slow_ns", f"{slack['slow']:.4f}"),
            ("slack_fast_ns", f"{slack['fast']:.4f}"),
            ("area_um2", f"{area:.1f}"),
            ("cells", f"{cells:.0f}")]


def main():
    try:
        run_flow(WORK)
        lines = figures(WORK)
    except (FlowError, OSError, ValueError) as error:
        sys.exit(f"flow: {error}")
    for name, value in lines:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
