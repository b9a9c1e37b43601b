import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure

ROOT = Path(__file__).resolve().parent.parent
RATE = 64e6


def tones(count, *parts):
    n = np.arange(count)
    return sum(amplitude * np.sin(2 * np.pi * cycles * n / count + 0.3) for amplitude, cycles in parts)


# SPECTRUM

def test_sndr_of_two_tones_is_their_ratio():
    sndr, tone = measure.sndr_db(tones(2048, (0.5, 4), (0.005, 11)), RATE)
    assert sndr == pytest.approx(40.0, abs=0.05)
    assert tone == pytest.approx(125e3)


def test_harmonic_counts_as_distortion():
    sndr, _ = measure.sndr_db(tones(2048, (0.5, 4), (0.01, 8)), RATE)
    assert sndr == pytest.approx(20 * math.log10(50), abs=0.05)


def test_out_of_band_tone_and_dc_are_left_out():
    clean = tones(2048, (0.5, 4), (0.005, 11))
    noisy = clean + tones(2048, (0.2, 40)) + 0.3
    assert measure.sndr_db(noisy, RATE)[0] == pytest.approx(measure.sndr_db(clean, RATE)[0], abs=0.05)


def test_sndr_follows_the_sample_rate():
    # At half the rate the band holds twice the bins, and the 11-cycle tone lies in it either way.
    assert measure.sndr_db(tones(2048, (0.5, 4), (0.005, 11)), RATE / 2)[0] == pytest.approx(40.0, abs=0.05)


def test_second_order_loop_reaches_textbook_sqnr():
    # A discrete-time (1 - z^-1)^2 loop at OSR 64 and -6 dBFS gives about 70 dB.
    count = 2 ** 15
    u = 0.5 * np.sin(2 * np.pi * 63 * np.arange(count) / count)
    bits, first, second = np.empty(count), 0.0, 0.0
    for n in range(count):
        bits[n] = 1.0 if second >= 0 else -1.0
        first += u[n] - bits[n]
        second += first - bits[n]
    assert 65 < measure.sndr_db(bits, RATE)[0] < 75


@pytest.mark.parametrize("record", [np.ones(100), np.full(2048, np.nan), np.ones(2048)])
def test_sndr_refuses_bad_records(record):
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(record, RATE)


# DC MEAN

def test_triangular_mean_known_answers():
    assert measure.triangular_mean(np.ones(300)) == pytest.approx(1.0)
    bits = -np.ones(256)
    bits[:64] = 1
    # Weights 1 to 64 sum to 2080 of 16512.
    assert measure.triangular_mean(bits) == pytest.approx((2 * 2080 - 16512) / 16512)


def test_triangular_mean_uses_first_256_bits_only():
    bits = np.concatenate([np.ones(256), -np.ones(100)])
    assert measure.triangular_mean(bits) == pytest.approx(1.0)


@pytest.mark.parametrize("bits", [np.ones(255), np.full(256, 0.5)])
def test_triangular_mean_refuses_bad_bits(bits):
    with pytest.raises(measure.MeasureError):
        measure.triangular_mean(bits)


def test_dc_error_scale_and_sign():
    assert measure.dc_error_pct(0.5, 0.2) == pytest.approx(0.0)
    assert measure.dc_error_pct(0.5, 0.21) == pytest.approx(1.25)
    assert measure.dc_error_pct(-0.5, 0.2) == pytest.approx(50.0)


def test_worst_dc_error_either_order():
    small, large = (0.5, 0.201), (-0.5, -0.19)
    assert measure.worst_dc_error_pct([small, large]) == pytest.approx(1.25)
    assert measure.worst_dc_error_pct([large, small]) == pytest.approx(1.25)
    with pytest.raises(measure.MeasureError):
        measure.worst_dc_error_pct([])


# WAVEFORMS

def clocked(pattern, valid_from, vdd=1.2, period=15.625e-9, step=0.1e-9):
    """A clock, DOUT changing after each falling edge, and DVALID rising with DOUT at bit valid_from."""
    time = np.arange(0, (len(pattern) + 1) * period, step)
    phase = (time % period) / period
    clock = np.where((phase >= 0.5), vdd, 0.0)
    cycle = np.floor(time / period).astype(int) - 1
    data = np.where((cycle >= 0) & (cycle < len(pattern)), np.take(pattern, np.clip(cycle, 0, len(pattern) - 1)), 0) * vdd
    valid = np.where(cycle >= valid_from, vdd, 0.0)
    return time, clock, data, valid


