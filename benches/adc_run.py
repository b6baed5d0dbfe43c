"""Honsar whole converter on consecutive conversions of a sine"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from honsar import block_runs, conversion  # noqa: E402
from honsar.converter_bench import SINE_START_S, run_sine, sine_stop  # noqa: E402
from honsar.model import sndr_db  # noqa: E402
from honsar.waveforms import MeasurementError, read_table, window_average  # noqa: E402

# Logic threshold of the table's digital outputs
THRESHOLD_V = 0.6


def main(argv=None):
    parser = argparse.ArgumentParser(description="Consecutive conversions of a sine on transistors")
    parser.add_argument("--conversions", type=int, default=8)
    parser.add_argument("--name", default="adc_run", help="name of the deck, its log and its table")
    parser.add_argument("--amplitude", type=float, default=0.85, help="differential peak, V (0.5 dB below full scale)")
    parser.add_argument("--frequency", type=float, default=21.875e3, help="Hz; 7 cycles in 64 conversions")
    parser.add_argument("--code", type=int, default=15, help="trim code")
    parser.add_argument("--cycles", type=int, help="sine cycles in the record; prints sndr_db when given")
    parser.add_argument("--gain-code", type=int, help="gain code; found from the gain runs at codes 0 and 15 when not given")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    name = arguments.name

    try:
        # Gain code at this corner
        gain_code = arguments.gain_code
        if gain_code is None:
            gain_code, _ = block_runs.find_gain_code(folder, lambda text: print(f"{name}: {text}", flush=True))

        # Convert
        print(f"{name}: {arguments.conversions} conversions at trim code {arguments.code} and gain code {gain_code}",
              flush=True)
        table = run_sine(folder, name, arguments.conversions, arguments.code, gain_code, arguments.amplitude,
                         arguments.frequency)

        # Codes and errors
        # The table runs to tens of megabytes, so it is read once for codes and currents alike.
        record = read_table(table, conversion.COLUMNS + ["i(vavdd)", "i(vreference_sense)"])
        errors, codes = conversion.report_table(record, THRESHOLD_V, fit=True)
        if len(errors) != arguments.conversions:
            raise MeasurementError(f"{len(errors)} conversions in the table, not {arguments.conversions}")
        if arguments.cycles:
            print(f"sndr_db = {sndr_db(codes, arguments.cycles):.2f}")

        # Supply currents over the record
        start, stop = SINE_START_S, sine_stop(arguments.conversions)
        avdd = window_average(record["time"], record["i(vavdd)"], start, stop)
        reference = window_average(record["time"], record["i(vreference_sense)"], start, stop)
        print(f"avdd_current = {avdd:.6g}")
        print(f"reference_current = {reference:.6g}")
        print(f"analog_ua = {-1e6 * avdd + 1e6 * reference:.5g}")
        print(f"gain_code = {gain_code}")
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
