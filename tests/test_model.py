"""Tests of the error and noise model"""

import math
import os
from pathlib import Path

import numpy as np
import pytest

from honsar import block_runs, model
from honsar.conversion import LSB_V
from honsar.harmonics import harmonics_rms
from honsar.waveforms import MeasurementError

UNIT_F = 38.3e-15
IDEAL_SNDR_DB = 6.02 * 10 + 1.76
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/models"


def binary_halves():
    """Halves of 2^k units on both sides, [side][half][bit]."""
    return np.array([[[2 ** bit * UNIT_F for bit in range(9)]] * 2] * 2)


def ideal(**changes):
    """A converter with 2 Cu of parasitic a side, so that every step is exact, and no offset or noise.

    Without a sampled capacitance of its own, each side samples on all of its top plate, as with gain code 0.
    """
    figures = {"vref_v": 0.9, "halves_f": binary_halves(), "parasitic_f": (2 * UNIT_F, 2 * UNIT_F), "offset_v": 0.0,
               "noise_v": 0.0, "temperature_k": 300.0, "switch_v": np.array([0.0, 0.9]),
               "switch_ohm": np.array([1000.0, 1000.0]), "hold_v": np.array([0.0, 0.9]), "hold_error_v": np.zeros(2)}
    figures |= changes
    if "sampled_f" not in changes:
        figures["sampled_f"] = tuple(np.asarray(figures["halves_f"]).sum(axis=(1, 2)) + np.asarray(figures["parasitic_f"]))
    return model.parameters_from(figures)


def mid_rail_peak(peak_ohm):
    """An on-resistance of 300 ohm at the rails that peaks at mid-rail."""
    voltage = np.linspace(0.0, 0.9, 91)
    return voltage, 300.0 + (peak_ohm - 300.0) * np.sin(np.pi * voltage / 0.9) ** 2


def record_sndr(parameters, samples=4096, seed=None):
    frequency, cycles = model.coherent_sine(10e3, samples)
    rng = None if seed is None else np.random.default_rng(seed)
    return model.sndr_db(model.sine_record(parameters, 0.9, frequency, samples, rng), cycles)


# Ideal converter

def test_ideal_dac_steps_are_binary():
    down, up = model.dac_steps(ideal())
    expected = 0.9 * 2.0 ** (np.arange(9) + 1) / 1024
    assert down == pytest.approx(expected, rel=1e-12)
    assert up == pytest.approx(expected, rel=1e-12)


def test_ideal_converter_codes_at_code_centres():
    codes = model.convert(ideal(), (np.array([0, 1, 511, 512, 1023]) - 511.5) * LSB_V)
    assert list(codes) == [0, 1, 511, 512, 1023]


def test_ideal_converter_sndr():
    sndr = record_sndr(ideal())
    print(f"ideal 10-bit converter: {sndr:.3f} dB against {IDEAL_SNDR_DB:.2f} dB")
    assert abs(sndr - IDEAL_SNDR_DB) < 0.1


def test_sndr_of_a_known_harmonic():
    samples, cycles = 4096, 205
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    record = 500 * np.sin(phase) + 5 * np.sin(3 * phase + 0.4)
    assert model.sndr_db(record, cycles) == pytest.approx(40.0, abs=1e-6)


def test_short_record_fails():
    with pytest.raises(MeasurementError):
        model.sndr_db(np.arange(100), 60)


# DNL of a bit weight off by a known amount

def width_at_mid_scale(parameters, half):
    """Width of code 512 (half a) or 511 (half b) in LSB, from the DAC's steps.

    Code 512 spans from 0 to where bit 8's down step is just made up by every lower up step,
    and code 511 from where bit 8's up step is just used up by every lower down step, to 0.
    """
    down, up = model.dac_steps(parameters)
    if half == 0:
        return (down[8] - up[:8].sum()) / LSB_V
    return (up[8] - down[:8].sum()) / LSB_V


