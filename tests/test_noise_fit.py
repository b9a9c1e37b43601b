import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import noise_fit  # noqa: E402


@pytest.fixture(scope="module")
def family():
    return noise_fit.Family(workers=2)


def records(delay, scale, count):
    return noise_fit.shares_over_phases(noise_fit.family_member(delay, scale), count, workers=2)


def single_record(delay, scale, settle=400, phase=1.0):
    import loop_model
    return loop_model.simulate(noise_fit.family_member(delay, scale), amplitude=0.5, tone_bin=4, count=2048,
                               settle=settle, phase=phase, noise=False)


# BAND SHARES

def test_shares_of_white_bits():
    """Random bits have a flat spectrum, so each band's share is its width over 0.6 to 32 MHz."""
    generator = np.random.default_rng(7)
    shares = np.mean([noise_fit.band_shares(generator.choice([-1.0, 1.0], size=2048)) for _ in range(64)], axis=0)
    expected = [10 * math.log10((high - low) / (32e6 - 0.6e6)) for low, high in noise_fit.BANDS_HZ]
    assert shares == pytest.approx(expected, abs=0.3)


def test_shares_see_the_sample_rate():
    generator = np.random.default_rng(8)
    bits = generator.choice([-1.0, 1.0], size=2048)
    assert noise_fit.band_shares(bits)[0] - noise_fit.band_shares(bits, sample_rate=128e6)[0] > 2


@pytest.mark.parametrize("bits", [np.ones(100), np.r_[np.ones(1024), np.zeros(1024)], np.full(2048, 0.5)])
def test_shares_refuse_a_record_that_is_short_or_not_bits(bits):
    with pytest.raises(noise_fit.FitError):
        noise_fit.band_shares(bits)


def test_shares_refuse_a_record_without_noise_in_a_band():
    with pytest.raises(noise_fit.FitError, match="no noise"):
        noise_fit.band_shares(np.ones(2048))


# FIT

@pytest.mark.parametrize("delay, scale", [(0.52, 0.8), (0.64, 0.8), (0.60, 1.0)])
def test_fit_gives_back_a_known_delay_and_scale(family, delay, scale):
    fitted_delay, fitted_scale = family.fit(records(delay, scale, 16).mean(axis=0))
    assert fitted_delay == pytest.approx(delay, abs=0.05)
    assert fitted_scale == pytest.approx(scale, rel=0.07)


def test_fit_orders_early_and_late_feedback_at_small_rc(family):
    early = family.fit(noise_fit.band_shares(single_record(0.44, 0.8)))
    late = family.fit(noise_fit.band_shares(single_record(0.72, 0.8)))
    assert late[0] - early[0] > 0.12


def test_fit_orders_small_and_large_rc(family):
    small = family.fit(noise_fit.band_shares(single_record(0.56, 0.8)))
    large = family.fit(noise_fit.band_shares(single_record(0.56, 1.22)))
    assert large[1] / small[1] > 1.3


def test_fit_refuses_shares_that_are_not_finite(family):
    with pytest.raises(noise_fit.FitError):
        family.fit([float("nan")] * len(noise_fit.BANDS_HZ))
    with pytest.raises(noise_fit.FitError):
        family.fit([-10.0, -20.0])
    with pytest.raises(noise_fit.FitError):
        family.fit([-10.0] * (len(noise_fit.BANDS_HZ) + 1))


# COMPARISON

def test_a_record_agrees_with_its_own_loop(family):
    result = noise_fit.compare(family, single_record(0.52, 0.8), records(0.52, 0.8, 32))
    assert result["fit_distance"] < 3


@pytest.mark.parametrize("record_delay, model_delay", [(0.44, 0.76), (0.76, 0.44)])
def test_a_late_or_early_model_is_seen(family, record_delay, model_delay):
    result = noise_fit.compare(family, single_record(record_delay, 0.8), records(model_delay, 0.8, 32))
    assert result["fit_distance"] > 3
    assert result["model_delay_t"] == pytest.approx(model_delay, abs=0.06)


@pytest.mark.parametrize("record_scale, model_scale", [(0.75, 1.3), (1.3, 0.75)])
def test_a_model_of_the_wrong_rc_is_seen(family, record_scale, model_scale):
    result = noise_fit.compare(family, single_record(0.54, record_scale), records(0.54, model_scale, 32))
    assert result["fit_distance"] > 3


def test_comparison_refuses_too_few_model_records(family):
    with pytest.raises(noise_fit.FitError):
        noise_fit.compare(family, single_record(0.52, 0.8), records(0.52, 0.8, 4))
