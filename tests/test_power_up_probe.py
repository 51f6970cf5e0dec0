"""Tests of the power-up bench's probe script with a stand-in for ngspice."""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = """* run at tt
.include cells.spice
Xdut v1 v2 0 parcel
Alogic [clock_d] [b4_d] tag_logic
.model tag_logic d_cosim simulation="ivlng" sim_args=["./cosim1"] delay=200n
.control
tran 50n 135u
.endc
.param istep=0.002
.end
"""


def run_probe(tmp_path, log):
    """Run benches/power_up_probe.sh in tmp_path with an ngspice that prints log."""
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\ncat \"$(dirname \"$0\")/log.txt\"\n")
    fake.chmod(0o755)
    (tools / "log.txt").write_text(log)
    (tmp_path / "run.sp").write_text(DECK)
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}")
    return subprocess.run(["sh", str(ROOT / "benches" / "power_up_probe.sh"), str(ROOT), "run.sp"],
                          cwd=tmp_path, env=environment, capture_output=True, text=True)


def test_probe_hands_back_its_figures(tmp_path):
    done = run_probe(tmp_path, "trim_code = 30\nprobe_code = 30\nprobe_delay = 1.43864E-05\nprobe_input = 0.002\n")
    assert done.returncode == 0, done.stdout + done.stderr
    result = (tmp_path / "probe_result.cir").read_text()
    assert "let probe_code = 30\n" in result
    assert "let probe_delay = 1.43864E-05\n" in result
    assert "let probe_input = 0.002\n" in result


def test_probe_copy_leaves_out_the_logic_and_the_control_section(tmp_path):
    run_probe(tmp_path, "probe_code = 30\nprobe_delay = 1e-05\nprobe_input = 5e-05\n")
    copy = (tmp_path / "probe.sp").read_text()
    assert "Alogic" not in copy and "d_cosim" not in copy and "tran 50n 135u" not in copy
    assert ".param istep=0.002" in copy and "Xdut v1 v2 0 parcel" in copy
    assert "alterparam code=12" in copy and "trim_code" in copy


@pytest.mark.parametrize("log", [
    "probe_code = 30\nprobe_input = 0.002\n",
    "probe_code = 30\nprobe_delay = 1e-05\nprobe_input = 0.002\nError: trim prologue: the reference is not running at the mid code\n",
    "",
])
def test_probe_fails_without_all_its_figures(tmp_path, log):
    done = run_probe(tmp_path, log)
    assert done.returncode != 0
    assert not (tmp_path / "probe_result.cir").exists()
    assert "Error" in done.stdout

