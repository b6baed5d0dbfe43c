"""Code errors of consecutive conversions"""

import argparse
import sys

import numpy as np

from honsar.waveforms import MeasurementError, crossings, read_table, value_after

FULL_SCALE_V = 1.8
CODES = 1024
LSB_V = FULL_SCALE_V / CODES
DATA_BITS = 10
PERIOD_S = 312.5e-9

# Sampling instant to end of conversion, in clock periods
# The sample falls at the end of the fifth tracking cycle and eoc rises ten cycles later.
DECISION_PERIODS = 10


def ideal_code(difference_v):
    """Continuous ideal code: code k spans (k - 512) to (k - 511) LSB, so its centre is k - 511.5."""
    return np.asarray(difference_v) / LSB_V + CODES / 2 - 0.5


def code_errors(codes, differences_v):
    return np.asarray(codes, dtype=float) - ideal_code(differences_v)


def conversions(table, threshold_v, settle_s=10e-9):
    """(sampling instants, codes) of every complete conversion in a table from the converter benches."""
    time = table["time"]
    sampled = crossings(time, table["v(sample)"], threshold_v, rising=False)
    finished = crossings(time, table["v(eoc)"], threshold_v, rising=True)
    if len(finished) == 0:
        raise MeasurementError("no conversion finished: eoc never rose")

    instants, codes = [], []
    for end in finished:
        earlier = sampled[sampled < end]
        if len(earlier) == 0:
            raise MeasurementError(f"the conversion ending at {end:.4g} s has no sampling instant before it")
        start = earlier[-1]
        periods = (end - start) / PERIOD_S
        if abs(periods - DECISION_PERIODS) > 0.5:
            raise MeasurementError(f"the conversion ending at {end:.4g} s took {periods:.2f} periods, not {DECISION_PERIODS}")
        code = 0
        for bit in range(DATA_BITS - 1, -1, -1):
            level = value_after(time, table[f"v(d{bit})"], end + settle_s)
            code = 2 * code + int(level > threshold_v)
        instants.append(start)
        codes.append(code)
    return np.array(instants), np.array(codes)


def fit_delay(time, difference_v, instants, codes, longest_s=300e-9, step_s=0.5e-9):
    """The aperture delay that gives the least spread of code errors.

    The held top plate lags a moving input by the time constant of the source, the switch and the DAC,
    which is a delay and not an error of the converter.
    """
    delays = np.arange(0.0, longest_s + step_s / 2, step_s)
    spreads = [np.var(code_errors(codes, np.interp(instants - delay, time, difference_v))) for delay in delays]
    return float(delays[int(np.argmin(spreads))])


# Columns of a converter bench's table
COLUMNS = ["time", "input_difference", "v(sample)", "v(eoc)", *[f"v(d{bit})" for bit in range(DATA_BITS)]]


def report(path, threshold_v, fit):
    return report_table(read_table(path, COLUMNS), threshold_v, fit)[0]


def report_table(table, threshold_v, fit):
    """Print every conversion with its error against the ideal code. Returns (errors, codes)."""
    instants, codes = conversions(table, threshold_v)
    delay = fit_delay(table["time"], table["input_difference"], instants, codes) if fit else 0.0
    differences = np.interp(instants - delay, table["time"], table["input_difference"])
    errors = code_errors(codes, differences)

    print(f"conversion: {len(codes)} conversions, aperture delay {delay * 1e9:.1f} ns")
    for number, (instant, difference, code, error) in enumerate(zip(instants, differences, codes, errors)):
        print(f"conversion {number}: sampled at {instant * 1e6:.4f} us, input {difference * 1e3:+.2f} mV, code {code}, error {error:+.2f} LSB")
    print(f"conversions = {len(codes)}")
    print(f"aperture_delay_ns = {delay * 1e9:.2f}")
    print(f"error_lsb = {np.max(np.abs(errors)):.4f}")
    return errors, codes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Code errors of the conversions in a converter bench's table")
    parser.add_argument("table", help="wrdata table with time, input_difference, v(sample), v(eoc) and v(d9) to v(d0)")
    parser.add_argument("--threshold", type=float, default=0.6, help="logic threshold, V")
    parser.add_argument("--no-delay", action="store_true", help="compare with the input at the sampling instant itself")
    arguments = parser.parse_args(argv)
    try:
        report(arguments.table, arguments.threshold, not arguments.no_delay)
    except MeasurementError as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
