"""Honsar whole converter on eight held inputs, trimmed at its corner"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from benches.trim import residual_trip, trim_comparator  # noqa: E402
from honsar import block_runs, conversion, model  # noqa: E402
from honsar.comparator_bench import Comparator, logic_threshold  # noqa: E402
from honsar.converter_bench import mid_code_input, run_held_inputs, stepped_levels  # noqa: E402
from honsar.waveforms import MeasurementError, read_table  # noqa: E402

# Held inputs at code centres, four of each sign up to about 0.79 V
# Large and near-zero values of opposite sign alternate, so that each conversion must acquire its input.
CODES = (961, 506, 62, 517, 813, 358, 210, 665)


def log(text):
    print(f"adc_dc: {text}", flush=True)


def pwl_source(text):
    """The deck's PWL text of one input side as a function of time, held at its ends."""
    points = np.array(text.split(), dtype=float).reshape(-1, 2)
    return lambda time: np.interp(time, points[:, 0], points[:, 1])


def model_codes(folder, levels, instants, trip_v, gain_code):
    """Model codes of the same inputs, noise off, on parameters from this corner's own runs.

    The DAC and the switch get their block runs here, and the comparator's trip comes from the trim's
    session at the code in use.
    """
    figures, _ = block_runs.sampling_figures(folder, log, gain_code)
    parameters = model.parameters_from(figures | {"offset_v": trip_v, "noise_v": 0.0})
    positive, negative = (pwl_source(text) for text in stepped_levels(levels))
    return model.convert(parameters, model.sample(parameters, positive, negative, instants))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        comparator = Comparator(folder)
        try:
            result, _ = trim_comparator(comparator, log)

            # Trip at the trim code without noise, for the model
            # A count of none or all of 16 bounds the residual only, so a bisection reads the trip itself.
            trip = residual_trip(comparator, result.code, result.residual_v)
        finally:
            comparator.close()

        # Gain code at this corner
        gain_code, _ = block_runs.find_gain_code(folder, log)

        levels = [mid_code_input(code) for code in CODES]
        print(f"adc_dc: converting {len(levels)} held inputs at trim code {result.code} and gain code {gain_code}",
              flush=True)
        table = read_table(run_held_inputs(folder, levels, result.code, gain_code),
                           ["time", "input_difference", "v(sample)", "v(eoc)", *[f"v(d{bit})" for bit in range(conversion.DATA_BITS)]])
        instants, codes = conversion.conversions(table, logic_threshold())
        if len(codes) != len(levels):
            raise MeasurementError(f"{len(codes)} conversions finished, not {len(levels)}")
        errors = conversion.code_errors(codes, levels)

        # Model with noise off at the transistors' sampling instants
        predicted = model_codes(folder, levels, instants, trip, gain_code)
        for level, code, error, expected in zip(levels, codes, errors, predicted):
            log(f"input {level * 1e3:+8.2f} mV, code {code:4d}, error {error:+.2f} LSB, model {expected:4d}")
        print(f"trim_code = {result.code}")
        print(f"gain_code = {gain_code}")
        print(f"error_lsb = {np.max(np.abs(errors)):.4f}")
        print(f"model_trip_mv = {trip * 1e3:.4f}")
        print(f"model_error_lsb = {np.max(np.abs(predicted - codes)):.4f}")
    except MeasurementError as error:
        print(f"adc_dc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
