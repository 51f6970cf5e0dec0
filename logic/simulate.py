#!/usr/bin/env python3
# Icarus run of a trim search testbench

import os
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def last_figure(text, name):
    """Count printed as the last figure of a log, under the given name."""
    figures = [FIGURE.match(line) for line in text.splitlines()]
    figures = [match for match in figures if match]
    if not figures:
        raise ValueError(f"no figure in the log, {name} expected")
    last_name, value = figures[-1].groups()
    if last_name != name:
        raise ValueError(f"last figure is {last_name}, {name} expected")
    if not value.isdigit():
        raise ValueError(f"{name} is '{value}', not a count")
    return int(value)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: logic/simulate.py BENCH FIGURE")
    bench, figure = sys.argv[1:]
    out = Path(os.environ["SIGNOFF_DIR"])
    compiled = out / f"{bench}.vvp"

    # compile the logic from source, so that a patched copy is what runs
    print(f"compiling rtl/trim_sar.sv with logic/{bench}.sv", flush=True)
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", bench, "-o", str(compiled),
                            "rtl/trim_sar.sv", f"logic/{bench}.sv"])
    if build.returncode != 0:
        sys.exit(f"iverilog stopped with status {build.returncode}")

    # run, keeping the log beside the compiled bench
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    (out / f"{bench}.log").write_text(run.stdout + run.stderr)
    print(run.stdout, end="", flush=True)
    if run.returncode != 0:
        sys.exit(f"vvp stopped with status {run.returncode}: {run.stderr.strip()}")

    # stop unless the bench reached its last figure
    try:
        last_figure(run.stdout, figure)
    except ValueError as error:
        sys.exit(f"{bench}: {error}")


if __name__ == "__main__":
    main()
