"""Production trim of the comparator offset"""

import dataclasses
import re

from scipy.stats import norm

from honsar.waveforms import MeasurementError

CODES = 32
BITS = 5
RECORD = re.compile(r"^code (\d+) decisions (\d+) ones (\d+)$")


@dataclasses.dataclass(frozen=True)
class Count:
    """One tester record: the ones among decisions at a trim code, with the inputs shorted."""

    code: int
    decisions: int
    ones: int

    @property
    def distance(self):
        """How far the share of ones lies from one half, in decisions."""
        return abs(2 * self.ones - self.decisions)


@dataclasses.dataclass(frozen=True)
class Result:
    code: int
    residual_v: float
    counts: tuple


def parse(record, code, decisions):
    """A tester record for the code that was asked for, or MeasurementError."""
    match = RECORD.match(record.strip()) if isinstance(record, str) else None
    if not match:
        raise MeasurementError(f"tester record '{str(record)[:60]}' is not 'code C decisions N ones K'")
    found = Count(*map(int, match.groups()))
    if found.code != code:
        raise MeasurementError(f"tester record is for code {found.code}, not {code}")
    if found.decisions != decisions:
        raise MeasurementError(f"tester record has {found.decisions} decisions, not {decisions}")
    if found.ones > found.decisions:
        raise MeasurementError(f"tester record has {found.ones} ones of {found.decisions} decisions")
    return found


def residual(count, noise_v):
    """Input-referred offset left at a code, estimated from its count and the comparator's noise.

    More ones than half means that the comparator sees a positive input, so its trip point,
    the offset, is negative. A count of none or all says only that the offset lies beyond
    about two sigma of noise, and is reported as that bound.
    """
    if noise_v <= 0:
        raise MeasurementError("the residual needs the comparator's noise, which must be positive")
    share = min(max(count.ones, 0.5), count.decisions - 0.5) / count.decisions
    return -noise_v * float(norm.ppf(share))


def search(measure, noise_v, decisions=16):
    """Binary search of the trim code, most significant bit first, from decision counts.

    measure(code, decisions) returns a tester record. Ones rise with the code. The search keeps
    the highest code with fewer than half ones, then keeps whichever of it and the next code
    has its count nearer one half, since the flip alone can leave up to a whole step.
    """
    counts = {}

    def count(code):
        if code not in counts:
            counts[code] = parse(measure(code, decisions), code, decisions)
        return counts[code]

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if 2 * count(trial).ones < decisions:
            code = trial

    if code == 0 and 2 * count(0).ones >= decisions:
        best = count(0)
    elif code == CODES - 1:
        best = count(code)
    else:
        best = min(count(code), count(code + 1), key=lambda found: (found.distance, found.code))
    return Result(best.code, residual(best, noise_v), tuple(counts[key] for key in sorted(counts)))