def test_bits_are_taken_at_rising_edges():
    pattern = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0])
    runs = measure.valid_runs(*clocked(pattern, 3), 1.2)
    assert len(runs) == 1
    # The rising edge at the end of each cycle sees the bit that the falling edge before it launched.
    assert list(runs[0][1]) == [1 if bit else -1 for bit in pattern[3:]]


def test_valid_runs_split_at_dvalid_low():
    time, clock, data, valid = clocked(np.ones(12, dtype=int), 2)
    valid[(time > 6.2 * 15.625e-9) & (time < 8.2 * 15.625e-9)] = 0
    runs = measure.valid_runs(time, clock, data, valid, 1.2)
    assert [len(bits) for _, bits in runs] == [3, 5]


def test_valid_runs_needs_dvalid():
    time, clock, data, valid = clocked(np.ones(8, dtype=int), 100)
    with pytest.raises(measure.MeasureError):
        measure.valid_runs(time, clock, data, valid, 1.2)


def test_wake_times_unequal_and_ordered():
    time = np.linspace(0, 10e-6, 100001)
    enable = np.where((time > 1e-6) & (time < 4e-6) | (time > 6e-6), 1.2, 0.0)
    valid = np.where((time > 1.8e-6) & (time < 4e-6) | (time > 7.5e-6), 1.2, 0.0)
    wakes = measure.wake_times(time, enable, valid, 1.2)
    assert wakes == pytest.approx([0.8e-6, 1.5e-6], abs=2e-9)


