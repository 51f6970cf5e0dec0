#!/usr/bin/env python3
# Trim search logic through the stock flow

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

PLATFORM = "ihp-sg13g2"

# Liberty of each corner, and the scale on the nominal extraction that stands in for its RC corner
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}

ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


def route_violations(metrics, unrouted):
    """Detailed-route DRC errors, antenna nets and unrouted nets, summed."""
    counts = []
    for key in ROUTE_METRICS:
        if key not in metrics:
            raise ValueError(f"route metrics have no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ValueError(f"{key} is {value!r}, not a count")
        counts.append(value)
    return sum(counts) + unrouted


def unrouted_nets(report):
    """Count of the 'unrouted nets N' line of a corner's log."""
    found = re.findall(r"^unrouted nets (\d+)\s*$", report, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} unrouted-net lines in the corner's log, one expected")
    return int(found[0])


def worst_slacks(report):
    """Setup and hold slack in ns from OpenSTA's report_worst_slack lines."""
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", report, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{len(found)} 'worst slack {kind}' lines, one expected")
        try:
            slacks[kind] = float(found[0])
        except ValueError:
            raise ValueError(f"worst slack {kind} is '{found[0]}'") from None
        # OpenSTA prints INF where no path of that kind is timed
        if not math.isfinite(slacks[kind]):
            raise ValueError(f"worst slack {kind} is '{found[0]}', no path timed")
    return slacks["max"], slacks["min"]


def worst_slack(report):
    """Worse of the setup and hold slack of one corner, in ns."""
    return min(worst_slacks(report))


def run_logged(command, log, **options):
    started = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        sys.exit(f"{command[0]} stopped with status {result.returncode}, log {log}")
    return time.monotonic() - started


def main():
    root = Path.cwd()
    flow_home = Path(os.environ["FLOW_HOME"])
    platform_dir = flow_home / "platforms" / PLATFORM
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # run the stock flow in a work folder of its own, two threads
    print(f"flow: rtl/trim_sar.sv through ORFS on {PLATFORM} in {work}", flush=True)
    seconds = run_logged(
        ["make", f"--file={flow_home}/Makefile", f"DESIGN_CONFIG={root}/logic/trim_sar.mk",
         f"PARCEL_ROOT={root}", "NUM_CORES=2"],
        work / "flow.log", cwd=work)
    print(f"flow: finished in {seconds:.0f} s", flush=True)

    results = work / "results" / PLATFORM / "trim_sar" / "base"
    logs = work / "logs" / PLATFORM / "trim_sar" / "base"
    metrics = json.loads((logs / "5_2_route.json").read_text())

    # time each corner alone, extracted at its own RC
    slack = {}
    unrouted = None
    for corner, (liberty, factor) in CORNERS.items():
        log = work / f"sta_{corner}.log"
        environment = dict(os.environ, FLOW_RESULTS=str(results), PARCEL_ROOT=str(root),
                           PLATFORM_DIR=str(platform_dir), CORNER_LIB=str(platform_dir / "lib" / liberty),
                           RC_FACTOR=str(factor), CORNER_SPEF=str(work / f"{corner}.spef"))
        run_logged(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "2",
                    str(root / "logic" / "sta_corner.tcl")], log, env=environment)
        report = log.read_text()
        setup, hold = worst_slacks(report)
        unrouted = unrouted_nets(report)
        slack[corner] = worst_slack(report)
        print(f"{corner} corner: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns, RC scaled by {factor}",
              flush=True)

    violations = route_violations(metrics, unrouted)
    print(f"route: {metrics[ROUTE_METRICS[0]]} DRC errors, {metrics[ROUTE_METRICS[1]]} antenna nets, "
          f"{unrouted} unrouted nets", flush=True)
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")


if __name__ == "__main__":
    main()
