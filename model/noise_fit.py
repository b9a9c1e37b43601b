"""Effective feedback delay and RC scale of a 2,048-bit record, fitted to its shaped noise."""

import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import loop_model  # noqa: E402
import measure  # noqa: E402

SAMPLE_RATE = 64e6
PERIOD_NS = 1e9 / SAMPLE_RATE
RECORD_BITS = 2048
TONE_BIN = 4                            # 125 kHz, the transistor record's tone
AMPLITUDE = 0.5                         # -6 dBFS
OUT_OF_BAND_HZ = 0.6e6
BANDS_HZ = ((0.6e6, 1.2e6), (1.2e6, 2.5e6), (2.5e6, 5e6), (5e6, 10e6), (10e6, 20e6), (20e6, 32e6))

# FAMILY
# The drawn loop with ideal blocks: c1 1.4, c2 0.6, k0 0.75, a1 0.5, a2 0.35, g 2.3e-3. A record's
# effective delay and RC scale are those of the family member whose noise shape it shares.
NOMINAL = {
    "clock_hz": SAMPLE_RATE, "a1": 0.5, "dc_gain1": 1e9, "lag1_ns": 0.0,
    "a2": 0.35, "dc_gain2": 1e9, "lag2_ns": 0.0, "g": 2.3e-3,
    "weight_x1": 2.8, "weight_x2": 3.43, "weight_direct": 0.75, "sum_tau_ns": 0.0,
    "quant_delay_ns": 0.5 * PERIOD_NS, "dac_delay_ns": 0.0, "dac_edge_ns": 0.0,
    "dac_high": 1.0, "dac_low": -1.0, "noise_density": 0.0,
}
DELAYS_T = np.round(np.arange(0.36, 0.8401, 0.04), 2)
RC_SCALES = np.round(np.arange(0.70, 1.5001, 0.10), 2)
FAMILY_PHASES = 24
FINE_STEPS = 4                          # interpolation points between grid lines

# Start phases: settling cycles and the tone's phase, from a fixed seed.
PHASE_SEED = 20261222
SETTLE_RANGE = (256, 600)


class FitError(ValueError):
    """A record that cannot be fitted: too short, not bits, or no noise in a band."""


# NOISE SHAPE

def band_shares(bits, sample_rate=SAMPLE_RATE):
    """Share of the out-of-band noise (above 0.6 MHz) in each of BANDS_HZ, in dB."""
    bits = np.asarray(bits, dtype=float)
    if len(bits) < RECORD_BITS:
        raise FitError(f"{len(bits)} bits, {RECORD_BITS} needed")
    bits = bits[:RECORD_BITS]
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise FitError("bits must be +-1")
    power = np.abs(np.fft.rfft(bits * measure.hann(len(bits)))) ** 2
    frequency = np.arange(len(power)) * sample_rate / len(bits)
    total = power[frequency >= OUT_OF_BAND_HZ].sum()
    floor = 1e-12 * power.sum()
    shares = []
    for low, high in BANDS_HZ:
        band = power[(frequency >= low) & (frequency < high)].sum()
        if band <= floor:
            raise FitError(f"no noise between {low / 1e6:g} and {high / 1e6:g} MHz")
        shares.append(10 * math.log10(band / total))
    return np.array(shares)


def start_phases(count, seed=PHASE_SEED):
    """Settling cycles and tone phases of count records, the same for every run."""
    generator = np.random.default_rng(seed)
    settles = generator.integers(SETTLE_RANGE[0], SETTLE_RANGE[1] + 1, size=count)
    phases = generator.uniform(0, 2 * math.pi, size=count)
    return [(int(settle), float(phase)) for settle, phase in zip(settles, phases)]


def record(params, settle, phase):
    bits = loop_model.simulate(params, amplitude=AMPLITUDE, tone_bin=TONE_BIN, count=RECORD_BITS,
                               settle=settle, phase=phase, noise=False)
    return band_shares(bits)


def _record_job(job):
    return record(*job)


def shares_over_phases(params, count, workers=2):
    """Band shares of count records of one parameter set, one row per start phase."""
    jobs = [(params, settle, phase) for settle, phase in start_phases(count)]
    return _map(jobs, workers)


def _map(jobs, workers):
    if workers <= 1:
        return np.array([_record_job(job) for job in jobs])
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return np.array(list(pool.map(_record_job, jobs, chunksize=8)))


