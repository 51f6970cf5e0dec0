"""The layout scripts' shared helpers load the kit's PCells when several drawings start at once."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


def _has_kit():
    if not os.environ.get("PDK_ROOT"):
        return False
    return subprocess.run([PYTHON, "-c", "import klayout.db"], capture_output=True).returncode == 0


def test_pcells_load_in_drawings_started_together():
    # the kit's PCell library writes and removes one preprocessed file per PCell under the same name
    # in the temporary folder; the helpers give each drawing a folder of its own, without which
    # drawings started side by side removed each other's file
    if not _has_kit():
        pytest.fail("PDK_ROOT or the klayout module is missing, so the drawing helpers cannot load")
    command = [PYTHON, "-c", "import sys; sys.path.insert(0, 'layout'); import draw"]
    for _ in range(3):
        runs = [subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
                for _ in range(4)]
        for run in runs:
            output, _ = run.communicate(timeout=300)
            assert run.returncode == 0, output[-2000:]
