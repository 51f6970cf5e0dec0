"""ngspice runs of the model benches"""

import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
WORKERS = 3
FAILURE = re.compile(r"\berror\b|timestep too small|singular matrix|no convergence", re.IGNORECASE)
LIBRARIES = re.compile(r"^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(_mismatch)?\s*$", re.IGNORECASE)
SEED = re.compile(r"\bseed\s*=\s*\d+", re.IGNORECASE)

_report_lock = threading.Lock()


class SimulationError(Exception):
    """A simulation did not run, or its log reports an error."""


def report(text):
    with _report_lock:
        print(f"[{os.environ.get('SIGNOFF_CORNER', 'local')}] {text}", file=sys.stderr, flush=True)


def environment():
    """The header, netlist and folder that signoff gives a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} not set")
    header, netlist, folder = (Path(os.environ[name]) for name in names[:3])
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path}: no such file")
    return header, netlist, folder, float(os.environ["SIGNOFF_TEMP"])


def top_level(root=ROOT):
    """The parcel subcircuit without its includes, since the cells come from signoff's netlist."""
    text = (root / "circuits" / "parcel.spice").read_text()
    lines = [line for line in text.splitlines() if not line.strip().lower().startswith(".include")]
    if not any(line.strip().lower().startswith(".subckt parcel ") for line in lines):
        raise SimulationError("circuits/parcel.spice holds no parcel subcircuit")
    return "\n".join(lines) + "\n"


def mismatch_header(text, seed):
    """The corner header with the kit's mismatch sections and a seed of its own."""
    lines, switched = [], 0
    for line in text.splitlines():
        found = LIBRARIES.match(line.strip())
        if found:
            line = f"{found.group(1)}{found.group(2)}_mismatch"
            switched += 1
        lines.append(line)
    if switched == 0:
        raise SimulationError("the header has no MOS, resistor, capacitor or HBT section to switch to mismatch")
    text = "\n".join(lines) + "\n"
    if SEED.search(text):
        return SEED.sub(f"seed={seed}", text, count=1)
    return text + f".option seed={seed}\n"


def printed(text, name):
    """Value that a log prints as 'name = value', exactly once."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"the log prints {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]} is not a number") from None


def read_operating_point(path):
    """Values of an ngspice ASCII rawfile of one operating point, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such result file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        names_at, values_at = lines.index("Variables:") + 1, lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: not an ASCII rawfile") from None
    if points != 1:
        raise MeasureError(f"{path}: holds {points} points, not one operating point")
    names = [line.split()[1] for line in lines[names_at:names_at + count] if len(line.split()) >= 2]
    tokens = " ".join(lines[values_at:]).split()
    if len(names) != count or len(tokens) != count + 1 or tokens[0] != "0":
        raise MeasureError(f"{path}: the rawfile lists {count} vectors but holds {len(tokens) - 1} values")
    try:
        values = [float(token) for token in tokens[1:]]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: a value is not finite")
    return dict(zip(names, values))


def simulate(folder, deck):
    """Write the deck into folder, run ngspice there, and return its log, which must report no error."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{folder.name}: ngspice exited with {result.returncode}")
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if failures:
        raise SimulationError(f"{folder.name}: {failures[0]}")
    report(f"{folder.name} done")
    return text


class Pool:
    """At most WORKERS simulations at once; wait() returns the logs and raises the first failure."""

    def __init__(self, workers=WORKERS):
        self.executor = ThreadPoolExecutor(max_workers=workers)

    def submit(self, folder, deck):
        return self.executor.submit(simulate, folder, deck)

    @staticmethod
    def wait(futures):
        errors, logs = [], []
        for future in futures:
            try:
                logs.append(future.result())
            except (SimulationError, OSError) as error:
                errors.append(error)
                logs.append(None)
        if errors:
            raise SimulationError("; ".join(str(error) for error in errors))
        return logs

    def close(self):
        self.executor.shutdown(wait=True, cancel_futures=True)


def compile_model(folder, root=ROOT):
    """Compile model/parcel.va with OpenVAF into folder and return the library's path."""
    target = folder / "parcel.osdi"
    result = subprocess.run(["openvaf", str(root / "model" / "parcel.va"), "-o", str(target)],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise SimulationError(f"openvaf could not compile model/parcel.va (log in {folder / 'openvaf.log'})")
    return target
