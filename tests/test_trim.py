"""Tests of the production trim procedure"""

import numpy as np
import pytest
from scipy.stats import norm

from honsar import trim
from honsar.waveforms import MeasurementError

DECISIONS = 16


def synthetic_tester(offset_v, step_v, noise_v, seed=None):
    """A comparator whose trip point at code c is offset - (c - 15.5) * step, read by a tester."""
    generator = np.random.default_rng(seed) if seed is not None else None
    asked = []

    def measure(code, decisions):
        asked.append(code)
        trip = offset_v - (code - 15.5) * step_v
        chance = float(norm.cdf(-trip / noise_v))
        ones = int(generator.binomial(decisions, chance)) if generator else int(round(decisions * chance))
        return f"code {code} decisions {decisions} ones {ones}"

    measure.asked = asked
    return measure


def trip_at(code, offset_v, step_v):
    return offset_v - (code - 15.5) * step_v


@pytest.mark.parametrize("offset", [6.3e-3, -6.3e-3, 0.2e-3, -0.2e-3, 14.1e-3, -14.1e-3])
def test_known_offsets_of_both_signs(offset):
    result = trim.search(synthetic_tester(offset, 1.0e-3, 0.3e-3), 0.3e-3)
    assert abs(trip_at(result.code, offset, 1.0e-3)) <= 0.5e-3 + 1e-9
    assert np.sign(result.residual_v) == np.sign(trip_at(result.code, offset, 1.0e-3)) or abs(result.residual_v) < 0.1e-3


def test_nearer_neighbour_is_kept():
    # At 85 C the step is 1.19 mV. An offset of 1.75 mV is left at 1.155 mV by the last code before
    # the flip and at 0.035 mV by the next one, which must be the one kept.
    step, offset = 1.19e-3, 1.75e-3 + 15.5 * 1.19e-3 - 16 * 1.19e-3
    result = trim.search(synthetic_tester(offset, step, 0.3e-3), 0.3e-3)
    assert abs(trip_at(result.code, offset, step)) < 0.6e-3


def test_equal_counts_in_both_orders_keep_the_lower_code():
    for first, second in ((6, 10), (10, 6)):
        records = {14: first, 15: second}

        def measure(code, decisions):
            ones = records.get(code, 0 if code < 14 else 16)
            return f"code {code} decisions {decisions} ones {ones}"

        assert trim.search(measure, 0.3e-3).code == 14


@pytest.mark.parametrize("low, high, expected", [(7, 12, 14), (2, 9, 15)])
def test_unequal_counts_in_both_orders(low, high, expected):
    records = {14: low, 15: high}

    def measure(code, decisions):
        ones = records.get(code, 0 if code < 14 else 16)
        return f"code {code} decisions {decisions} ones {ones}"

    assert trim.search(measure, 0.3e-3).code == expected


def test_noisy_counts_trim_most_samples():
    generator = np.random.default_rng(11)
    kept = 0
    for seed in range(40):
        offset = generator.normal(0, 3e-3)
        result = trim.search(synthetic_tester(offset, 1.0e-3, 0.3e-3, seed=seed), 0.3e-3)
        kept += abs(trip_at(result.code, offset, 1.0e-3)) <= 1e-3
    assert kept >= 38


def test_residual_sign_and_scale():
    noise = 0.4e-3
    more_ones = trim.residual(trim.Count(15, 16, 12), noise)
    fewer_ones = trim.residual(trim.Count(15, 16, 4), noise)
    assert more_ones < 0 < fewer_ones
    assert more_ones == pytest.approx(-noise * norm.ppf(12 / 16))
    assert trim.residual(trim.Count(15, 16, 8), noise) == pytest.approx(0.0)
    assert trim.residual(trim.Count(15, 16, 12), 2 * noise) == pytest.approx(2 * more_ones)


@pytest.mark.parametrize("record", [
    "code 15 decisions 16",
    "code 15 decisions 16 ones 9x",
    "",
    "code 15 decisions 16 ones 17",
    "code 14 decisions 16 ones 8",
    "code 15 decisions 8 ones 4",
    None,
])
def test_truncated_or_garbled_tester_data_fails(record):
    def measure(code, decisions):
        return record if code == 15 else f"code {code} decisions {decisions} ones {0 if code < 15 else 16}"

    with pytest.raises(MeasurementError):
        trim.search(measure, 0.3e-3)


def test_missing_noise_fails():
    with pytest.raises(MeasurementError):
        trim.residual(trim.Count(15, 16, 8), 0.0)
