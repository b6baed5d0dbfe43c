"""Tests of the waveform helpers' window average"""

import numpy as np
import pytest

from honsar.waveforms import MeasurementError, window_average


def test_window_average_of_a_ramp_on_uneven_points():
    time = np.array([0.0, 1e-9, 1.5e-9, 4e-9, 6e-9])
    assert window_average(time, 2 * time, 1e-9, 4e-9) == pytest.approx(5e-9)


def test_window_with_one_point_fails():
    time = np.array([0.0, 1e-9, 4e-9])
    with pytest.raises(MeasurementError, match="fewer than two points"):
        window_average(time, time, 0.5e-9, 2e-9)
