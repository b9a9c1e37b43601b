import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop_model  # noqa: E402

CASES = ROOT / "tests" / "cases"
IDEAL = loop_model.read_params(CASES / "model_ideal.params")
LANDED = loop_model.read_params(CASES / "model_landed.params")
RATE = 64e6


# REFERENCES

def discrete_bits(amplitude, tone_bin, count, settle=512):
    """Second-order loop with NTF (1 - z^-1)^2 and STF 1 in error-feedback form."""
    error1 = error2 = 0.0
    bits = np.empty(settle + count)
    for n in range(settle + count):
        u = amplitude * math.sin(2 * math.pi * tone_bin * (n - settle) / count)
        v = u - 2 * error1 + error2
        y = 1.0 if v > 0 else -1.0
        error2, error1 = error1, y - v
        bits[n] = y
    return bits[settle:]


def ideal_wake_decisions(dc, count):
    """Decisions of the ideal loop from its release, in closed form.

    The integrators run half a period with no feedback before the first decision, then a period
    between decisions with the last decision fed back at once.
    """
    x1 = x2 = feedback = 0.0
    decisions = []
    length = 0.5
    for _ in range(count):
        drive = IDEAL["a1"] * (dc - feedback)
        x2 += IDEAL["a2"] * (x1 * length + drive * length ** 2 / 2)
        x1 += drive * length
        bit = 1.0 if IDEAL["weight_x1"] * x1 + IDEAL["weight_x2"] * x2 > 0 else -1.0
        decisions.append(bit)
        feedback = bit
        length = 1.0
    return np.array(decisions)


def band_power(bits):
    """Power from bin 2 to 500 kHz in U^2 and the width of those bins in Hz."""
    window = measure.hann(len(bits))
    spectrum = np.abs(np.fft.rfft(bits * window)) ** 2
    last = int(math.floor(measure.BAND_HZ / RATE * len(bits)))
    power = 2 * spectrum[2:last + 1].sum() / (len(bits) * np.sum(window ** 2))
    return power, (last - 1) * RATE / len(bits)


def lower_sqnr(params, tones=(31, 33)):
    return min(loop_model.tone_sndr_db(params, tone, count=2 ** 14, noise=False) for tone in tones)


# LOOP

def test_ideal_loop_matches_the_discrete_reference():
    model = loop_model.sndr_db(IDEAL, noise=False, jobs=2)[1]
    reference = [measure.sndr_db(discrete_bits(0.5, tone, 2 ** 16), RATE)[0] for tone in loop_model.TONE_BINS]
    assert np.mean(model) == pytest.approx(np.mean(reference), abs=1.0)
    assert 68 < np.mean(reference) < 72


def test_wake_up_bits_follow_the_sequencer():
    # The hub's first bit with DVALID high is the second decision after the release.
    for dc in (0.3137, -0.61):
        bits = loop_model.wake_bits(IDEAL, dc=dc, count=64)
        decisions = ideal_wake_decisions(dc, 66)
        assert np.array_equal(bits, decisions[1:65])
        assert not np.array_equal(bits, decisions[:64])
        assert not np.array_equal(bits, decisions[2:66])


def test_noise_density_sets_the_in_band_power():
    density = 1e-5
    params = dict(IDEAL, noise_density=density)
    noisy, band = band_power(loop_model.simulate(params, amplitude=0.0, tone_bin=0, count=2 ** 15, noise=True))
    quiet, _ = band_power(loop_model.simulate(params, amplitude=0.0, tone_bin=0, count=2 ** 15, noise=False))
    assert (noisy - quiet) / (density ** 2 * band) == pytest.approx(1.0, abs=0.2)


@pytest.mark.parametrize("shift", [-0.5, 0.5])
def test_delay_from_the_wrong_clock_edge_costs_sqnr(shift):
    # Landed loop, -6 dBFS, noise off, lower of bins 31 and 33 of 2^14: 74.0 dB with the delay from
    # the rising edge, 67.8 dB with it taken from the falling edge (half a period short) and 61 dB
    # with half a period too much.
    wrong = dict(LANDED, quant_delay_ns=LANDED["quant_delay_ns"] + shift * 1e9 / LANDED["clock_hz"])
    right = lower_sqnr(LANDED)
    assert right > 72
    assert lower_sqnr(wrong) < right - 4


def test_a_delay_below_one_substep_shows():
    later = dict(LANDED, quant_delay_ns=LANDED["quant_delay_ns"] + 0.02)
    first = loop_model.simulate(LANDED, amplitude=0.5, tone_bin=33, count=2 ** 14, noise=False)
    second = loop_model.simulate(later, amplitude=0.5, tone_bin=33, count=2 ** 14, noise=False)
    assert not np.array_equal(first, second)


