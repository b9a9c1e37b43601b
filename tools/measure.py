"""Figures of the modulator benches: spectrum, DC mean, wake-up time and power."""

import math
from pathlib import Path

import numpy as np

FULL_SCALE_V = 0.8                      # peak-to-peak differential
BAND_HZ = 500e3
TRIANGLE_BITS = 256


class MeasureError(ValueError):
    """The input cannot give the figure: missing, garbled or too short."""


# WAVEFORMS

def read_table(path, columns):
    """Columns of an ngspice wrdata file as arrays: time, then one array per vector (x y pairs)."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * columns:
            raise MeasureError(f"{path}:{number}: {len(words)} fields where {2 * columns} were expected")
        try:
            rows.append([float(words[0])] + [float(word) for word in words[1::2]])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:80]}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no waveform")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return [table[:, index] for index in range(columns + 1)]


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level in one direction, interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def valid_runs(time, clock, data, valid, vdd):
    """DOUT as +-1 at the rising clock edges, one array for each stretch in which DVALID is high.

    The hub takes DOUT and DVALID at the rising edge; both change after the falling edge.
    Each run also gives the times of its edges.
    """
    edges = crossings(time, clock, vdd / 2, rising=True)
    if len(edges) == 0:
        raise MeasureError("the clock has no rising edge")
    data_at = np.interp(edges, time, data)
    valid_at = np.interp(edges, time, valid) > vdd / 2
    runs = []
    index = 0
    while index < len(edges):
        if not valid_at[index]:
            index += 1
            continue
        end = index
        while end < len(edges) and valid_at[end]:
            end += 1
        runs.append((edges[index:end], np.where(data_at[index:end] > vdd / 2, 1.0, -1.0)))
        index = end
    if not runs:
        raise MeasureError("DVALID never rises")
    return runs


# SPECTRUM

def hann(count):
    """The periodic Hann window, whose leakage of DC ends at bin 1."""
    return np.hanning(count + 1)[:-1]



def sndr_db(samples, sample_rate, band=BAND_HZ):
    """SNDR over 0 to band with a Hann window, and the tone's frequency.

    The tone is the largest bin above DC; it and its two neighbours are signal. Everything else in the
    band counts as noise and distortion, harmonics included, except DC and its leakage (bins 0 and 1).
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 256:
        raise MeasureError(f"{count} samples are too few for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the record holds a value that is not a number")
    window = hann(count)
    power = np.abs(np.fft.rfft(samples * window)) ** 2
    last = int(math.floor(band / sample_rate * count))
    if last < 8:
        raise MeasureError("the band holds fewer than eight bins")
    tone = 3 + int(np.argmax(power[3:last + 1]))
    signal_bins = [tone - 1, tone, tone + 1]
    signal = power[signal_bins].sum()
    rest = power[2:last + 1].sum() - signal
    if signal < 1e-9 * power.sum():
        raise MeasureError("no tone in the band")
    if rest <= 0:
        raise MeasureError("no noise in the band")
    return 10 * math.log10(signal / rest), tone * sample_rate / count


def spectrum_db(bits):
    """Hann-windowed spectrum in dB relative to a full-scale sine, for plots."""
    bits = np.asarray(bits, dtype=float)
    window = hann(len(bits))
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    full_scale = (window.sum() / 2) ** 2
    return 10 * np.log10(np.maximum(power / full_scale, 1e-30))


# DC MEAN

def triangular_mean(bits):
    """Mean of the first 256 bits, each weighted by min(k, 257 - k)."""
    bits = np.asarray(bits, dtype=float)
    if len(bits) < TRIANGLE_BITS:
        raise MeasureError(f"{len(bits)} bits after DVALID, {TRIANGLE_BITS} needed")
    taken = bits[:TRIANGLE_BITS]
    if not np.all(np.isin(taken, (-1.0, 1.0))):
        raise MeasureError("bits must be +-1")
    k = np.arange(1, TRIANGLE_BITS + 1)
    weight = np.minimum(k, TRIANGLE_BITS + 1 - k)
    return float(np.sum(weight * taken) / np.sum(weight))


def dc_error_pct(mean, vin):
    """Error of the decoded DC input, in percent of the 0.8 V full scale."""
    return abs(FULL_SCALE_V / 2 * mean - vin) / FULL_SCALE_V * 100


def worst_dc_error_pct(cases):
    """The worse of several (mean, vin) pairs."""
    if not cases:
        raise MeasureError("no DC case")
    return max(dc_error_pct(mean, vin) for mean, vin in cases)


# WAKE-UP

def wake_times(time, enable, valid, vdd):
    """From each rising EN to the next rising DVALID, both at half supply."""
    starts = crossings(time, enable, vdd / 2, rising=True)
    ends = crossings(time, valid, vdd / 2, rising=True)
    if len(starts) == 0:
        raise MeasureError("EN never rises")
    found = []
    for start in starts:
        later = ends[ends > start]
        if len(later) == 0:
            raise MeasureError(f"DVALID does not rise after EN at {start * 1e9:.1f} ns")
        found.append(float(later[0] - start))
    return found
