"""Tests of the converter runs' repeat in a new ngspice"""

import subprocess

import pytest

from honsar import converter_bench
from honsar.waveforms import MeasurementError

TABLE = "time input_difference v(sample) v(eoc)\n0 0 0 0\n1e-9 0 0 0\n"


class Ngspice:
    """Stands in for ngspice in batch mode: stops the first analyses it is told to, then writes the table."""

    def __init__(self, failures):
        self.failures, self.decks = failures, []

    def __call__(self, command, cwd, stdout, stderr):
        deck = (cwd / command[-1]).read_text()
        self.decks.append(deck)
        table = next(line.split()[1] for line in deck.splitlines() if line.startswith("wrdata"))
        if self.failures:
            self.failures -= 1
            stdout.write("doAnalyses: TRAN:  Timestep too small; time = 3.59449e-05\n")
        else:
            stdout.write("finished\n")
            (cwd / table).write_text(TABLE)
        return subprocess.CompletedProcess(command, 0)


@pytest.fixture
def ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    (tmp_path / "cells.spice").write_text(".subckt honsar_comparator\n.ends\n.subckt honsar_clkbuf\n.ends\n")

    def stand_in(failures):
        fake = Ngspice(failures)
        monkeypatch.setattr(converter_bench.subprocess, "run", fake)
        return fake

    return stand_in


def test_clean_run_keeps_the_relaxed_tolerance(ngspice, tmp_path):
    fake = ngspice(0)
    table = converter_bench.run_sine(tmp_path, "adc_run", 8, 15, 5, 0.85, 21.875e3)
    assert table == tmp_path / "adc_run.dat" and table.is_file()
    assert len(fake.decks) == 1
    assert ".option reltol=0.001" in fake.decks[0]
    assert "tran 2n 4.1875e-05 0 1e-08" in fake.decks[0]


def test_stopped_run_is_repeated_in_a_new_ngspice_with_shorter_steps(ngspice, tmp_path, capsys):
    fake = ngspice(1)
    table = converter_bench.run_sine(tmp_path, "long_record", 64, 15, 5, 0.85, 21.875e3)
    assert table.is_file() and len(fake.decks) == 2
    assert ".option reltol=0.001" in fake.decks[1] and "tran 2n 0.000321875 0 2e-09\n" in fake.decks[1]
    assert "Timestep too small" in (tmp_path / "long_record_first.log").read_text()
    assert "repeated in a new ngspice" in capsys.readouterr().out


def test_run_stopped_twice_fails(ngspice, tmp_path):
    ngspice(2)
    with pytest.raises(MeasurementError, match="failed twice"):
        converter_bench.run_held_inputs(tmp_path, [0.1, -0.1], 15, 5)
    assert not (tmp_path / "held.dat").exists()