def test_a_seed_repeats_its_run():
    runs = [loop_model.simulate(LANDED, amplitude=0.5, tone_bin=33, count=2 ** 12, seed=seed)
            for seed in (7, 7, 8)]
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])


def test_dac_levels_set_the_dc_mean():
    # At 0.2 V (0.5 U) the ideal loop's mean is exact. Levels of +-1.01 U read 1 % low, 0.25 %FS,
    # and a high level of 1.02 U shifts the middle by 0.01 U, 0.5 %FS more on one side.
    assert loop_model.dc_error_pct(IDEAL, 0.2) == pytest.approx(0.0, abs=0.02)
    wide = dict(IDEAL, dac_high=1.01, dac_low=-1.01)
    assert loop_model.dc_error_pct(wide, 0.2) == pytest.approx(0.2475, abs=0.03)
    high = dict(IDEAL, dac_high=1.02)
    assert loop_model.dc_error_pct(high, 0.2) == pytest.approx(0.74, abs=0.05)
    assert loop_model.dc_error_pct(high, -0.2) == pytest.approx(0.25, abs=0.05)


# PARAMETER FILES

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "copy.params"
    loop_model.write_params(LANDED, path, header_lines=("copy of the landed case",))
    assert loop_model.read_params(path) == LANDED
    assert path.read_text().startswith("# copy of the landed case\n")


def broken(tmp_path, edit):
    lines = (CASES / "model_landed.params").read_text().splitlines()
    path = tmp_path / "broken.params"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if not line.startswith("lag2_ns")],
    lambda lines: lines + ["lag3_ns = 1.0"],
    lambda lines: lines + ["a1 = 0.5"],
    lambda lines: [line.replace("0.15", "0.15 ns") for line in lines],
    lambda lines: [line.replace("= 0.15", "= nan") for line in lines],
    lambda lines: [line.replace("= 0.15", "= inf") for line in lines],
    lambda lines: [line.replace("= 0.15", "=") for line in lines],
    lambda lines: [line.replace("sum_tau_ns = 0.15", "sum_tau_ns 0.15") for line in lines],
], ids=["missing", "unknown", "repeated", "unit", "nan", "inf", "empty", "no_equals"])
def test_bad_parameter_file_fails(tmp_path, edit):
    with pytest.raises(loop_model.ModelError):
        loop_model.read_params(broken(tmp_path, edit))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(loop_model.ModelError):
        loop_model.read_params(tmp_path / "none.params")
    done = subprocess.run([sys.executable, str(ROOT / "model" / "loop_model.py"), "--params",
                           str(tmp_path / "none.params"), "sndr"], capture_output=True, text=True)
    assert done.returncode != 0


def test_parameters_in_code_are_checked():
    with pytest.raises(loop_model.ModelError):
        loop_model.simulate({name: LANDED[name] for name in loop_model.PARAMETERS[1:]},
                            amplitude=0.5, tone_bin=33, count=2 ** 12)
    with pytest.raises(loop_model.ModelError):
        loop_model.simulate(dict(LANDED, g=float("nan")), amplitude=0.5, tone_bin=33, count=2 ** 12)


# FAILED RUNS

def test_model_that_exits_non_zero_raises():
    # The model refuses a negative integrator gain and stops with $fatal.
    with pytest.raises(loop_model.ModelError, match="exited"):
        loop_model.simulate(dict(LANDED, a1=-0.5), amplitude=0.5, tone_bin=33, count=2 ** 12)


def stub(tmp_path, body):
    path = tmp_path / "stub_model"
    path.write_text("#!/bin/sh\nfor argument in \"$@\"; do case $argument in +out=*) out=${argument#+out=};; esac; done\n"
                    + body + "\n")
    path.chmod(0o755)
    return path


@pytest.mark.parametrize("body", [
    "exit 3",
    "true",
    "printf 'linsd_model bits 4\\n01\\nend\\n' > \"$out\"",
    "printf 'linsd_model bits 4\\n0121\\nend\\n' > \"$out\"",
    "printf 'linsd_model bits 4\\n0101\\n' > \"$out\"",
], ids=["exit", "no_output", "short", "garbled", "cut"])
def test_failed_or_garbled_run_raises(tmp_path, monkeypatch, body):
    monkeypatch.setattr(loop_model, "BINARY", stub(tmp_path, body))
    with pytest.raises(loop_model.ModelError):
        loop_model.simulate(LANDED, amplitude=0.5, tone_bin=1, count=4, settle=0)


def test_missing_model_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_model, "BINARY", tmp_path / "no_model")
    with pytest.raises(loop_model.ModelError, match="missing"):
        loop_model.wake_bits(LANDED, dc=0.5, count=256)
