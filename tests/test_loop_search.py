import numpy as np
import pytest

import loop_search
import record_spread


def table(bases):
    """Records 0 to 9 dB above each condition's base, whose 10th percentile is base + 0.9."""
    return np.array([[bases[condition] + step for step in range(10)] for condition in record_spread.CONDITIONS])


def bases(**moved):
    values = {condition: 72.0 for condition in record_spread.CONDITIONS}
    for name, value in moved.items():
        scale, delay = name[1:].split("_")
        values[(int(scale) / 100, int(delay) / 100)] = value
    return values


def test_worst_end_at_x1_22():
    worst, median, tenth = loop_search.score(table(bases(x122_52=66.0, x080_64=67.0)))
    assert worst == pytest.approx(66.9)
    assert median == pytest.approx(71.5)
    assert tenth[record_spread.CONDITIONS.index((1.22, 0.52))] == pytest.approx(66.9)


def test_worst_end_at_x0_80():
    worst, median, _ = loop_search.score(table(bases(x122_52=67.0, x080_64=66.0)))
    assert worst == pytest.approx(66.9)
    assert median == pytest.approx(70.5)


def test_middle_of_the_range_is_not_an_end():
    worst, _, _ = loop_search.score(table(bases(x100_52=60.0)))
    assert worst == pytest.approx(72.9)


def test_garbled_starts_fail():
    with pytest.raises(ValueError):
        loop_search.starts("200:520")
    with pytest.raises(ValueError):
        loop_search.values("1.2,x")
