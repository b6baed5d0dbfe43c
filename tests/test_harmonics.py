"""Tests of the harmonic content of a tracked sine"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from honsar import harmonics
from honsar.waveforms import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 10e3


def uneven_time(stop=120e-6, seed=3):
    steps = np.random.default_rng(seed).uniform(5e-9, 40e-9, int(stop / 20e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def sine(time, amplitude, harmonic=1, phase=0.0):
    return amplitude * np.sin(2 * np.pi * harmonic * FREQUENCY * time + phase)


def test_pure_sine_has_no_harmonics():
    time = uneven_time()
    found = harmonics.harmonic_amplitudes(time, 0.9 * np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, 10e-6)
    assert found[0] == pytest.approx(0.9, rel=1e-4)
    assert harmonics.harmonics_rms(found) < 2e-6


@pytest.mark.parametrize("third, fifth", [(1e-3, 0.2e-3), (0.2e-3, 1e-3)])
def test_known_harmonics_in_both_orders(third, fifth):
    time = uneven_time()
    signal = sine(time, 0.9) + sine(time, third, 3, 0.4) + sine(time, fifth, 5, 1.1)
    found = harmonics.harmonic_amplitudes(time, signal, FREQUENCY, 10e-6)
    assert found[2] == pytest.approx(third, rel=0.02)
    assert found[4] == pytest.approx(fifth, rel=0.02)
    assert harmonics.harmonics_rms(found) == pytest.approx(np.sqrt((third ** 2 + fifth ** 2) / 2), rel=0.02)


def test_factor_of_two_is_seen():
    time = uneven_time()
    single = harmonics.harmonics_rms(harmonics.harmonic_amplitudes(time, sine(time, 0.9) + sine(time, 0.5e-3, 3), FREQUENCY, 10e-6))
    double = harmonics.harmonics_rms(harmonics.harmonic_amplitudes(time, sine(time, 0.9) + sine(time, 1e-3, 3), FREQUENCY, 10e-6))
    assert double / single == pytest.approx(2, rel=0.01)


def test_short_table_fails():
    time = uneven_time(stop=50e-6)
    with pytest.raises(MeasurementError, match="whole period"):
        harmonics.harmonic_amplitudes(time, sine(time, 0.9), FREQUENCY, 10e-6)


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "tracking.dat"
    table.write_text("time top_difference\n0 0.1\n1e-8 x\n")
    done = subprocess.run([sys.executable, "-m", "honsar.harmonics", str(table)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "not a number" in done.stderr


def test_missing_table_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "honsar.harmonics", str(tmp_path / "none.dat")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "no such table" in done.stderr
