"""Tests of the production gain trim"""

import numpy as np
import pytest

from honsar import gain_trim
from honsar.conversion import LSB_V
from honsar.waveforms import MeasurementError

INPUT_V = 0.85
CONVERSIONS = 1024


def gain_at(code, needed):
    """G(g) = 1024 Cu / Cs(g) of a part whose Cs is 1024 units at the code it needs."""
    return 1024 / (1024 + needed - code)


def converter(needed, offset_v, noise_lsb, seed):
    """A converter whose codes are round(512 + G vin/LSB + offset/LSB + noise), clipped to 0 to 1023."""
    generator = np.random.default_rng(seed)

    def convert(code, input_v, count):
        ideal = 512 + gain_at(code, needed) * input_v / LSB_V + offset_v / LSB_V
        return np.clip(np.round(ideal + generator.normal(0, noise_lsb, count)), 0, 1023).astype(int)

    return convert


def dithered(needed, offset_v):
    """A noiseless converter with evenly spread dither, whose mean code is exact to 1/count."""

    def convert(code, input_v, count):
        ideal = 512 + gain_at(code, needed) * input_v / LSB_V + offset_v / LSB_V
        return np.round(ideal + (np.arange(count) + 0.5) / count - 0.5).astype(int)

    return convert


def records(convert, gain_codes=(0, 15), input_v=INPUT_V, count=CONVERSIONS):
    lines = []
    for code in gain_codes:
        for sign in (+1, -1):
            lines += [f"gain {code} input {sign * input_v:+.6f} code {found}"
                      for found in convert(code, sign * input_v, count)]
    return lines


# Shared function

@pytest.mark.parametrize("needed", [-0.4, 0.0, 3.2, 5.0, 7.49, 12.2, 15.4])
@pytest.mark.parametrize("first, second", [(0, 15), (0, 7), (7, 15), (4, 11)])
def test_code_from_exact_gains(needed, first, second):
    found = gain_trim.code_from_gains(first, gain_at(first, needed), second, gain_at(second, needed))
    assert found.exact == pytest.approx(needed, abs=1e-9)
    assert found.code == min(max(int(np.floor(needed + 0.5)), 0), 15)
    assert isinstance(found.code, int)
    assert gain_trim.code_from_gains(second, gain_at(second, needed), first, gain_at(first, needed)) == found


def test_code_from_gains_by_hand():
    # Cs of 1029 units at code 0 (Cp of 7 units): G(0) = 1024/1029 and G(15) = 1024/1014, so 1/G
    # falls by 1/1024 a code from 1029/1024 and reaches 1 at code 5.
    found = gain_trim.code_from_gains(0, 1024 / 1029, 15, 1024 / 1014)
    assert found == gain_trim.GainCode(5, pytest.approx(5.0, abs=1e-9))


@pytest.mark.parametrize("needed, words", [(16.2, "beyond 15"), (-1.3, "below 0")])
def test_code_out_of_reach_fails(needed, words):
    with pytest.raises(MeasurementError, match=words):
        gain_trim.code_from_gains(0, gain_at(0, needed), 15, gain_at(15, needed))


@pytest.mark.parametrize("readings, words", [
    ((3, 0.99, 3, 1.01), "both gains"),
    ((0, 0.99, 16, 1.01), "outside 0 to 15"),
    ((-1, 0.99, 15, 1.01), "outside 0 to 15"),
    ((0.0, 0.99, 15, 1.01), "not an integer"),
    ((0, float("nan"), 15, 1.01), "finite and positive"),
    ((0, 0.99, 15, float("inf")), "finite and positive"),
    ((0, 0.0, 15, 1.01), "finite and positive"),
    ((0, -0.99, 15, 1.01), "finite and positive"),
    ((0, "0.99x", 15, 1.01), "not a number"),
    ((0, 0.995, 15, 0.995), "no slope"),
    ((0, 1.01, 15, 0.99), "must raise it"),
])
def test_bad_readings_fail(readings, words):
    with pytest.raises(MeasurementError, match=words):
        gain_trim.code_from_gains(*readings)


# Production procedure

def test_known_case_to_a_hundredth():
    result = gain_trim.pick(records(dithered(5.0, 3.7e-3)), INPUT_V)
    assert result.code == 5
    assert result.exact == pytest.approx(5.0, abs=0.01)
    assert [code for code, _ in result.gains] == [0, 15]
    assert result.gains[0][1] == pytest.approx(1024 / 1029, abs=2e-6)
    assert result.gains[1][1] == pytest.approx(1024 / 1014, abs=2e-6)


@pytest.mark.parametrize("needed, gain_codes, offset_v, seed", [
    (12.2, (0, 7), 4.1e-3, 1),    # short at both codes read
    (3.2, (7, 15), -5.3e-3, 2),   # long at both codes read
    (8.8, (0, 15), 0.0, 3),
    (-0.2, (0, 15), 9.0e-3, 4),   # long even at code 0
    (15.2, (0, 15), -9.0e-3, 5),
])
def test_known_gains_of_both_signs(needed, gain_codes, offset_v, seed):
    result = gain_trim.pick(records(converter(needed, offset_v, 0.5, seed), gain_codes), INPUT_V, gain_codes)
    # The exact code's spread is below 0.07 of a code with 1024 conversions a set.
    assert result.exact == pytest.approx(needed, abs=0.25)
    assert result.code == min(max(round(needed), 0), 15)
    for code, gain in result.gains:
        assert gain == pytest.approx(gain_at(code, needed), abs=2e-4)


