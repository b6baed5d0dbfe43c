"""Tests of the DAC gain run and the gain code found from it"""

import numpy as np
import pytest

from honsar import block_runs
from honsar.waveforms import MeasurementError

UNIT_F = 38.3e-15
REFERENCE_V = 0.9


def printed(input_v, held_v, residue_v, reference_v=REFERENCE_V, reference_start_v=REFERENCE_V):
    """The lines that a gain run prints."""
    return "\n".join([f"input_v = {input_v:.9e}", f"held_v = {held_v:.9e}", f"residue_v = {residue_v:.9e}",
                      f"reference_v = {reference_v:.9e}", f"reference_start_v = {reference_start_v:.9e}"])


def ideal_run(cp_units, gain_units, input_v=REFERENCE_V / 2, reference_v=REFERENCE_V):
    """What a charge model prints: the held difference Cs/C of the input, then bit 8 moves 512 Cu/C of vref."""
    total = 1022 + cp_units
    sampled = total - gain_units
    held = input_v * sampled / total
    move = reference_v * 512 / total
    return printed(input_v, held, held - move, reference_v)


@pytest.fixture
def corner(monkeypatch, tmp_path):
    """Runs that print what the test gives them, in place of ngspice."""
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VREF", str(REFERENCE_V))
    (tmp_path / "cells.spice").write_text("* no cells\n")
    runs = {}
    monkeypatch.setattr(block_runs, "run_deck", lambda folder, name, text: runs[name])
    return runs


@pytest.mark.parametrize("cp_units, gain_units", [(2.0, 0), (6.0, 0), (6.0, 4), (1.0, 0), (7.6, 15)])
def test_gain_of_a_known_top_plate(corner, tmp_path, cp_units, gain_units):
    corner[f"gain_step_{gain_units}"] = ideal_run(cp_units, gain_units)
    step = block_runs.gain_step(tmp_path, gain_units)
    expected = 1024 / (1022 + cp_units - gain_units)
    print(f"Cp {cp_units} units, {gain_units} gain units: gain {step.gain:.6f}, expected {expected:.6f}")
    assert step.gain == pytest.approx(expected, rel=1e-9)
    assert step.error_pct == pytest.approx(100 * (expected - 1), abs=1e-7)


def test_short_dac_reads_negative_and_long_positive(corner, tmp_path):
    corner["gain_step_0"] = ideal_run(6.0, 0)
    corner["gain_step_15"] = ideal_run(6.0, 15)
    assert block_runs.gain_step(tmp_path, 0).error_pct < -0.3
    assert block_runs.gain_step(tmp_path, 15).error_pct > 0.9


def test_gain_reads_the_reference_it_moved_with(corner, tmp_path):
    """A reference 1% high moves bit 8 1% more, and the gain against that reference is still exact."""
    corner["gain_step_0"] = ideal_run(2.0, 0, reference_v=1.01 * REFERENCE_V).replace(
        f"reference_start_v = {1.01 * REFERENCE_V:.9e}", f"reference_start_v = {REFERENCE_V:.9e}")
    assert block_runs.gain_step(tmp_path, 0).gain == pytest.approx(1.0, rel=1e-9)


def test_unsettled_reference_fails(corner, tmp_path):
    corner["gain_step_0"] = printed(0.45, 0.4478, -0.0022, reference_start_v=0.8942)
    with pytest.raises(MeasurementError, match="not settled"):
        block_runs.gain_step(tmp_path, 0)


@pytest.mark.parametrize("values", [(0.45, -0.4478, -0.9), (0.45, 0.4478, 0.5), (-0.45, 0.4478, -0.0022)])
def test_step_of_the_wrong_sign_fails(corner, tmp_path, values):
    corner["gain_step_0"] = printed(*values)
    with pytest.raises(MeasurementError, match="not all above zero"):
        block_runs.gain_step(tmp_path, 0)


def test_missing_figure_fails(corner, tmp_path):
    corner["gain_step_0"] = ideal_run(2.0, 0).replace("residue_v", "residual")
    with pytest.raises(MeasurementError, match="residue_v"):
        block_runs.gain_step(tmp_path, 0)


@pytest.mark.parametrize("cp_units, code", [(6.0, 4), (7.6, 6), (2.85, 1), (2.0, 0), (16.9, 15)])
def test_gain_code_of_a_known_top_plate(corner, tmp_path, cp_units, code):
    corner["gain_step_0"] = ideal_run(cp_units, 0)
    corner["gain_step_15"] = ideal_run(cp_units, 15)
    found, (first, last) = block_runs.find_gain_code(tmp_path, print)
    assert found == code
    assert (first.code, last.code) == (0, 15)


def test_gain_code_beyond_the_pins_fails(corner, tmp_path):
    corner["gain_step_0"] = ideal_run(18.0, 0)
    corner["gain_step_15"] = ideal_run(18.0, 15)
    with pytest.raises(MeasurementError, match="beyond 15"):
        block_runs.find_gain_code(tmp_path, print)


def test_sampled_capacitance_takes_out_the_held_error(corner, tmp_path):
    """The switches' held error, +0.1 mV at 0.675 V and -0.1 mV at 0.225 V, is the model's own term, not Cs's."""
    lines = ideal_run(7.0, 5).splitlines()
    held_v = float(lines[1].split("=")[1]) + 0.2e-3
    corner["gain_step_5"] = "\n".join([lines[0], f"held_v = {held_v:.9e}", *lines[2:]])
    levels, held = np.array([0.0, 0.45, 0.9]), np.array([-0.2e-3, 0.0, 0.2e-3])
    sampled = block_runs.sampled_capacitance(tmp_path, 5, (1029 * UNIT_F, 1029 * UNIT_F), levels, held, print)
    assert sampled[0] / UNIT_F == pytest.approx(1024, rel=1e-6)
    assert sampled[1] == sampled[0]