def test_wake_time_without_dvalid_fails():
    time = np.linspace(0, 1e-6, 1001)
    enable = np.where(time > 0.5e-6, 1.2, 0.0)
    valid = np.where(time < 0.2e-6, 1.2, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.wake_times(time, enable, valid, 1.2)


def test_read_table_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1e-9 1 1e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(short, 2)


# POST SCRIPTS

def write_table(path, *columns):
    time = columns[0]
    lines = [" ".join(f"{time[i]:.6e} {column[i]:.6e}" for column in columns[1:]) for i in range(len(time))]
    path.write_text("\n".join(lines) + "\n")


def run_post(script, folder):
    return subprocess.run([sys.executable, str(ROOT / "tools" / script)], env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2"},
                          capture_output=True, text=True)


def test_post_sine_on_a_second_order_bitstream(tmp_path):
    count = 2100
    u = 0.5 * np.sin(2 * np.pi * 4 * np.arange(count) / 2048)
    pattern, first, second = np.empty(count, dtype=int), 0.0, 0.0
    for n in range(count):
        bit = 1.0 if second >= 0 else -1.0
        pattern[n] = bit > 0
        first += u[n] - bit
        second += first - bit
    time, clock, data, valid = clocked(pattern, 20)
    write_table(tmp_path / "bits.txt", time, clock, data, valid)
    done = run_post("post_sine.py", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert 55 < float(figures["sndr_db"]) < 80
    assert float(figures["tone_khz"]) == pytest.approx(125.0)


def test_post_sine_fails_without_waveforms(tmp_path):
    assert run_post("post_sine.py", tmp_path).returncode != 0


def test_post_sine_fails_on_a_short_record(tmp_path):
    time, clock, data, valid = clocked(np.ones(300, dtype=int), 10)
    write_table(tmp_path / "bits.txt", time, clock, data, valid)
    assert run_post("post_sine.py", tmp_path).returncode != 0


PERIOD = 15.625e-9
ON_TARGET = np.array([1, 1, 1, 0] * 70)     # mean +0.5, against +0.2 V no error
OFF_TARGET = np.array([0, 0, 0, 1] * 70)    # mean -0.5, against -0.19 V 1.25 %FS


def dc_record(folder, wakes):
    """A modulator_dc record with one wake-up for each (bits, vin, cycles from EN to DVALID).

    Each wake starts with EN rising, DVALID follows the given number of cycles later and stays
    high while the bits run, then both fall for 10 cycles of sleep.
    """
    pattern, valid_cycles, enable_cycles, vin_cycles = [], [], [], []
    cycle = 2
    for bits, vin, delay in wakes:
        start = cycle
        enable_cycles.append((start, start + delay + len(bits)))
        valid_cycles.append((start + delay, start + delay + len(bits)))
        vin_cycles.append((start, start + delay + len(bits) + 10, vin))
        cycle = start + delay + len(bits) + 10
    total = cycle
    pattern = np.zeros(total, dtype=int)
    for (first, last), (bits, _, _) in zip(valid_cycles, wakes):
        pattern[first:last] = bits
    time, clock, data, _ = clocked(pattern, 0)
    index = np.floor(time / PERIOD) - 1
    valid = np.zeros_like(time)
    enable = np.zeros_like(time)
    vin = np.zeros_like(time)
    for first, last in valid_cycles:
        valid[(index >= first) & (index < last)] = 1.2
    for first, last in enable_cycles:
        enable[(index >= first) & (index < last)] = 1.2
    for first, last, level in vin_cycles:
        vin[(index >= first) & (index < last)] = level
    write_table(folder / "bits.txt", time, clock, data, valid, enable, vin)


def figures_of(done):
    return dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)


@pytest.mark.parametrize("order", ["worse first", "worse second"])
def test_post_dc_reports_the_worse_of_each_figure_either_order(tmp_path, order):
    # One wake-up has the larger error and the other the longer wake, so neither figure can come
    # from the same wake as the other, and each order is tried.
    wakes = [(ON_TARGET, 0.2, 20), (OFF_TARGET, -0.19, 8)]
    if order == "worse second":
        wakes = wakes[::-1]
    dc_record(tmp_path, wakes)
    done = run_post("post_dc.py", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = figures_of(done)
    assert float(figures["error_pct"]) == pytest.approx(1.25, abs=0.01)
    assert float(figures["wake_us"]) == pytest.approx(20 * PERIOD * 1e6, abs=0.002)


@pytest.mark.parametrize("count", [1, 3])
def test_post_dc_fails_on_a_wrong_count_of_wake_ups(tmp_path, count):
    dc_record(tmp_path, [(ON_TARGET, 0.2, 10)] * count)
    done = run_post("post_dc.py", tmp_path)
    assert done.returncode != 0
    assert "wake" in done.stderr


def test_post_dc_fails_without_waveforms(tmp_path):
    assert run_post("post_dc.py", tmp_path).returncode != 0


def test_post_dc_fails_on_a_short_wake(tmp_path):
    dc_record(tmp_path, [(ON_TARGET, 0.2, 10), (ON_TARGET[:200], 0.2, 10)])
    done = run_post("post_dc.py", tmp_path)
    assert done.returncode != 0
    assert "256" in done.stderr


def test_post_dc_fails_on_a_garbled_record(tmp_path):
    dc_record(tmp_path, [(ON_TARGET, 0.2, 10), (OFF_TARGET, -0.19, 10)])
    lines = (tmp_path / "bits.txt").read_text().split("\n")
    lines[100] = lines[100].rsplit(" ", 1)[0]
    (tmp_path / "bits.txt").write_text("\n".join(lines))
    assert run_post("post_dc.py", tmp_path).returncode != 0


def test_post_sine_fails_on_two_conversions(tmp_path):
    time, clock, data, valid = clocked(np.ones(4300, dtype=int), 10)
    valid[(time > 2150 * PERIOD) & (time < 2160 * PERIOD)] = 0
    write_table(tmp_path / "bits.txt", time, clock, data, valid)
    done = run_post("post_sine.py", tmp_path)
    assert done.returncode != 0
    assert "DVALID rose 2 times" in done.stderr


def test_post_sine_fails_on_a_garbled_record(tmp_path):
    time, clock, data, valid = clocked(np.ones(2100, dtype=int), 10)
    write_table(tmp_path / "bits.txt", time, clock, data, valid)
    text = (tmp_path / "bits.txt").read_text().replace("e-", "x-", 1)
    (tmp_path / "bits.txt").write_text(text)
    assert run_post("post_sine.py", tmp_path).returncode != 0
