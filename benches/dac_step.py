"""Honsar DAC gain as the input sees it, at the gain code found at this corner"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from honsar import block_runs  # noqa: E402
from honsar.waveforms import MeasurementError  # noqa: E402

# Switched units of a side
SWITCHED_UNITS = 1022


def log(text):
    print(f"dac_step: {text}", flush=True)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        # Gain code from codes 0 and 15
        log("bit 8 against a sampled +vref/2 at gain codes 0 and 15, with the switches and the comparator attached")
        code, (first, last) = block_runs.find_gain_code(folder, log)

        # Gain at the code found
        log(f"bit 8 against a sampled +vref/2 at gain code {code}")
        found = block_runs.gain_step(folder, code)
        log(f"held {found.held_v * 1e3:.3f} mV of {found.input_v * 1e3:.3f} mV, moved {found.move_v * 1e3:.3f} mV, "
            f"residue {found.residue_v * 1e3:+.4f} mV")
    except MeasurementError as error:
        print(f"dac_step: {error}", file=sys.stderr)
        return 1

    # Cp as the input sees it at code 0: Cs = 1024 Cu / gain
    print(f"gain_error_code0_pct = {first.error_pct:.5f}")
    print(f"gain_error_code15_pct = {last.error_pct:.5f}")
    print(f"parasitic_units = {1024 / first.gain - SWITCHED_UNITS:.4f}")
    print(f"gain_code = {code}")
    print(f"gain_error_pct = {found.error_pct:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
