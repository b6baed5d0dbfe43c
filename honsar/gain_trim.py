"""Production trim of the DAC gain"""

import dataclasses
import math
import operator
import re

from honsar.conversion import CODES, FULL_SCALE_V, LSB_V
from honsar.waveforms import MeasurementError

GAIN_CODES = 16
MINIMUM_CONVERSIONS = 16
RECORD = re.compile(r"^gain (\d+) input ([+-]\d+(?:\.\d+)?) code (\d+)$")

# Tester's input resolution
# The records print the input to the microvolt.
INPUT_TOLERANCE_V = 0.5e-6 + 1e-12


@dataclasses.dataclass(frozen=True)
class GainCode:
    """The gain code to set (code) and where 1/G reaches 1 (exact, in gain codes)."""

    code: int
    exact: float


@dataclasses.dataclass(frozen=True)
class Result:
    code: int
    exact: float
    gains: tuple


def gain_code(value, name="gain code"):
    """A gain code 0 to 15 as an int, or MeasurementError."""
    try:
        code = operator.index(value)
    except TypeError:
        raise MeasurementError(f"{name} {value!r} is not an integer") from None
    if isinstance(value, bool) or not 0 <= code < GAIN_CODES:
        raise MeasurementError(f"{name} {value!r} is outside 0 to {GAIN_CODES - 1}")
    return code


def positive_gain(value, code):
    try:
        gain = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"the gain at code {code} is {value!r}, not a number") from None
    if not math.isfinite(gain) or gain <= 0:
        raise MeasurementError(f"the gain at code {code} is {gain}, not finite and positive")
    return gain


def code_from_gains(first_code, first_gain, second_code, second_gain):
    """The gain code where the input-referred gain G is 1, from G read at two codes.

    1/G = Cs(g)/(1024 Cu) falls linearly with the code g, so it is interpolated (or extrapolated)
    linearly to 1/G = 1. The readings may come in either order.
    """
    first_code = gain_code(first_code, "first gain code")
    second_code = gain_code(second_code, "second gain code")
    if first_code == second_code:
        raise MeasurementError(f"both gains were read at gain code {first_code}")
    readings = sorted([(first_code, positive_gain(first_gain, first_code)),
                       (second_code, positive_gain(second_gain, second_code))])
    (low_code, low_gain), (high_code, high_gain) = readings
    if low_gain == high_gain:
        raise MeasurementError(f"the gain is {low_gain:.6f} at gain codes {low_code} and {high_code}: no slope")

    # Slope of 1/G per gain code
    slope = (1 / high_gain - 1 / low_gain) / (high_code - low_code)
    if slope > 0:
        raise MeasurementError(
            f"the gain falls from {low_gain:.6f} at gain code {low_code} to {high_gain:.6f} at {high_code}, "
            "where more gain units must raise it")

    exact = low_code + (1 - 1 / low_gain) / slope
    if exact > GAIN_CODES - 0.5:
        raise MeasurementError(
            f"the part needs gain code {exact:.2f}, beyond {GAIN_CODES - 1}: its DAC is shorter than "
            "the gain units can mend")
    if exact < -0.5:
        raise MeasurementError(f"the part needs gain code {exact:.2f}, below 0: its DAC is long without gain units")
    code = min(max(math.floor(exact + 0.5), 0), GAIN_CODES - 1)
    return GainCode(code, exact)


def parse(records, input_v, gain_codes):
    """{(gain code, +1 or -1): [codes]} from the tester's records, one conversion a line, or MeasurementError.

    A record reads 'gain G input +V code C', with the input's sign always written.
    """
    if isinstance(records, str):
        records = records.splitlines()
    sets = {(code, sign): [] for code in gain_codes for sign in (+1, -1)}
    for number, record in enumerate(records, 1):
        match = RECORD.match(record.strip()) if isinstance(record, str) else None
        if not match:
            raise MeasurementError(f"tester record {number} '{str(record)[:60]}' is not 'gain G input +V code C'")
        gain, applied, code = int(match[1]), float(match[2]), int(match[3])
        if gain not in gain_codes:
            raise MeasurementError(f"tester record {number} is at gain code {gain}, not one of {sorted(gain_codes)}")
        sign = +1 if applied > 0 else -1
        if abs(applied - sign * input_v) > INPUT_TOLERANCE_V:
            raise MeasurementError(f"tester record {number} has input {match[2]} V, not +-{input_v:.6f} V")
        if code >= CODES:
            raise MeasurementError(f"tester record {number} has code {code}, outside 0 to {CODES - 1}")
        if code in (0, CODES - 1):
            raise MeasurementError(
                f"tester record {number} has code {code} at gain code {gain}, input {match[2]} V: "
                "the input may be clipped")
        sets[(gain, sign)].append(code)

    counts = {key: len(codes) for key, codes in sets.items()}
    for (gain, sign), count in counts.items():
        if count == 0:
            raise MeasurementError(f"no records at gain code {gain}, input {sign * input_v:+.6f} V")
    if len(set(counts.values())) > 1:
        listed = ", ".join(f"{count} at gain {gain} input {'+' if sign > 0 else '-'}"
                           for (gain, sign), count in sorted(counts.items()))
        raise MeasurementError(f"the sets have unequal counts: {listed}")
    count = next(iter(counts.values()))
    if count < MINIMUM_CONVERSIONS:
        raise MeasurementError(f"each set has {count} conversions, fewer than {MINIMUM_CONVERSIONS}")
    return sets


def gain_from_codes(plus_codes, minus_codes, input_v):
    """Input-referred gain from the codes of +V and of -V.

    Taking the difference of the two means cancels the comparator's offset, and any constant
    shift of the codes with it. The means rest on the converter's noise to dither the rounding.
    """
    # Integer sums keep the mean independent of the records' order.
    plus_mean = sum(int(code) for code in plus_codes) / len(plus_codes)
    minus_mean = sum(int(code) for code in minus_codes) / len(minus_codes)
    return (plus_mean - minus_mean) * LSB_V / (2 * input_v)


def pick(records, input_v, gain_codes=(0, GAIN_CODES - 1)):
    """The gain code from tester records of +input_v and -input_v at two gain codes.

    input_v is the known differential input near full scale, in volts. Returns the code, its exact
    value and the gains read, as ((gain code, G), ...) in ascending gain code.
    """
    try:
        input_v = float(input_v)
    except (TypeError, ValueError):
        raise MeasurementError(f"the input {input_v!r} is not a number") from None
    if not math.isfinite(input_v) or not 0 < input_v < FULL_SCALE_V / 2:
        raise MeasurementError(f"the input {input_v} V is not between 0 and {FULL_SCALE_V / 2} V")
    if len(gain_codes) != 2:
        raise MeasurementError(f"the procedure reads two gain codes, not {len(gain_codes)}")
    first, second = (gain_code(code) for code in gain_codes)
    if first == second:
        raise MeasurementError(f"both gains would be read at gain code {first}")

    sets = parse(records, input_v, (first, second))
    gains = tuple((code, gain_from_codes(sets[(code, +1)], sets[(code, -1)], input_v))
                  for code in sorted((first, second)))
    for code, gain in gains:
        if gain <= 0:
            raise MeasurementError(f"the gain at gain code {code} reads {gain:.6f}: are the inputs swapped?")
    found = code_from_gains(*gains[0], *gains[1])
    return Result(found.code, found.exact, gains)
