#!/usr/bin/env python3
# ---------------------------------------------------------------
# flow.py   stock ORFS flow of the logic, slack and violations
# ---------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PLATFORM = "ihp-sg13g2"
DESIGN   = "thurs_logic"
VARIANT  = "base"
THREADS  = 2
CORNERS  = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def run(command, folder, log, environment):
    with open(folder / log, "w") as handle:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {folder / log}")


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def worst_slack(report):
    text = read_text(report)
    slacks = []
    for check in ("max", "min"):
        found = re.findall(rf"^worst slack {check} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{report}: no single worst {check} slack")
        slacks.append(float(found[0]))
    return min(slacks)


# Detailed routing writes one block for each violation it leaves
def route_violations(reports):
    return len(re.findall(r"^violation type", read_text(reports / "5_route_drc.rpt"), re.MULTILINE))


def antenna_violations(logs):
    found = re.findall(r"ANT-0002\] Found (\d+) net violations", read_text(logs / "5_2_route.log"))
    if not found:
        raise FlowError(f"{logs / '5_2_route.log'}: no antenna check")
    return int(found[-1])


def main():
    flow_home = os.environ.get("FLOW_HOME")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT

    environment = dict(os.environ, NUM_CORES=str(THREADS), THURS_ROOT=str(ROOT),
                       THURS_SDC=str(ROOT / "flow" / "constraint.sdc"),
                       RESULTS_DIR=str(results), REPORTS_DIR=str(reports))
    slacks = {}
    try:
        if not flow_home:
            raise FlowError("FLOW_HOME is not set")

        # The flow runs from the run folder, so files that it writes into its
        # working directory stay out of the repository and out of FLOW_HOME.
        run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
             f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", f"THURS_ROOT={ROOT}", "finish"],
            folder, "flow.log", environment)

        for corner, library in CORNERS.items():
            corner_environment = dict(environment, THURS_CORNER=corner,
                                      THURS_CORNER_LIB=f"{flow_home}/platforms/{PLATFORM}/lib/{library}")
            run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
                 str(ROOT / "flow" / "final_timing.tcl")], folder, f"timing_{corner}.log", corner_environment)
            slacks[corner] = worst_slack(reports / f"final_{corner}.rpt")

        violations = route_violations(reports) + antenna_violations(logs)
    except (FlowError, OSError, ValueError) as problem:
        print(f"flow bench failed: {problem}", file=sys.stderr)
        return 1

    print(f"slack_slow_ns = {slacks['slow']:.3f}")
    print(f"slack_fast_ns = {slacks['fast']:.3f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
