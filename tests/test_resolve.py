"""Tests of the comparator resolve time"""

import numpy as np
import pytest

from honsar.resolve import resolve_times
from honsar.waveforms import MeasurementError

PERIOD = 312.5e-9


def record(delays, decisions, initial=0):
    """A clock that rises every period from 10 ns, and an output that takes each decision after its delay."""
    time = np.arange(0, (len(decisions) + 1) * PERIOD, 0.1e-9)
    clock = np.where(((time - 10e-9) % PERIOD < PERIOD / 2) & (time >= 10e-9), 1.2, 0.0)
    output = np.full_like(time, 1.2 * initial)
    for cycle, (delay, decision) in enumerate(zip(delays, decisions)):
        edge = 10e-9 + cycle * PERIOD
        output[time >= edge + delay] = 1.2 * decision
    return time, clock, output


def test_known_delays():
    time, clock, output = record([5e-9, 7e-9, 12e-9, 3e-9], [0, 1, 0, 1])
    found = resolve_times(time, clock, output, [0, 1, 0, 1], 0.6, PERIOD)
    assert found == pytest.approx([7e-9, 12e-9, 3e-9], abs=0.2e-9)


@pytest.mark.parametrize("delays", [[5e-9, 40e-9, 9e-9], [5e-9, 9e-9, 40e-9]])
def test_worst_in_both_orders(delays):
    time, clock, output = record(delays, [0, 1, 0])
    assert max(resolve_times(time, clock, output, [0, 1, 0], 0.6, PERIOD)) == pytest.approx(40e-9, abs=0.2e-9)


def test_wrong_decision_takes_the_period():
    time, clock, output = record([5e-9, 6e-9, 6e-9], [0, 0, 1])
    found = resolve_times(time, clock, output, [0, 1, 0], 0.6, PERIOD)
    assert found[0] == PERIOD


def test_swapped_output_sense_is_seen():
    time, clock, output = record([5e-9, 6e-9, 8e-9, 4e-9], [1, 0, 1, 0], initial=1)
    found = resolve_times(time, clock, output, [0, 1, 0, 1], 0.6, PERIOD)
    assert max(found) == PERIOD


def test_missing_clock_fails():
    time, clock, output = record([5e-9, 6e-9], [0, 1])
    with pytest.raises(MeasurementError):
        resolve_times(time, np.zeros_like(clock), output, [0, 1], 0.6, PERIOD)


def test_no_change_fails():
    time, clock, output = record([5e-9, 6e-9], [1, 1])
    with pytest.raises(MeasurementError):
        resolve_times(time, clock, output, [1, 1], 0.6, PERIOD)
