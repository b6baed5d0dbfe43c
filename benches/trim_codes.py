"""Honsar clocked trip point at the trim DAC's carry codes"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from honsar.comparator_bench import find_trip, run_bench  # noqa: E402
from honsar.waveforms import MeasurementError  # noqa: E402

# Codes either side of each carry, and the two ends for the mean step
CODES = (0, 7, 8, 15, 16, 23, 24, 31)
CARRIES = ((7, 8), (15, 16), (23, 24))

# Trip searches
# The ends are found first, about a step of 1.1 mV; the inner codes are then looked for about
# (15.5 - code) mean steps. Each trip is read by bisection. The ends need less resolution, since their
# difference is divided by 31.
GUESSED_STEP_V = 1.1e-3
END_SEARCH = {"half_span_v": 6.4e-3, "resolution_v": 0.2e-3}
INNER_SEARCH = {"half_span_v": 1.6e-3, "resolution_v": 0.1e-3}


def carry_steps(trips):
    """Mean step and the carry steps as ratios to it, from {code: trip in V}.

    The trip falls as the code rises, so a step from code c to c + 1 is trip(c) - trip(c + 1).
    """
    missing = [code for code in CODES if code not in trips]
    if missing:
        raise MeasurementError(f"no trip at code {', '.join(map(str, missing))}")
    values = np.array([trips[code] for code in CODES], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a trip point is not finite")
    mean_step = (trips[0] - trips[31]) / 31
    if mean_step <= 0:
        raise MeasurementError(f"the trip does not fall from code 0 to code 31 (mean step {mean_step * 1e3:.4f} mV)")
    ratios = {carry: (trips[carry[0]] - trips[carry[1]]) / mean_step for carry in CARRIES}
    return mean_step, ratios


def measure(comparator):
    trips = {}
    for code in (0, 31):
        trips[code] = find_trip(comparator, code, (15.5 - code) * GUESSED_STEP_V, **END_SEARCH)
    mean_step = (trips[0] - trips[31]) / 31
    for code in CODES:
        if code not in trips:
            trips[code] = find_trip(comparator, code, trips[0] - code * mean_step, **INNER_SEARCH)
    mean_step, ratios = carry_steps(trips)
    for code in CODES:
        print(f"trip_code{code}_mv = {trips[code] * 1e3:.4f}")
    print(f"mean_step_mv = {mean_step * 1e3:.4f}")
    for (low, high), ratio in ratios.items():
        print(f"carry_{low}_{high}_ratio = {ratio:.4f}")
    print(f"carry_ratio_min = {min(ratios.values()):.4f}")
    print(f"carry_ratio_max = {max(ratios.values()):.4f}")


if __name__ == "__main__":
    sys.exit(run_bench("trim_codes", measure))
