#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.flow_report import (FlowReportError, cell_count, route_violations, worst_of,  # noqa: E402
                                 worst_pulse_width)

THREADS = 2
CORNERS = ["slow", "fast"]
MODES = ["normal", "test"]
TIMING_TIMEOUT = 600          # seconds; a report that never ends is a failure, not a pass
FLOW_INPUTS = ["rtl/sar_logic.sv", "flow/config.mk", "flow/constraint.sdc", "flow/strobe_drivers.tcl"]


def run(command, log, environ, timeout=None):
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=environ, cwd=ROOT,
                                    timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowReportError(f"{command[0]} ran past {timeout} s, see {log}") from None
    if result.returncode != 0:
        raise FlowReportError(f"{command[0]} exited with {result.returncode}, see {log}")


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    directory.mkdir(parents=True, exist_ok=True)
    environ = dict(os.environ)

    # FLOW
    # make runs the flow once and the converter simulates that run's netlist,
    # so this bench reports on the same run rather than making another.
    work = ROOT / "build" / "flow" / "orfs"
    results = work / "results" / "sky130hd" / "sar_logic" / "base"
    logs = work / "logs" / "sky130hd" / "sar_logic" / "base"
    final = results / "6_final.odb"
    if not final.is_file():
        raise FlowReportError(f"no routed design {final}; make all runs the flow")
    stale = [source for source in FLOW_INPUTS if (ROOT / source).stat().st_mtime > final.stat().st_mtime]
    if stale:
        raise FlowReportError(f"the routed design is older than {stale[0]}; make all runs the flow again")

    # Each corner and mode reads the committed SDC afresh on the routed design.
    environ.update(RESULTS=str(results), SDC=str(ROOT / "flow" / "constraint.sdc"))
    reports = []
    for corner in CORNERS:
        for mode in MODES:
            log = directory / f"timing_{corner}_{mode}.log"
            run(["openroad", "-exit", "-no_init", "-threads", str(THREADS), str(ROOT / "flow" / "final_timing.tcl")],
                log, dict(environ, CORNER=corner, TIMING_MODE=mode), timeout=TIMING_TIMEOUT)
            reports.append(log.read_text())
    slacks = worst_of(reports)
    pulse_width = worst_pulse_width(reports)

    violations = route_violations((logs / "5_2_route.log").read_text())
    cells = cell_count((logs / "6_report.log").read_text())
    print(f"setup_slack_ns = {slacks['setup']:.4f}")
    print(f"hold_slack_ns = {slacks['hold']:.4f}")
    print(f"pulse_width_slack_ns = {pulse_width:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells}")


if __name__ == "__main__":
    try:
        main()
    except (FlowReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
