"""Tests of the offset equation"""

import math

import numpy as np
import pytest

from benches import offset_equation as bench
from honsar import offset_equation as equation
from honsar.waveforms import MeasurementError

ROOM_C = 27.0
VT_ROOM = 1.380649e-23 * 300.15 / 1.602176634e-19

# Figures of a comparator whose terms are known: input pair 1.2 mV, loads 0.4 mV, latch 0.6 mV
# (n = 1.5 and Vov,load = 10·n·VT give a referral of 0.2; the ratio of currents is 1).
KNOWN = {
    "input_device_sigma_v": 1.2e-3 / math.sqrt(2),
    "input_area_um2": 6.0,
    "load_device_sigma_v": 2.0e-3 / math.sqrt(2),
    "load_area_um2": 7.15,
    "latch_sigma_v": 3.0e-3,
    "slope_factor": 1.5,
    "load_overdrive_v": 15 * VT_ROOM,
    "load_current_ratio": 1.0,
}


def test_thermal_voltage_at_room_temperature():
    assert equation.thermal_voltage(ROOM_C) == pytest.approx(25.865e-3, rel=1e-4)


def test_pair_coefficient_of_the_kit_pmos():
    # 2.2 mV·um a device, as the kit draws it, is 3.11 mV·um a pair
    device_sigma = 2.2e-3 / math.sqrt(6.0)
    assert equation.pair_coefficient(device_sigma, 6.0) == pytest.approx(2.2e-3 * math.sqrt(2), rel=1e-9)


def test_each_term_reads_like_the_equation():
    assert equation.input_pair_term(3.0e-3, 4.0) == pytest.approx(1.5e-3)
    assert equation.load_term(5.0e-3, 4.0, 0.2) == pytest.approx(0.5e-3)
    assert equation.latch_term(4.0e-3, 0.25) == pytest.approx(1.0e-3)
    assert equation.referral(1.5, 15 * VT_ROOM, ROOM_C) == pytest.approx(0.2, rel=1e-9)
    assert equation.referral(1.5, 15 * VT_ROOM, ROOM_C, 1.2) == pytest.approx(0.24, rel=1e-9)


def test_known_terms_give_known_sigma():
    assert equation.predicted_sigma(3e-3, 4e-3, 12e-3) == pytest.approx(13e-3)
    result = equation.evaluate(KNOWN, ROOM_C)
    assert result["input_term_v"] == pytest.approx(1.2e-3, rel=1e-9)
    assert result["load_term_v"] == pytest.approx(0.4e-3, rel=1e-9)
    assert result["latch_term_v"] == pytest.approx(0.6e-3, rel=1e-9)
    assert result["predicted_v"] == pytest.approx(1.4e-3, rel=1e-9)


def test_load_current_scales_the_load_and_latch_terms():
    result = equation.evaluate(KNOWN | {"load_current_ratio": 1.5}, ROOM_C)
    assert result["input_term_v"] == pytest.approx(1.2e-3, rel=1e-9)
    assert result["load_term_v"] == pytest.approx(0.6e-3, rel=1e-9)
    assert result["latch_term_v"] == pytest.approx(0.9e-3, rel=1e-9)


@pytest.mark.parametrize("name", sorted(KNOWN))
def test_missing_figure_fails(name):
    figures = dict(KNOWN)
    del figures[name]
    with pytest.raises(MeasurementError, match="no figure"):
        equation.evaluate(figures, ROOM_C)


@pytest.mark.parametrize("garbled", [None, "1.2.3", "", float("nan"), float("inf"), -1e-3, 0.0, True, [1e-3]])
def test_garbled_figure_fails(garbled):
    for name in KNOWN:
        with pytest.raises(MeasurementError):
            equation.evaluate(KNOWN | {name: garbled}, ROOM_C)


def test_a_printed_number_as_text_is_read():
    assert equation.evaluate(KNOWN | {"latch_sigma_v": "3e-3"}, ROOM_C)["latch_term_v"] == pytest.approx(0.6e-3)