@pytest.mark.parametrize("units", [1.0, -1.0])
@pytest.mark.parametrize("half, code", [(0, 512), (1, 511)])
def test_bit_8_half_off_gives_its_dnl(units, half, code):
    """P's bit-8 a half moves after a 1 (codes from 512) and its b half after a 0 (codes below 512)."""
    halves = binary_halves()
    halves[0, half, 8] += units * UNIT_F
    changed = ideal(halves_f=halves)
    expected = width_at_mid_scale(changed, half) - 1
    dnl = model.dnl(changed)
    print(f"P half {'ab'[half]} of bit 8 {units:+g} unit: DNL {dnl[code - 1]:+.3f} LSB at code {code}, expected {expected:+.3f}")
    assert abs(expected) > 0.4
    assert int(np.argmax(np.abs(dnl))) + 1 == code
    assert dnl[code - 1] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("first, second", [(0.5, -1.0), (-1.0, 0.5)])
def test_largest_dnl_in_both_orders(first, second):
    halves = binary_halves()
    halves[0, 0, 8] += first * UNIT_F
    halves[0, 1, 8] += second * UNIT_F
    dnl = model.dnl(ideal(halves_f=halves))
    worst = 512 if abs(first) > abs(second) else 511
    assert int(np.argmax(np.abs(dnl))) + 1 == worst


def test_ideal_converter_has_no_dnl():
    assert np.max(np.abs(model.dnl(ideal()))) < 1e-9


# Factors of 2

@pytest.mark.parametrize("sigma_mv, ones", [(0.2, 0.8413), (0.4, 0.6915)])
def test_noise_sigma_factor_of_two_is_seen(sigma_mv, ones):
    """A held 0.2 mV is decided positive with the chance Phi(0.2 mV / sigma): 0.841 at 0.2 mV, 0.691 at 0.4 mV."""
    held = np.full(40000, 0.2e-3)
    codes = model.convert(ideal(noise_v=sigma_mv * 1e-3), held, np.random.default_rng(7))
    assert np.mean(codes >= 512) == pytest.approx(ones, abs=0.01)


def test_noise_widens_the_codes_of_a_held_input():
    """At a code centre with noise of 2 LSB the codes spread by about 2 LSB, against none without noise."""
    held = np.full(20000, 0.5 * LSB_V)
    quiet = model.convert(ideal(), held)
    noisy = model.convert(ideal(noise_v=2 * LSB_V), held, np.random.default_rng(8))
    assert np.std(quiet) == 0
    assert 1.5 < np.std(noisy) < 2.5


def test_kt_c_of_half_the_capacitance():
    whole = model.kt_c_rms(ideal())
    halves = binary_halves() / 2
    half = model.kt_c_rms(ideal(halves_f=halves, parasitic_f=(UNIT_F, UNIT_F)))
    assert half / whole == pytest.approx(math.sqrt(2), rel=1e-9)
    assert whole == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300 / (1024 * UNIT_F)), rel=1e-9)


def test_parasitic_factor_of_two_is_seen():
    """Cp of 4 units in place of 2 shrinks every step by 1024 / 1026."""
    span = {}
    for units in (2, 4):
        transitions = model.transitions(ideal(parasitic_f=(units * UNIT_F, units * UNIT_F)))
        span[units] = transitions[-1] - transitions[0]
    assert span[2] == pytest.approx(1022, abs=0.02)
    assert span[4] / span[2] == pytest.approx(1024 / 1026, abs=2e-5)


def held_codes(parameters, levels_v):
    """Model codes of held differential inputs, one a conversion, sampled through the switch."""
    instants = 5e-6 * (1 + np.arange(len(levels_v)))

    def level(time):
        return np.asarray(levels_v)[np.clip(np.searchsorted(instants, time), 0, len(levels_v) - 1)]

    def positive(time):
        return 0.45 + level(time) / 2

    def negative(time):
        return 0.45 - level(time) / 2
    return model.convert(parameters, model.sample(parameters, positive, negative, instants))


