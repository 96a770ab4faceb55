#!/usr/bin/env python3
# ============================================================================
# run_flow.py    health test through the stock OpenROAD flow
# ============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
CORES = "2"
PLATFORM = "ihp-sg13g2"
DESIGN = "tomet_health"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, env, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        fail(f"'{name}' not read from the timing report")
    try:
        return float(found[0])
    except ValueError:
        fail(f"'{name}' in the timing report is {found[0]}, not a number")


def main():
    if "FLOW_HOME" not in os.environ:
        fail("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    work = Path(os.environ.get("SIGNOFF_DIR", FLOW.parent / "build")) / "orfs"
    work.mkdir(parents=True, exist_ok=True)

    # Yosys's ABC can hang on a long TMPDIR.
    env = dict(os.environ, WORK_HOME=str(work), NUM_CORES=CORES, TMPDIR="/tmp")

    # ---- stock flow ----
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}"],
        env, work / "make.log")

    # ---- derated timing and checks ----
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    platform = flow_home / "platforms" / PLATFORM
    env.update(
        RESULTS_DIR=str(results),
        HEALTH_SDC=str(FLOW / "tomet_health.sdc"),
        SLOW_LIB_FILES=str(platform / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"),
        FAST_LIB_FILES=str(platform / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"),
    )
    report = run(["openroad", "-exit", "-no_init", "-threads", CORES, str(FLOW / "report.tcl")],
                 env, reports / "tomet_report.log")

    # ---- routing violations ----
    metrics = logs / "5_2_route.json"
    if not metrics.is_file():
        fail(f"no {metrics}")
    try:
        drc = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (KeyError, ValueError):
        fail(f"no routing DRC count in {metrics}")

    # ---- figures ----
    setup = [figure(report, f"slack setup {corner}") for corner in ("slow", "fast")]
    hold = [figure(report, f"slack hold {corner}") for corner in ("slow", "fast")]
    checks = [figure(report, f"violations {kind}") for kind in ("slew", "capacitance", "fanout", "antenna")]
    area = figure(report, "area cells")

    print(f"drc_violations = {int(drc)}")
    print(f"electrical_violations = {int(sum(checks[:3]))}")
    print(f"antenna_violations = {int(checks[3])}")
    print(f"violations = {int(drc + sum(checks))}")
    print(f"setup_slack_ns = {min(setup):.3f}")
    print(f"hold_slack_ns = {min(hold):.3f}")
    print(f"area_um2 = {area:.1f}")


if __name__ == "__main__":
    main()