def test_two_or_four_terms_fail():
    with pytest.raises(MeasurementError, match="three terms"):
        equation.predicted_sigma(1e-3, 1e-3)
    with pytest.raises(MeasurementError, match="three terms"):
        equation.predicted_sigma(1e-3, 1e-3, 1e-3, 1e-3)


def test_sample_sigma_of_drawn_values():
    generator = np.random.default_rng(3)
    values = 0.35 + generator.normal(0, 1e-3, 4000)
    assert equation.sample_sigma("device", values) == pytest.approx(1e-3, rel=0.05)


@pytest.mark.parametrize("values, message", [
    (np.full(200, 0.347), "no mismatch"),
    ([1e-3, 2e-3], "fewer than"),
    ([1e-3, float("nan"), 2e-3, 3e-3], "not finite"),
    (["a", "b", "c"], "not a number"),
])
def test_sample_sigma_refuses(values, message):
    with pytest.raises(MeasurementError, match=message):
        equation.sample_sigma("device", values)


def test_slope_factor_of_an_exponential_device():
    currents = 2.7e-6 * np.array([0.8, 0.9, 1.0, 1.1, 1.2])
    gate = 0.35 + 1.47 * VT_ROOM * np.log(currents / 2.7e-6)
    assert equation.slope_factor(currents, gate, 2.7e-6, ROOM_C) == pytest.approx(1.47, rel=1e-6)


def test_overdrive_of_a_square_law_device():
    currents = 3.3e-6 * np.array([0.8, 0.9, 1.0, 1.1, 1.2])
    gate = 0.21 + 0.29 * np.sqrt(currents / 3.3e-6)
    assert equation.load_overdrive(currents, gate, 3.3e-6) == pytest.approx(0.29, rel=1e-6)


@pytest.mark.parametrize("change", ["outside", "falling", "short", "nan", "negative current"])
def test_garbled_sweep_fails(change):
    currents = 3.3e-6 * np.array([0.8, 0.9, 1.0, 1.1, 1.2])
    gate = 0.21 + 0.29 * np.sqrt(currents / 3.3e-6)
    operating = 3.3e-6
    if change == "outside":
        operating = 5e-6
    elif change == "falling":
        gate = gate[::-1]
    elif change == "short":
        currents, gate = currents[:2], gate[:2]
    elif change == "nan":
        gate[2] = float("nan")
    elif change == "negative current":
        currents[0] = -1e-6
    with pytest.raises(MeasurementError):
        equation.load_overdrive(currents, gate, operating)
    with pytest.raises(MeasurementError):
        equation.slope_factor(currents, gate, operating, ROOM_C)


def test_bench_reads_device_sizes(tmp_path):
    netlist = tmp_path / "preamp.spice"
    netlist.write_text(".subckt honsar_preamp inp inn outp outn ibias bias avdd vss\n"
                       "XMinp outn inp common common sg13_lv_pmos w=20u l=0.3u ng=4 m=1\n"
                       "XMloadp outp outp vss vss sg13_lv_nmos w=1.3u l=5.5u ng=1 m=1\n.ends\n")
    model, size, area = bench.device_size(netlist, "XMinp")
    assert (model, size) == ("sg13_lv_pmos", "w=20u l=0.3u ng=4")
    assert area == pytest.approx(6.0)
    assert bench.device_size(netlist, "XMloadp")[2] == pytest.approx(7.15)
    with pytest.raises(MeasurementError, match="no device"):
        bench.device_size(netlist, "XMtail1")


def test_bench_fails_on_a_value_ngspice_did_not_print():
    log = "input_current = 2.7e-06\nload_current = 3.3e-06\n"
    assert bench.printed_values(log, ["input_current"]) == {"input_current": 2.7e-6}
    with pytest.raises(MeasurementError, match="output_cm"):
        bench.printed_values(log, ["input_current", "output_cm"])


def test_bench_refuses_a_size_without_its_unit(tmp_path):
    netlist = tmp_path / "preamp.spice"
    netlist.write_text("XMinp outn inp common common sg13_lv_pmos w=2e-05 l=0.3u ng=4 m=1\n")
    with pytest.raises(MeasurementError, match="width and length"):
        bench.device_size(netlist, "XMinp")