def test_gain_units_restore_the_steps():
    """Cp of 7 units shortens every step by 1024 / 1029; 5 gain units sample on 1024 units and put it right."""
    codes = np.array([40, 200, 511, 512, 800, 983])
    levels = (codes - 511.5) * 1.8 / 1024
    short = ideal(parasitic_f=(7 * UNIT_F, 7 * UNIT_F))
    mended = ideal(parasitic_f=(7 * UNIT_F, 7 * UNIT_F), sampled_f=(1024 * UNIT_F, 1024 * UNIT_F))
    without, with_units = held_codes(short, levels), held_codes(mended, levels)
    print(f"codes without gain units {without}, with five {with_units}")
    assert np.array_equal(with_units, codes)
    assert without[-1] - codes[-1] == 2 and without[0] - codes[0] == -2


def test_tracking_capacitance_factor_of_two_is_seen():
    """The harmonics of the lag grow with the time constant, so with the capacitance."""
    voltage, resistance = mid_rail_peak(6000.0)
    single = harmonics_rms(model.tracking_harmonics(ideal(switch_v=voltage, switch_ohm=resistance), 0.9, 10e3))
    double = harmonics_rms(model.tracking_harmonics(
        ideal(switch_v=voltage, switch_ohm=resistance, halves_f=2 * binary_halves(),
              parasitic_f=(4 * UNIT_F, 4 * UNIT_F)), 0.9, 10e3))
    print(f"tracking harmonics {single * 1e3:.4f} mV, with twice the capacitance {double * 1e3:.4f} mV")
    assert single > 0.1e-3
    assert double / single == pytest.approx(2.0, rel=0.05)


# Tracking

def test_one_resistance_makes_no_distortion():
    amplitudes = model.tracking_harmonics(ideal(switch_ohm=np.array([2000.0, 2000.0])), 0.9, 10e3)
    assert amplitudes[0] == pytest.approx(0.9, rel=1e-4)
    assert harmonics_rms(amplitudes) < 1e-6


def test_mid_rail_peak_makes_odd_harmonics():
    voltage, resistance = mid_rail_peak(6000.0)
    amplitudes = model.tracking_harmonics(ideal(switch_v=voltage, switch_ohm=resistance), 0.9, 10e3)
    assert amplitudes[2] > 0.2e-3
    assert amplitudes[2] > 20 * max(amplitudes[1], amplitudes[3])


def test_held_input_settles_from_the_previous_one():
    """A step of 0.9 V at the start of tracking settles for 5 periods through 20 kohm on 39 pF, about 2 tau."""
    parameters = ideal(switch_ohm=np.array([19500.0, 19500.0]))

    def positive(time):
        return np.where(time < 1e-6, 0.0, 0.9)

    def negative(time):
        return np.full_like(np.asarray(time, dtype=float), 0.45)
    instants = np.array([1e-6 + 5 * 312.5e-9 - 5e-6, 1e-6 + 5 * 312.5e-9])
    held = model.sample(parameters, positive, negative, instants)
    tau = 20000 * parameters.side_f[0]
    assert held[0] == pytest.approx(-0.45, abs=1e-9)
    assert held[1] == pytest.approx(0.45 - 0.9 * math.exp(-5 * 312.5e-9 / tau), abs=1e-7)
    assert held[1] < 0.35


def test_held_error_of_each_side():
    """A held error that rises with the level moves the held difference by its two sides' difference."""
    parameters = ideal(hold_v=np.array([0.0, 0.9]), hold_error_v=np.array([0.0, 0.9e-3]))

    def positive(time):
        return np.full_like(np.asarray(time, dtype=float), 0.7)

    def negative(time):
        return np.full_like(np.asarray(time, dtype=float), 0.2)
    held = model.sample(parameters, positive, negative, np.array([1e-6, 6e-6]))
    assert held == pytest.approx([0.5 + 0.5e-3] * 2, abs=1e-9)


def test_hold_term_of_an_even_error_and_of_a_straight_one():
    """An error even about mid-rail cancels between the sides; a straight one is a gain error; a cubic stays."""
    level = np.linspace(0.0, 0.9, 91)
    even = ideal(hold_v=level, hold_error_v=1e-3 * ((level - 0.45) / 0.45) ** 2)
    straight = ideal(hold_v=level, hold_error_v=1e-3 * level)
    cubic = ideal(hold_v=level, hold_error_v=1e-3 * ((level - 0.45) / 0.45) ** 3)
    assert model.hold_rms(even, 0.9) < 1e-9
    assert model.hold_rms(straight, 0.9) < 1e-9
    assert model.hold_rms(cubic, 0.9) > 0.1e-3