def test_equal_means_fail():
    lines = records(converter(6.0, 1e-3, 0.5, 7), (0,))
    copied = [line.replace("gain 0 ", "gain 15 ") for line in reversed(lines)]
    with pytest.raises(MeasurementError, match="no slope"):
        gain_trim.pick(lines + copied, INPUT_V)


def test_unequal_means_in_both_orders():
    lines = records(converter(9.3, -2e-3, 0.7, 8), (0, 15), count=256)
    forward = gain_trim.pick(lines, INPUT_V, (0, 15))
    shuffled = list(np.random.default_rng(9).permutation(lines))
    backward = gain_trim.pick(list(reversed(lines)), INPUT_V, (15, 0))
    assert gain_trim.pick(shuffled, INPUT_V, (15, 0)) == forward
    assert backward == forward
    assert forward.exact == pytest.approx(9.3, abs=0.4)

    (low, low_gain), (high, high_gain) = forward.gains
    assert gain_trim.code_from_gains(high, high_gain, low, low_gain) == \
        gain_trim.code_from_gains(low, low_gain, high, high_gain)


def test_records_as_one_text():
    lines = records(dithered(5.0, 0.0))
    assert gain_trim.pick("\n".join(lines) + "\n", INPUT_V) == gain_trim.pick(lines, INPUT_V)


@pytest.mark.parametrize("needed, words", [(16.4, "beyond 15"), (-1.6, "below 0")])
def test_part_out_of_reach_fails(needed, words):
    with pytest.raises(MeasurementError, match=words):
        gain_trim.pick(records(converter(needed, 0.0, 0.5, 10)), INPUT_V)


def test_clipped_input_fails():
    # At 0.899 V with 2 LSB of offset the codes at +V reach the top of the range.
    lines = records(converter(5.0, 2 * LSB_V, 0.5, 11), input_v=0.899)
    with pytest.raises(MeasurementError, match="clipped"):
        gain_trim.pick(lines, 0.899)


def truncated(lines, case):
    lines = list(lines)
    if case == "line cut short":
        lines[5] = lines[5].rsplit(" ", 1)[0]
    elif case == "last character garbled":
        lines[-1] = lines[-1][:-1] + "x"
    elif case == "missing set":
        lines = [line for line in lines if not line.startswith("gain 15 input -")]
    elif case == "one line fewer":
        del lines[-1]
    elif case == "one line more":
        lines.append(lines[0])
    elif case == "empty line":
        lines.insert(3, "")
    elif case == "no records":
        lines = []
    elif case == "too few conversions":
        lines = [line for number, line in enumerate(lines) if number % CONVERSIONS < 8]
    return lines


@pytest.mark.parametrize("case, words", [
    ("line cut short", "is not"),
    ("last character garbled", "is not"),
    ("missing set", "no records at gain code 15, input -0.850000"),
    ("one line fewer", "unequal counts"),
    ("one line more", "unequal counts"),
    ("empty line", "is not"),
    ("no records", "no records"),
    ("too few conversions", "fewer than 16"),
])
def test_truncated_records_fail(case, words):
    with pytest.raises(MeasurementError, match=words):
        gain_trim.pick(truncated(records(dithered(5.0, 0.0)), case), INPUT_V)


@pytest.mark.parametrize("record, words", [
    ("gain 0 input +0.850000 value 700", "is not"),
    ("gain 0 vin +0.850000 code 700", "is not"),
    ("trim 0 input +0.850000 code 700", "is not"),
    ("gain 0 input 0.850000 code 700", "is not"),
    ("gain 0 input +0.8.5 code 700", "is not"),
    ("gain 0 input +0.850000 code 7O0", "is not"),
    ("gain zero input +0.850000 code 700", "is not"),
    ("gain 0 input +0.850000 code -700", "is not"),
    ("gain 0 input +0.850000 code 700 code 701", "is not"),
    (None, "is not"),
    (700, "is not"),
    ("gain 0 input +0.850000 code 1024", "outside 0 to 1023"),
    ("gain 0 input +0.850000 code 1023", "clipped"),
    ("gain 0 input -0.850000 code 0", "clipped"),
    ("gain 3 input +0.850000 code 700", "gain code 3"),
    ("gain 16 input +0.850000 code 700", "gain code 16"),
    ("gain 0 input +0.800000 code 700", "not \\+-0.850000"),
    ("gain 0 input +0.000000 code 700", "not \\+-0.850000"),
])
def test_garbled_records_fail(record, words):
    lines = records(dithered(5.0, 0.0))
    lines[100] = record
    with pytest.raises(MeasurementError, match=words):
        gain_trim.pick(lines, INPUT_V)


@pytest.mark.parametrize("input_v, gain_codes, words", [
    (0.0, (0, 15), "not between"),
    (-0.85, (0, 15), "not between"),
    (0.9, (0, 15), "not between"),
    (float("nan"), (0, 15), "not between"),
    ("0.85 V", (0, 15), "not a number"),
    (INPUT_V, (0, 0), "both gains"),
    (INPUT_V, (0, 16), "outside 0 to 15"),
    (INPUT_V, (0, 7, 15), "two gain codes"),
])
def test_bad_plan_fails(input_v, gain_codes, words):
    with pytest.raises(MeasurementError, match=words):
        gain_trim.pick(records(dithered(5.0, 0.0)), input_v, gain_codes)


def test_swapped_inputs_fail():
    lines = [line.replace("+", "#").replace("-", "+").replace("#", "-") for line in records(dithered(5.0, 0.0))]
    with pytest.raises(MeasurementError, match="swapped"):
        gain_trim.pick(lines, INPUT_V)