def family_member(delay_t, rc_scale):
    params = dict(NOMINAL)
    params["quant_delay_ns"] = delay_t * PERIOD_NS
    for name in ("a1", "a2", "g"):
        params[name] = NOMINAL[name] / rc_scale
    return params


# FIT

class Family:
    """Mean band shares over the delay and RC grid, interpolated, and their spread over start phases.

    The shares of one record are correlated (they add up to the out-of-band noise), so a record is
    placed by its Mahalanobis distance, with the covariance of the shares about each grid point's
    mean pooled over the grid.
    """

    def __init__(self, workers=2, phases=FAMILY_PHASES):
        points = [(delay, scale) for delay in DELAYS_T for scale in RC_SCALES]
        jobs = [(family_member(delay, scale), settle, phase) for delay, scale in points
                for settle, phase in start_phases(phases)]
        shares = _map(jobs, workers).reshape(len(DELAYS_T), len(RC_SCALES), phases, len(BANDS_HZ))
        self.mean = shares.mean(axis=2)
        residues = (shares - self.mean[:, :, None, :]).reshape(-1, len(BANDS_HZ))
        self.covariance = np.cov(residues.T)
        self.inverse = np.linalg.inv(self.covariance)
        self.fine_delays = _fine(DELAYS_T)
        self.fine_scales = _fine(RC_SCALES)
        self.fine_mean = _interpolate(self.mean)

    def fit(self, shares):
        """Delay in periods and RC scale whose mean shares lie nearest."""
        shares = np.asarray(shares, dtype=float)
        if shares.shape != (len(BANDS_HZ),) or not np.all(np.isfinite(shares)):
            raise FitError(f"{len(BANDS_HZ)} finite band shares expected, got {shares}")
        offset = self.fine_mean - shares
        distance = np.einsum("ijk,kl,ijl->ij", offset, self.inverse, offset)
        row, column = np.unravel_index(np.argmin(distance), distance.shape)
        return float(self.fine_delays[row]), float(self.fine_scales[column])


def _fine(axis):
    steps = np.linspace(0, 1, FINE_STEPS + 1)[:-1]
    points = [low + step * (high - low) for low, high in zip(axis[:-1], axis[1:]) for step in steps]
    return np.array(points + [axis[-1]])


def _interpolate(grid):
    delays, scales = _fine(DELAYS_T), _fine(RC_SCALES)
    out = np.empty((len(delays), len(scales), grid.shape[2]))
    for band in range(grid.shape[2]):
        along_delay = np.array([np.interp(delays, DELAYS_T, grid[:, column, band])
                                for column in range(grid.shape[1])]).T
        out[:, :, band] = np.array([np.interp(scales, RC_SCALES, row) for row in along_delay])
    return out


# COMPARISON

def compare(family, record_bits, model_shares):
    """The record's fitted delay and RC scale against the model's.

    model_shares holds the band shares of the model's records, one row per start phase. The model's
    own delay and RC scale are the fit of their mean. Single-record fits of the model scatter along
    a valley in which a later feedback trades against a larger RC, so the record is judged by its
    Mahalanobis distance from the model in delay and log RC scale, with the covariance of those
    single-record fits, since the transistor record is one record too. Floors of 0.01 T and 2 % on
    the spreads keep a fit that the grid rounds to one point from dividing by zero.
    """
    record_delay, record_scale = family.fit(band_shares(record_bits))
    shares = np.asarray(model_shares, dtype=float)
    if shares.ndim != 2 or shares.shape[0] < 8 or shares.shape[1] != len(BANDS_HZ):
        raise FitError(f"the model's shares have shape {shares.shape}, "
                       f"at least 8 rows of {len(BANDS_HZ)} expected")
    model_delay, model_scale = family.fit(shares.mean(axis=0))
    singles = np.array([family.fit(row) for row in shares])
    singles[:, 1] = np.log(singles[:, 1])
    covariance = np.cov(singles.T)
    floors = np.array([0.01, 0.02]) ** 2
    covariance[np.diag_indices(2)] = np.maximum(np.diag(covariance), floors)
    offset = np.array([record_delay - model_delay, math.log(record_scale / model_scale)])
    distance = math.sqrt(offset @ np.linalg.solve(covariance, offset))
    return {
        "record_delay_t": record_delay,
        "record_rc_scale": record_scale,
        "model_delay_t": model_delay,
        "model_rc_scale": model_scale,
        "model_delay_spread_t": math.sqrt(covariance[0, 0]),
        "model_rc_spread": math.sqrt(covariance[1, 1]),
        "fit_distance": distance,
    }
