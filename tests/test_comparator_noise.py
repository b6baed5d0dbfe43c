"""Tests of the comparator noise estimate's integration"""

import math

import numpy as np
import pytest

from honsar import comparator_noise
from honsar.waveforms import MeasurementError

FREQUENCY = np.logspace(0, 13, 13 * 20 + 1)


def test_white_noise_through_the_boxcar():
    density, window = 30e-9, 1.3e-9
    variance = comparator_noise.boxcar_variance(FREQUENCY, np.full(FREQUENCY.size, density), window)
    assert variance == pytest.approx(density ** 2 / (2 * window), rel=0.02)


def test_band_far_below_the_boxcar_passes_whole():
    frequency = np.linspace(0, 1e6, 101)
    variance = comparator_noise.boxcar_variance(frequency, np.full(frequency.size, 1e-6), 1e-9)
    assert variance == pytest.approx(1e-12 * 1e6, rel=1e-4)


@pytest.mark.parametrize("change", ["negative", "falling", "nan", "window", "short"])
def test_garbled_spectrum_fails(change):
    frequency, density, window = FREQUENCY.copy(), np.full(FREQUENCY.size, 1e-8), 1e-9
    if change == "negative":
        density[5] = -1e-8
    elif change == "falling":
        frequency = frequency[::-1]
    elif change == "nan":
        density[3] = math.nan
    elif change == "window":
        window = 0.0
    else:
        frequency, density = frequency[:1], density[:1]
    with pytest.raises(MeasurementError):
        comparator_noise.boxcar_variance(frequency, density, window)


def record(vdd=1.2, window=1.4e-9, gate=0.48, fall=True):
    """Three evaluations: clock edges at 10 ns + k period, StrongARM outputs falling linearly after each."""
    period = 312.5e-9
    time = np.arange(0, 3 * period, 0.02e-9)
    phase = np.mod(time - 10e-9, period)
    clock = np.where((phase > 0) & (phase < period / 2), vdd, 0.0)
    # outputs fall by a third of the supply over the window
    rate = vdd / 3 / window if fall else 0.0
    latch = np.where(clock > 0, np.maximum(vdd - rate * phase, 0.2), vdd)
    return {"time": time, "v(clk_comp)": clock, "v(xcomparator.latchp)": latch, "v(xcomparator.latchn)": latch,
            "v(xcomparator.outp)": np.full(time.size, gate + 1e-3), "v(xcomparator.outn)": np.full(time.size, gate - 1e-3)}


def test_windows_of_a_known_record():
    windows, gates = comparator_noise.integration_windows(record(), 1.2)
    assert len(windows) == 2
    assert windows == pytest.approx(1.4e-9, abs=0.05e-9)
    assert gates == pytest.approx(0.48, abs=1e-6)


def test_outputs_that_never_fall_fail():
    with pytest.raises(MeasurementError, match="do not fall"):
        comparator_noise.integration_windows(record(fall=False), 1.2)
