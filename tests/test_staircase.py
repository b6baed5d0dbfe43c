"""Tests of the staircase trip point"""

import numpy as np
import pytest

from honsar import staircase
from honsar.waveforms import MeasurementError

STEP = 0.25e-3
LEVELS = -10e-3 + STEP * np.arange(81)


def ideal(trip):
    return (LEVELS > trip).astype(int)


@pytest.mark.parametrize("trip", [-3.1e-3, 0.0, 0.1e-3, 4.6e-3, -9.8e-3])
def test_clean_staircase(trip):
    found = staircase.trip_point(LEVELS, ideal(trip))
    assert abs(found - trip) <= STEP / 2 + 1e-12


def test_sign_and_scale():
    assert staircase.trip_point(LEVELS, ideal(2e-3)) == pytest.approx(2e-3, abs=STEP / 2 + 1e-12)
    assert staircase.trip_point(LEVELS, ideal(-2e-3)) == pytest.approx(-2e-3, abs=STEP / 2 + 1e-12)
    assert staircase.trip_point(LEVELS * 2, ideal(2e-3)) == pytest.approx(4e-3, abs=STEP + 1e-12)


def test_noisy_decisions_give_the_mean_trip():
    generator = np.random.default_rng(7)
    trip, sigma = 1.3e-3, 0.8e-3
    found = [staircase.trip_point(LEVELS, (LEVELS + generator.normal(0, sigma, LEVELS.size) > trip).astype(int)) for _ in range(200)]
    assert np.mean(found) == pytest.approx(trip, abs=0.1e-3)


def test_trip_outside_fails():
    with pytest.raises(MeasurementError, match="outside"):
        staircase.trip_point(LEVELS, ideal(20e-3))
    with pytest.raises(MeasurementError, match="outside"):
        staircase.trip_point(LEVELS, ideal(-20e-3))


def test_falling_staircase_fails():
    with pytest.raises(MeasurementError, match="rise"):
        staircase.trip_point(LEVELS[::-1], ideal(0.0)[::-1])


def test_repeated_level_fails():
    levels = np.append(LEVELS, LEVELS[-1])
    with pytest.raises(MeasurementError, match="equal"):
        staircase.trip_point(levels, (levels > 0).astype(int))


@pytest.mark.parametrize("trip", [-7.4e-3, -4.9e-3, -0.3e-3, 2.2e-3, 5.6e-3, 9.1e-3])
def test_coarse_outer_levels(trip):
    # The offset bench's staircase: 1 mV steps beyond 5 mV, 0.5 mV steps within
    levels = np.concatenate((np.arange(-10, -5) * 1e-3, np.arange(-10, 11) * 0.5e-3, np.arange(6, 11) * 1e-3))
    step = 1e-3 if abs(trip) > 5e-3 else 0.5e-3
    assert abs(staircase.trip_point(levels, (levels > trip).astype(int)) - trip) <= step / 2 + 1e-12


def test_unequal_lengths_fail():
    with pytest.raises(MeasurementError):
        staircase.trip_point(LEVELS, ideal(0.0)[:-1])


def write_record(path, trip, clock_edges=True):
    period = 312.5e-9
    time = np.arange(0, 10e-9 + 80.5 * period + 20e-9, period / 40)
    phase = ((time - 10e-9) % period) < period / 2
    clock = np.where(phase, 1.2, 0.0) if clock_edges else np.zeros_like(time)
    index = np.clip(np.floor((time - 10e-9 - period / 2 - 5e-9) / period) + 1, 0, 80)
    difference = -10e-3 + STEP * index
    comp = np.zeros_like(time)
    for number in range(1, len(time)):
        comp[number] = comp[number - 1]
        if phase[number] and not phase[number - 1]:
            comp[number] = 1.2 if difference[number] > trip else 0.0
    lines = ["time input_difference v(comp) v(clk)"] + [f"{t:.9e} {d:.9e} {c:.9e} {k:.9e}" for t, d, c, k in zip(time, difference, comp, clock)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_command_on_a_record(tmp_path, capsys):
    assert staircase.main([str(write_record(tmp_path / "offset.dat", -2.2e-3))]) == 0
    line = [text for text in capsys.readouterr().out.split("\n") if text.startswith("offset_mv")][0]
    assert float(line.split("=")[1]) == pytest.approx(-2.2, abs=0.13)


def test_command_without_clock_fails(tmp_path):
    assert staircase.main([str(write_record(tmp_path / "offset.dat", 1e-3, clock_edges=False))]) == 1


def test_command_on_missing_record_fails(tmp_path):
    assert staircase.main([str(tmp_path / "none.dat")]) == 1


# Bisection of a noiseless comparator

@pytest.mark.parametrize("trip", [-1.53e-3, -0.2e-3, 0.0, 0.04e-3, 0.71e-3, 1.59e-3])
def test_bisection_inside_the_window(trip):
    found, probes = staircase.bisect_trip(lambda level: int(level > trip), -1.6e-3, 1.6e-3, 0.1e-3)
    print(f"trip {trip * 1e3:+.3f} mV found at {found * 1e3:+.4f} mV in {probes} probes")
    assert abs(found - trip) <= 0.05e-3 + 1e-12
    assert probes <= 6


@pytest.mark.parametrize("trip", [-4.1e-3, -1.65e-3, 1.7e-3, 5.3e-3])
def test_bisection_moves_to_a_trip_outside(trip):
    found, _ = staircase.bisect_trip(lambda level: int(level > trip), -1.6e-3, 1.6e-3, 0.1e-3)
    assert abs(found - trip) <= 0.05e-3 + 1e-12


def test_bisection_sign_and_scale():
    """A swapped sign or a factor of two in the levels shows in the trip."""
    found, _ = staircase.bisect_trip(lambda level: int(level > 0.8e-3), -1.6e-3, 1.6e-3, 0.1e-3)
    swapped, _ = staircase.bisect_trip(lambda level: int(-level < -0.8e-3), -1.6e-3, 1.6e-3, 0.1e-3)
    doubled, _ = staircase.bisect_trip(lambda level: int(2 * level > 0.8e-3), -1.6e-3, 1.6e-3, 0.1e-3)
    assert found == pytest.approx(0.8e-3, abs=0.05e-3 + 1e-12)
    assert swapped == pytest.approx(0.8e-3, abs=0.05e-3 + 1e-12)
    assert doubled == pytest.approx(0.4e-3, abs=0.05e-3 + 1e-12)


def test_bisection_beyond_its_moves_fails():
    with pytest.raises(MeasurementError, match="beyond"):
        staircase.bisect_trip(lambda level: int(level > 50e-3), -1.6e-3, 1.6e-3, 0.1e-3, moves=4)


@pytest.mark.parametrize("decision", [None, 2, "1"])
def test_bisection_garbled_decision_fails(decision):
    with pytest.raises(MeasurementError, match="neither"):
        staircase.bisect_trip(lambda level: decision, -1.6e-3, 1.6e-3, 0.1e-3)


def test_bisection_bad_window_fails():
    with pytest.raises(MeasurementError):
        staircase.bisect_trip(lambda level: 1, 1e-3, -1e-3, 0.1e-3)
