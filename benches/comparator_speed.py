"""Honsar comparator resolve time about its trip point"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from honsar.comparator_bench import find_trip, run_bench  # noqa: E402

# Trim codes either side of mid-scale
# The trim DAC has no zero code, so each code leaves a systematic offset of half a step of one sign.
CODES = (15, 16)
SWING_V = 0.9e-3

# Trip search
# The trip at codes 15 and 16 lies within about a step of zero; a bisection reads it to 0.1 mV.
SEARCH = {"half_span_v": 1.6e-3, "resolution_v": 0.1e-3}


def measure(comparator):
    worst = 0.0
    for code in CODES:
        print(f"comparator_speed: trip search at trim code {code}", flush=True)
        trip = find_trip(comparator, code, 0.0, **SEARCH)
        print(f"comparator_speed: trip point {trip * 1e3:+.3f} mV, inputs {SWING_V * 1e3:.1f} mV either side", flush=True)
        times = comparator.resolve(trip, SWING_V, code)
        print(f"comparator_speed: code {code} resolve times " + ", ".join(f"{time * 1e9:.2f} ns" for time in times), flush=True)
        print(f"trip_code{code}_mv = {trip * 1e3:.4f}")
        worst = max(worst, *times)
    print(f"resolve_ns = {worst * 1e9:.3f}")


if __name__ == "__main__":
    sys.exit(run_bench("comparator_speed", measure))