# Comparator

@pytest.mark.parametrize("trip_mv, expected_code", [(+3.2, 18), (-3.2, 12)])
def test_trim_in_model_cancels_offsets_of_both_signs(trip_mv, expected_code):
    """A trip of +3.2 mV at code 15 with 1 mV steps is nearest zero three codes up, and -3.2 mV three down."""
    result, trip = model.trim_in_model(15, trip_mv * 1e-3, 1e-3, 0.2e-3, np.random.default_rng(3))
    assert result.code == expected_code
    assert abs(trip) <= 0.5e-3


def test_offset_moves_the_sign_decision():
    held = np.array([-0.1e-3, 0.1e-3, 0.4e-3])
    assert list(model.convert(ideal(offset_v=0.3e-3), held)) == [511, 511, 512]
    assert list(model.convert(ideal(offset_v=-0.3e-3), -held)) == [512, 512, 511]


# Mismatch

def test_mismatch_draw_is_fixed_by_its_seed():
    units = np.array([[[2 ** bit for bit in range(9)]] * 2] * 2)
    first = model.draw_mismatch(binary_halves(), 0.002, units, 1)
    again = model.draw_mismatch(binary_halves(), 0.002, units, 1)
    other = model.draw_mismatch(binary_halves(), 0.002, units, 2)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.array_equal(model.draw_mismatch(binary_halves(), 0.0, units, 1), binary_halves())


def test_mismatch_sigma_of_a_half():
    """Sixteen-unit halves drawn many times have a relative sigma of unit sigma / 4."""
    halves = np.full((2, 2, 9), 16 * UNIT_F)
    draws = np.array([model.draw_mismatch(halves, 0.01, np.full((2, 2, 9), 16), seed) for seed in range(200)])
    assert np.std(draws / halves) == pytest.approx(0.01 / 4, rel=0.1)


def test_mismatch_of_a_bad_sigma_or_count_fails():
    units = np.ones((2, 2, 9), dtype=int)
    with pytest.raises(MeasurementError):
        model.draw_mismatch(binary_halves(), float("nan"), units, 1)
    with pytest.raises(MeasurementError):
        model.draw_mismatch(binary_halves(), 0.002, np.zeros((2, 2, 9), dtype=int), 1)


# Parameters that are missing or garbled

def good_figures():
    return {"vref_v": 0.9, "halves_f": binary_halves(), "parasitic_f": (2 * UNIT_F, 2 * UNIT_F),
            "sampled_f": (1024 * UNIT_F, 1024 * UNIT_F), "offset_v": 0.0,
            "noise_v": 0.2e-3, "temperature_k": 300.0, "switch_v": [0.0, 0.9], "switch_ohm": [500.0, 600.0],
            "hold_v": [0.0, 0.45, 0.9], "hold_error_v": [0.5e-3, 0.3e-3, 0.5e-3]}


@pytest.mark.parametrize("name", sorted(good_figures()))
def test_missing_parameter_fails(name):
    figures = good_figures()
    del figures[name]
    with pytest.raises(MeasurementError, match=name):
        model.parameters_from(figures)


@pytest.mark.parametrize("name, value", [
    ("vref_v", float("nan")), ("vref_v", "0.9"), ("vref_v", -0.9), ("noise_v", -1e-3), ("offset_v", float("inf")),
    ("temperature_k", None), ("halves_f", np.ones((2, 2, 8))), ("halves_f", "many"), ("parasitic_f", (1e-15,)),
    ("parasitic_f", (-1e-15, 1e-15)), ("sampled_f", (1024 * UNIT_F,)), ("sampled_f", (0.0, 1024 * UNIT_F)),
    ("sampled_f", (1024 * UNIT_F, 1026 * UNIT_F)), ("switch_v", [0.9, 0.0]), ("switch_ohm", [500.0]),
    ("switch_ohm", [500.0, float("nan")]), ("hold_v", [0.0, 0.0, 0.9]), ("hold_error_v", [0.5e-3, None, 0.5e-3])])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(MeasurementError):
        model.parameters_from(good_figures() | {name: value})


