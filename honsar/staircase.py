"""Trip point of a comparator from one input staircase"""

import argparse
import sys

import numpy as np

from honsar.waveforms import MeasurementError, crossings, read_table


def decisions_at_edges(table, threshold_v, least=3):
    """(input levels, decisions) of each evaluation: the input halfway through it, the decision at its end."""
    time = table["time"]
    starts = crossings(time, table["v(clk)"], threshold_v, rising=True)
    ends = crossings(time, table["v(clk)"], threshold_v, rising=False)
    ends = ends[ends > starts[0]] if len(starts) else ends
    if len(ends) < least:
        raise MeasurementError(f"only {len(ends)} evaluations in the record")
    middles = [(starts[starts < end][-1] + end) / 2 for end in ends]
    levels = np.interp(middles, time, table["input_difference"])
    decisions = (np.interp(ends, time, table["v(comp)"]) > threshold_v).astype(int)
    return levels, decisions


def trip_point(levels, decisions):
    """The input at which decisions turn from 0 to 1, from the ones on a rising staircase.

    Each level stands for the input from halfway to the level below it to halfway to the level above,
    and each 1 moves the trip down by that width. On equal steps this is the count of ones times the step.
    A noisy comparator flips back and forth near its trip point; counting ones still gives the mean trip
    point, where a search for the first 1 would be pulled by the noise.
    """
    levels, decisions = np.asarray(levels, dtype=float), np.asarray(decisions, dtype=int)
    if len(levels) != len(decisions) or len(levels) < 3:
        raise MeasurementError("a staircase needs as many decisions as levels, and at least three")
    if not set(np.unique(decisions)) <= {0, 1}:
        raise MeasurementError("a decision is neither 0 nor 1")
    steps = np.diff(levels)
    if np.median(steps) <= 0:
        raise MeasurementError("the staircase does not rise")
    if np.any(steps <= 0.01 * np.median(steps)):
        raise MeasurementError("two levels of the staircase are equal or fall")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise MeasurementError("the trip point lies outside the staircase")
    edges = np.concatenate(([levels[0] - steps[0] / 2], levels[:-1] + steps / 2, [levels[-1] + steps[-1] / 2]))
    return float(edges[-1] - np.sum(decisions * np.diff(edges)))


def bisect_trip(decide, low_v, high_v, resolution_v, moves=4):
    """Trip point of a noiseless comparator by bisection, to within half of resolution_v.

    decide(level) is the decision, 1 above the trip. The window's ends are not probed first. A bisection
    that ends against one of them probes that end once, and where the trip lies beyond it, the window
    moves by its width that way, at most moves times. Returns (trip, probes).
    """
    if not (high_v > low_v and resolution_v > 0):
        raise MeasurementError("a bisection needs a window that rises and a resolution above zero")
    probes = 0

    def probe(level):
        nonlocal probes
        probes += 1
        decision = decide(level)
        if decision not in (0, 1):
            raise MeasurementError(f"a decision of {decision!r} is neither 0 nor 1")
        return decision

    width = high_v - low_v
    for _ in range(moves + 1):
        low, high = low_v, high_v
        while high - low > resolution_v * (1 + 1e-9):
            middle = (low + high) / 2
            if probe(middle):
                high = middle
            else:
                low = middle
        if low == low_v and probe(low_v):
            low_v, high_v = low_v - width, low_v
        elif high == high_v and not probe(high_v):
            low_v, high_v = high_v, high_v + width
        else:
            return (low + high) / 2, probes
    raise MeasurementError(f"the trip lies beyond {moves} moves of a {width * 1e3:.3f} mV window")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset of a comparator from a staircase table")
    parser.add_argument("table", help="wrdata table with time, input_difference, v(comp) and v(clk)")
    parser.add_argument("--threshold", type=float, default=0.6, help="logic threshold, V")
    parser.add_argument("--skip", type=int, default=1, help="evaluations to drop at the start, before the first level settles")
    arguments = parser.parse_args(argv)
    try:
        table = read_table(arguments.table, ["time", "input_difference", "v(comp)", "v(clk)"])
        levels, decisions = decisions_at_edges(table, arguments.threshold)
        levels, decisions = levels[arguments.skip:], decisions[arguments.skip:]
        print(f"staircase: {len(levels)} levels from {levels[0] * 1e3:+.3f} mV to {levels[-1] * 1e3:+.3f} mV, {int(np.sum(decisions))} ones")
        print(f"offset_mv = {trip_point(levels, decisions) * 1e3:.4f}")
    except MeasurementError as error:
        print(f"staircase: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
