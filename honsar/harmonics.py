"""Harmonic content of a tracked sine"""

import argparse
import sys

import numpy as np

from honsar.waveforms import MeasurementError, read_table

# Grid points a period and the harmonics summed
# ngspice steps are uneven, so the period is resampled onto an even grid before the transform.
POINTS = 4096
HIGHEST_HARMONIC = 9


def harmonic_amplitudes(time, signal, frequency_hz, start_s, highest=HIGHEST_HARMONIC):
    """Peak amplitude of harmonics 1 to highest over one period from start_s."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    period = 1 / frequency_hz
    if start_s < time[0] or start_s + period > time[-1]:
        raise MeasurementError(f"the table spans {time[0]:.4g} s to {time[-1]:.4g} s, "
                               f"not one whole period from {start_s:.4g} s")
    inside = (time >= start_s) & (time <= start_s + period)
    if np.count_nonzero(inside) < 4 * highest:
        raise MeasurementError(f"only {np.count_nonzero(inside)} points in the period, too few for {highest} harmonics")

    grid = start_s + period * np.arange(POINTS) / POINTS
    spectrum = np.fft.rfft(np.interp(grid, time, signal)) / POINTS
    return 2 * np.abs(spectrum[1:highest + 1])


def harmonics_rms(amplitudes):
    """Rms of every harmonic above the fundamental."""
    return float(np.sqrt(np.sum(np.asarray(amplitudes[1:]) ** 2) / 2))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table with time and top_difference")
    parser.add_argument("--frequency", type=float, default=10e3, help="input frequency, Hz")
    parser.add_argument("--start", type=float, default=10e-6, help="start of the period, s")
    arguments = parser.parse_args()
    try:
        table = read_table(arguments.table, ["time", "top_difference"])
        amplitudes = harmonic_amplitudes(table["time"], table["top_difference"], arguments.frequency, arguments.start)
    except MeasurementError as error:
        print(f"harmonics: {error}", file=sys.stderr)
        return 1
    print(f"harmonics: fundamental {amplitudes[0]:.5f} V peak, harmonics 2 to {HIGHEST_HARMONIC} in mV peak: "
          + " ".join(f"{value * 1e3:.4f}" for value in amplitudes[1:]), flush=True)
    print(f"fundamental_v = {amplitudes[0]:.6f}")
    print(f"hd2_mv = {amplitudes[1] * 1e3:.5f}")
    print(f"hd3_mv = {amplitudes[2] * 1e3:.5f}")
    print(f"harmonics_mv = {harmonics_rms(amplitudes) * 1e3:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