# Budget terms

def test_quantization_and_clipping_terms():
    assert model.quantization_rms() == pytest.approx(LSB_V / math.sqrt(12))
    assert model.clipping_rms(0.85) == 0.0
    assert 0 < model.clipping_rms(0.9) < LSB_V / 4


def test_budget_of_quantization_alone():
    assert model.budget_sndr_db(0.9, [model.quantization_rms()]) == pytest.approx(IDEAL_SNDR_DB, abs=0.01)


def test_mismatch_term_of_one_bit():
    """One unit more on P's bit-8 a half moves the upper half of the codes by the DNL h at code 512.

    Over a sine's arcsine weights, a step of h less its best line leaves h sqrt(1/4 - 2/pi^2) rms.
    """
    halves = binary_halves()
    halves[0, 0, 8] += UNIT_F
    changed = ideal(halves_f=halves)
    term = model.mismatch_rms(changed, ideal(), 0.9)
    height = (width_at_mid_scale(changed, 0) - 1) * LSB_V
    assert term == pytest.approx(height * math.sqrt(1 / 4 - 2 / math.pi ** 2), rel=0.05)
    assert model.mismatch_rms(ideal(), ideal(), 0.9) == pytest.approx(0.0, abs=1e-12)


# Kit capacitor and DAC netlist

def corner_header(tmp_path, section, library=None):
    library = library or KIT_MODELS / "cornerCAP.lib"
    header = tmp_path / "header.spice"
    header.write_text(f"* corner\n.lib {library} {section}\n.temp 27\n")
    return header


@pytest.mark.skipif(not KIT_MODELS.is_dir(), reason="the kit is not installed")
@pytest.mark.parametrize("section, area", [("cap_typ", 1.5e-15), ("cap_bcs", 0.9 * 1.5e-15), ("cap_wcs", 1.1 * 1.5e-15)])
def test_kit_capacitor_of_each_corner(tmp_path, section, area):
    capacitor = block_runs.kit_capacitor(corner_header(tmp_path, section))
    assert capacitor["area_f_per_um2"] == pytest.approx(area)
    assert capacitor["perimeter_f_per_um"] == pytest.approx(40e-18)
    assert capacitor["mismatch_um"] == pytest.approx(0.01)


def test_kit_capacitor_without_its_library_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.lib /nokit/models/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(MeasurementError):
        block_runs.kit_capacitor(header)


@pytest.mark.skipif(not KIT_MODELS.is_dir(), reason="the kit is not installed")
def test_kit_capacitor_with_a_garbled_mismatch_fails(tmp_path):
    text = (KIT_MODELS / "capacitors_mod_mismatch.lib").read_text()
    garbled = text.replace("agauss(1, 0.01,", "agauss(1, one percent,")
    assert garbled != text
    (tmp_path / "capacitors_mod_mismatch.lib").write_text(garbled)
    (tmp_path / "capacitors_mod.lib").write_text((KIT_MODELS / "capacitors_mod.lib").read_text())
    (tmp_path / "cornerCAP.lib").write_text((KIT_MODELS / "cornerCAP.lib").read_text())
    with pytest.raises(MeasurementError, match="agauss"):
        block_runs.kit_capacitor(corner_header(tmp_path, "cap_typ", tmp_path / "cornerCAP.lib"))


def half_netlist(tmp_path, extra=""):
    """honsar_cdac_half with 2^k units of 5 um square on bit k, and one dummy of the same size."""
    lines = [".subckt honsar_cdac_half top d[8] d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] vref vss"]
    number = 0
    for bit in range(9):
        for _ in range(2 ** bit):
            number += 1
            lines.append(f"XC{number} top bottom{bit} cap_cmim w=5.0e-6 l=5.0e-6 m=1")
    lines.append("XC9000 vss vss cap_cmim w=5e-06 l=5e-06")
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(lines) + extra + "\n.ends\n")
    return path


