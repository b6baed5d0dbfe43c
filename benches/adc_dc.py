"""Honsar whole converter on eight held inputs, trimmed at its corner"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from benches.trim import trim_comparator  # noqa: E402
from honsar import conversion  # noqa: E402
from honsar.comparator_bench import Comparator, logic_threshold  # noqa: E402
from honsar.converter_bench import mid_code_input, run_held_inputs  # noqa: E402
from honsar.waveforms import MeasurementError, read_table  # noqa: E402

# Held inputs at code centres, four of each sign up to about 0.79 V
# Large and near-zero values of opposite sign alternate, so that each conversion must acquire its input.
CODES = (961, 506, 62, 517, 813, 358, 210, 665)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        comparator = Comparator(folder)
        try:
            result, _ = trim_comparator(comparator, lambda text: print(f"adc_dc: {text}", flush=True))
        finally:
            comparator.close()

        levels = [mid_code_input(code) for code in CODES]
        print(f"adc_dc: converting {len(levels)} held inputs at trim code {result.code}", flush=True)
        table = read_table(run_held_inputs(folder, levels, result.code),
                           ["time", "input_difference", "v(sample)", "v(eoc)", *[f"v(d{bit})" for bit in range(conversion.DATA_BITS)]])
        instants, codes = conversion.conversions(table, logic_threshold())
        if len(codes) != len(levels):
            raise MeasurementError(f"{len(codes)} conversions finished, not {len(levels)}")
        errors = conversion.code_errors(codes, levels)
        for level, code, error in zip(levels, codes, errors):
            print(f"adc_dc: input {level * 1e3:+8.2f} mV, code {code:4d}, error {error:+.2f} LSB")
        print(f"trim_code = {result.code}")
        print(f"error_lsb = {np.max(np.abs(errors)):.4f}")
    except MeasurementError as error:
        print(f"adc_dc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
