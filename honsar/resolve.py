"""Resolve time of a comparator"""

import numpy as np

from honsar.waveforms import MeasurementError, crossings


def resolve_times(time, clock, output, expected, threshold_v, period_s):
    """Clock rising edge to the output's crossing towards each expected decision, one a cycle.

    expected holds the decision (0 or 1) of each evaluation from the first rising edge on. A cycle
    whose decision equals the previous one is not timed, since the output does not move. A cycle
    whose output is still wrong at the next rising edge is given the whole period.
    """
    time, clock, output = (np.asarray(values, dtype=float) for values in (time, clock, output))
    starts = crossings(time, clock, threshold_v, rising=True)
    if len(starts) < len(expected):
        raise MeasurementError(f"{len(starts)} clock edges for {len(expected)} decisions")
    rises = crossings(time, output, threshold_v, rising=True)
    falls = crossings(time, output, threshold_v, rising=False)

    times = []
    for cycle in range(1, len(expected)):
        if expected[cycle] == expected[cycle - 1]:
            continue
        start = starts[cycle]
        end = starts[cycle + 1] if cycle + 1 < len(starts) else start + period_s
        moves = rises if expected[cycle] else falls
        inside = moves[(moves >= start) & (moves < end)]
        times.append(float(inside[0] - start) if len(inside) else period_s)
    if not times:
        raise MeasurementError("no expected decision changes the output")
    return times