def test_unit_area_from_the_netlist(tmp_path):
    assert block_runs.unit_area_um2(half_netlist(tmp_path)) == pytest.approx(25.0)


@pytest.mark.parametrize("extra", ["\nXC9999 top bottom1 cap_cmim w=4.0e-6 l=4.0e-6 m=1",
                                   "\nXC9999 top bottom1 cap_cmim l=5.0e-6 m=1"])
def test_unit_area_of_a_garbled_netlist_fails(tmp_path, extra):
    with pytest.raises(MeasurementError):
        block_runs.unit_area_um2(half_netlist(tmp_path, extra))


def test_unit_area_without_the_half_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt honsar_vcm vref vcm vss\nXC1 vcm vss cap_cmim w=5e-6 l=5e-6\n.ends\n")
    with pytest.raises(MeasurementError, match="no subcircuit"):
        block_runs.unit_area_um2(path)


def steps_of(units, parasitic_units):
    """Bit-step ratios of a side whose halves hold these units [half][bit], and Cp in units."""
    total = sum(sum(half) for half in units) + parasitic_units
    return {(side, half, bit): units[index][bit] / total
            for side in ("p", "n") for index, half in enumerate("ab") for bit in range(9)}


def test_weights_and_parasitic_from_known_steps():
    """A binary side of 1022 units and Cp of 2 units comes back as it was, in kit units."""
    binary = [[2 ** bit for bit in range(9)]] * 2
    halves, parasitic = block_runs.weights_from_steps(steps_of(binary, 2.0), 256 * UNIT_F)
    assert halves / UNIT_F == pytest.approx(np.array([binary, binary], dtype=float))
    assert parasitic[0] / UNIT_F == pytest.approx(2.0)
    assert parasitic[1] / UNIT_F == pytest.approx(2.0)


def test_a_moved_unit_shows_in_the_weights():
    """One unit of bit 8 wired to bit 7's bus reads as 255 and 129 units."""
    moved = [[2 ** bit for bit in range(9)], [2 ** bit for bit in range(9)]]
    moved[0][8], moved[0][7] = 255, 129
    halves, parasitic = block_runs.weights_from_steps(steps_of(moved, 2.0), 256 * UNIT_F)
    assert halves[0, 0, 8] / halves[0, 1, 8] == pytest.approx(255 / 256)
    assert halves[0, 0, 7] / halves[0, 1, 7] == pytest.approx(129 / 128)


def test_steps_that_exceed_the_top_plate_fail():
    ratios = steps_of([[2 ** bit for bit in range(9)]] * 2, 2.0)
    ratios["p", "a", 0] += 0.1
    with pytest.raises(MeasurementError, match="more than its whole top plate"):
        block_runs.weights_from_steps(ratios, 256 * UNIT_F)


def test_every_half_bit_moves_once_each_way():
    moves = block_runs.bit_moves()
    assert [bit for _, bit, _ in moves] == [bit for bit in reversed(range(9)) for _ in range(2)]
    times = [time for time, _, _ in moves]
    assert np.diff(times) == pytest.approx(2 * block_runs.STEP_SPACING_S)
    moved = {half for _, _, pair in moves for half in pair}
    assert moved == {(side, half) for side in "pn" for half in "ab"}


def test_unit_area_with_scale_suffixes(tmp_path):
    """Magic writes sizes as 5u; xschem as 5.0e-6."""
    path = tmp_path / "cells.spice"
    path.write_text(".subckt honsar_cdac_half top d[8] vref vss\nX0 top a_1# cap_cmim l=5u w=5u\n"
                    "X1 top a_2# cap_cmim l=5.0e-6 w=5.0e-6\n.ends\n")
    assert block_runs.unit_area_um2(path) == pytest.approx(25.0)


@pytest.mark.parametrize("text", ["5x", "u5", "five"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(MeasurementError):
        block_runs.spice_number(text)
