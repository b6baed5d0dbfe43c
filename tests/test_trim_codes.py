"""Tests of the trim carry bench's measurement"""

import numpy as np
import pytest

from benches import trim, trim_codes
from honsar.comparator_bench import find_trip
from honsar.waveforms import MeasurementError

STEP = 1.2e-3


def linear(step=STEP, offset=0.0):
    return {code: offset + (15.5 - code) * step for code in trim_codes.CODES}


def test_linear_trim_gives_unit_ratios():
    mean, ratios = trim_codes.carry_steps(linear(offset=0.3e-3))
    assert mean == pytest.approx(STEP)
    assert all(ratio == pytest.approx(1.0) for ratio in ratios.values())


@pytest.mark.parametrize("carry", trim_codes.CARRIES)
def test_a_dead_carry_is_the_smallest_whichever_it_is(carry):
    trips = linear()
    for code in trim_codes.CODES:
        if code >= carry[1]:
            trips[code] += 0.9 * STEP
    _, ratios = trim_codes.carry_steps(trips)
    assert min(ratios, key=ratios.get) == carry
    assert ratios[carry] == pytest.approx(0.1 / (1 - 0.9 / 31), rel=1e-6)


@pytest.mark.parametrize("carry", trim_codes.CARRIES)
def test_a_wide_carry_is_the_largest_whichever_it_is(carry):
    trips = linear()
    for code in trim_codes.CODES:
        if code >= carry[1]:
            trips[code] -= STEP
    _, ratios = trim_codes.carry_steps(trips)
    assert max(ratios, key=ratios.get) == carry
    assert ratios[carry] > 1.9


def test_reversed_carry_reads_negative():
    trips = linear()
    trips[15], trips[16] = -0.05e-3, 0.05e-3
    _, ratios = trim_codes.carry_steps(trips)
    assert ratios[(15, 16)] < 0


def test_missing_code_fails():
    trips = linear()
    del trips[23]
    with pytest.raises(MeasurementError, match="23"):
        trim_codes.carry_steps(trips)


def test_rising_trip_fails():
    with pytest.raises(MeasurementError, match="does not fall"):
        trim_codes.carry_steps(linear(step=-STEP))


def test_not_finite_trip_fails():
    trips = linear()
    trips[8] = float("nan")
    with pytest.raises(MeasurementError, match="finite"):
        trim_codes.carry_steps(trips)


class Ideal:
    """A comparator whose trip point at each code is known, with seeded gaussian noise at its input when given."""

    def __init__(self, trips, sigma_v=0.0, seed=0):
        self.trips = trips
        self.sigma_v, self.generator = sigma_v, np.random.default_rng(seed)
        self.probes = 0

    def add_noise(self, sigma_v):
        self.sigma_v = sigma_v

    def decide(self, code, level_v):
        self.probes += 1
        noise = self.generator.normal(0, self.sigma_v) if self.sigma_v else 0.0
        return int(level_v + noise > self.trips[code])


@pytest.mark.parametrize("shift", [0.0, 4e-3, -4e-3])
def test_search_finds_a_known_trip_also_outside_the_first_window(shift, capsys):
    trips = linear()
    trips[16] += shift
    comparator = Ideal(trips)
    found = find_trip(comparator, 16, -0.5 * STEP, **trim_codes.INNER_SEARCH)
    assert found == pytest.approx(trips[16], abs=trim_codes.INNER_SEARCH["resolution_v"] / 2 + 1e-12)
    assert comparator.probes >= (6 if shift else 5)


def test_whole_measurement_prints_its_figures(capsys):
    trips = linear()
    trips[15], trips[16] = 0.05e-3, -0.05e-3
    trim_codes.measure(Ideal(trips))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["carry_ratio_min"]) == pytest.approx(0.1e-3 / STEP, abs=0.1)
    assert float(printed["carry_ratio_max"]) == pytest.approx(1.0, abs=0.1)
    assert float(printed["trip_code0_mv"]) == pytest.approx(15.5 * STEP * 1e3, abs=0.1)


def test_residual_bisection_holds_its_trip():
    # The trim bench's bisection on 200 residuals, with the noise of the counts left on the comparator
    # The estimate it starts from is off by up to 2 mV either way, more than a count of none or all leaves.
    errors, probes = [], []
    for seed in range(200):
        residual = (seed % 21 - 10) * 0.1e-3
        estimate = residual + (seed % 9 - 4) * 0.5e-3
        comparator = Ideal({15: residual}, 0.3e-3, seed)
        errors.append(trim.residual_trip(comparator, 15, estimate) - residual)
        probes.append(comparator.probes)
    print(f"largest error {np.max(np.abs(errors)) * 1e3:.3f} mV, {np.mean(probes):.1f} decisions on average")
    assert np.max(np.abs(errors)) <= trim.RESOLUTION_V / 2 + 1e-12
    assert np.max(probes) <= 12 and np.mean(probes) <= 7
