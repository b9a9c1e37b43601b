import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "seq" / "sequencer_reset.sv"
RTL = ROOT / "rtl" / "linsd_seq.sv"
STUCK = ROOT / "tests" / "faults" / "seq_stuck_in_reset.patch"


def run_bench(folder, rtl):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = folder / "sequencer_reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "sequencer_reset", "-o", str(image), str(BENCH), str(rtl)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = dict(re.findall(r"^(\w+) = (\d+)$", done.stdout, re.MULTILINE))
    assert "unknown_outputs" in figures, done.stdout
    return {name: int(value) for name, value in figures.items()}


def test_real_sequencer_passes(tmp_path):
    figures = run_bench(tmp_path, RTL)
    assert figures["unknown_outputs"] == 0
    assert figures["failed_wakes"] == 0
    assert figures["checked_events"] > 50


def test_sequencer_stuck_in_reset_fails(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    (tmp_path / "rtl").mkdir()
    shutil.copy(RTL, tmp_path / "rtl" / RTL.name)
    subprocess.run(["patch", "-p1", "-i", str(STUCK)], cwd=tmp_path, check=True, capture_output=True)
    figures = run_bench(tmp_path, tmp_path / "rtl" / RTL.name)
    assert figures["failed_wakes"] == 1
    assert figures["unknown_outputs"] > 0
