import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import loop_model  # noqa: E402
import measure  # noqa: E402

BENCH = ROOT / "benches" / "seq" / "sequencer_tb.sv"
LOOP = ROOT / "model" / "linsd_loop.sv"
RTL = ROOT / "rtl" / "linsd_seq.sv"
BINARY = ROOT / "build" / "seq" / "sequencer_tb"
SLEEP_FAULT = ROOT / "tests" / "faults" / "seq_sleep_waits_for_clock.patch"

DC_CASES = ((1, 0.5, "dc +0.2 V"), (2, -0.5, "dc -0.2 V"))


def run(binary):
    done = subprocess.run([str(binary)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def figures(log):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", log, re.MULTILINE)}


def bench_bits(log, label):
    found = re.findall(rf"^{re.escape(label)}: bits ([01]+)$", log, re.MULTILINE)
    assert len(found) == 1, f"no single bit line for {label}"
    return np.where(np.frombuffer(found[0].encode(), dtype=np.uint8) == ord("1"), 1.0, -1.0)


def bench_params():
    """The loop parameters as typed into the bench."""
    typed = dict(re.findall(r"^\s*loop\.(\w+) = ([^;]+);", BENCH.read_text(), re.MULTILINE))
    missing = [name for name in loop_model.PARAMETERS if name not in typed]
    assert not missing, f"the bench sets no {missing}"
    return {name: float(typed[name]) for name in loop_model.PARAMETERS}


@pytest.fixture(scope="module")
def log():
    assert BINARY.is_file(), f"{BINARY} missing, run make seq"
    return run(BINARY)


# REAL SEQUENCER

def test_bench_passes(log):
    found = figures(log)
    assert found["errors"] == 0, log
    for number, level, _ in DC_CASES:
        assert found[f"dc_vin_{number}"] == pytest.approx(0.4 * level)
        assert found[f"dc_mean_{number}"] == pytest.approx(level, abs=0.02)
        assert 0 <= found[f"dc_error_{number}_pct"] < 1.5


def test_bits_and_decoding_match_the_standalone_model(log):
    params = bench_params()
    found = figures(log)
    for number, level, label in DC_CASES:
        bits = bench_bits(log, label)
        assert np.array_equal(bits, loop_model.wake_bits(params, dc=level, count=measure.TRIANGLE_BITS))
        mean = measure.triangular_mean(bits)
        assert found[f"dc_mean_{number}"] == pytest.approx(mean, abs=1e-5)
        assert found[f"dc_error_{number}_pct"] == pytest.approx(measure.dc_error_pct(mean, 0.4 * level), abs=1e-4)


# PLANTED FAULT

def test_sleep_that_waits_for_the_clock_is_counted(tmp_path):
    for tool in ("verilator", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    for source in (BENCH, LOOP, RTL):
        target = tmp_path / source.relative_to(ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, target)
    subprocess.run(["patch", "-p1", "-i", str(SLEEP_FAULT)], cwd=tmp_path, check=True, capture_output=True)
    sources = [str(source.relative_to(ROOT)) for source in (BENCH, LOOP, RTL)]
    subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-j", "2",
                    "--top-module", "sequencer_tb", "-Mdir", "obj", "-o", "sequencer_tb", *sources],
                   cwd=tmp_path, check=True, capture_output=True, text=True)
    found = figures(run(tmp_path / "obj" / "sequencer_tb"))
    assert found["errors"] > 0


# MAKE TARGET
# A stand-in binary, newer than every source, is run by the target in a build folder of its own.

def make_with(tmp_path, body):
    binary = tmp_path / "sequencer_tb"
    binary.write_text("#!/bin/sh\n" + body)
    binary.chmod(0o755)
    later = time.time() + 3600
    os.utime(binary, (later, later))
    return subprocess.run(["make", "-s", "seq-tb", f"SEQ_BUILD={tmp_path}"], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


def test_target_passes_a_count_above_zero(tmp_path):
    done = make_with(tmp_path, "echo 'errors = 3'\n")
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("body", [
    "echo 'errors = 0'\nexit 1\n",
    "echo 'no count'\n",
    "echo 'errors = 0'\necho 'errors = 0'\n",
    "echo 'errors = x'\n",
])
def test_target_fails_on_a_crash_or_a_missing_count(tmp_path, body):
    done = make_with(tmp_path, body)
    assert done.returncode != 0, done.stdout


def test_target_fails_without_verilator(tmp_path):
    done = subprocess.run(["make", "-s", "seq-tb", f"SEQ_BUILD={tmp_path}", f"VERILATOR={tmp_path / 'none'}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "not found" in done.stderr
