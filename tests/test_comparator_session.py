"""Tests of the comparator session's repeat at the strict tolerance"""

import pytest

from honsar import comparator_bench
from honsar.ngspice import SimulationError
from honsar.waveforms import MeasurementError

TABLE = "time input_difference v(comp) v(clk)\n0 0 0 0\n1e-9 0 0 1.2\n"


class Session:
    """Stands in for ngspice: gives up the first analyses it is told to, then writes the table."""

    def __init__(self, folder, failures):
        self.folder, self.failures, self.calls = folder, failures, []

    def command(self, *lines):
        self.calls.append(lines)
        table = next(line.split()[1] for line in lines if line.startswith("wrdata"))
        if self.failures:
            self.failures -= 1
            (self.folder / table).write_text("time input_difference\n0 0\n")
            raise SimulationError("ngspice: doAnalyses: TRAN: Timestep too small")
        (self.folder / table).write_text(TABLE)
        return []


def comparator(tmp_path, failures):
    found = object.__new__(comparator_bench.Comparator)
    found.folder, found.runs, found.session = tmp_path, 0, Session(tmp_path, failures)
    return found


def test_clean_run_keeps_the_relaxed_tolerance(tmp_path):
    found = comparator(tmp_path, 0)
    table = found.run(1, trim_code=15)
    assert len(found.session.calls) == 1
    assert not any("option" in line for line in found.session.calls[0])
    assert list(table["v(clk)"]) == [0, 1.2]


def test_given_up_run_is_repeated_whole_at_the_strict_tolerance(tmp_path, capsys):
    found = comparator(tmp_path, 1)
    table = found.run(1, trim_code=15)
    repeat = found.session.calls[1]
    assert repeat[0] == f"option reltol={comparator_bench.STRICT_RELTOL:g}"
    assert repeat[-1] == f"option reltol={comparator_bench.RELTOL:g}"
    assert any(line.startswith("tran ") for line in repeat)
    assert any(line.startswith("wrdata ") for line in repeat)
    assert list(table["v(clk)"]) == [0, 1.2]
    assert "repeated at reltol" in capsys.readouterr().out


def test_repeat_that_fails_too_fails_the_bench(tmp_path):
    found = comparator(tmp_path, 2)
    with pytest.raises(MeasurementError, match="Timestep too small"):
        found.run(1, trim_code=15)


def test_a_singular_matrix_that_gmin_stepping_solves_is_no_failure():
    from honsar.ngspice import fatal_lines
    solved = ["Warning: singular matrix:  check node xadc.xvcm.net_5", "", "Note: Starting dynamic gmin stepping",
              "Note: Dynamic gmin stepping completed"]
    assert fatal_lines(solved) == []
    unsolved = ["Warning: singular matrix:  check node xadc.xvcm.net_5", "Warning: Dynamic gmin stepping failed",
                "Note: Starting source stepping", "Warning: source stepping failed"]
    assert fatal_lines(unsolved) == ["Warning: singular matrix:  check node xadc.xvcm.net_5"]
    assert fatal_lines(["doAnalyses: TRAN:  Timestep too small"]) == ["doAnalyses: TRAN:  Timestep too small"]
