"""Comparator session for the command benches"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from honsar.conversion import PERIOD_S
from honsar.ngspice import Session, SimulationError
from honsar.resolve import resolve_times
from honsar.staircase import bisect_trip, decisions_at_edges
from honsar.waveforms import MeasurementError, read_table

ROOT = Path(__file__).resolve().parent.parent

# Time steps and tolerance
# The decisions need no more than this. Against reltol 1e-4 and 2 ns steps, one extracted offset staircase
# at tt gave the same decisions in half the time. The configuration's tolerance stays for the repeat below.
STEP_S = 2e-9
LARGEST_STEP_S = 10e-9
RELTOL = 1e-3
STRICT_RELTOL = 1e-4

# Input level of evaluation k
# mode 1 alternates by swing about center starting below it, mode 2 holds center (shorted inputs when center
# is 0).
LEVEL = "((mode<1.5) ? ({center}+{swing}*(2*(K-2*floor(K/2))-1)) : {center})"
INDEX = "(floor((time-{first_change})/{period})+1)"

DECK = """Honsar comparator session
.include {header}
.option reltol={reltol}
.include {netlist}
{levels}
.param period={period}
.param trim_code=15
.param mode=2
.param center=0
.param swing=0.9m
.param first_change={{10n+period/2+5n}}
.param noise_sigma=0
.include {root}/benches/comparator_fixture.inc

* Seeded input noise, one draw a period
* Each draw is made just after a falling clock edge, with the input level, and holds through the next evaluation.
vnoise noise_source 0 dc 0 trrandom(2 {{period}} {{first_change}} {{noise_sigma}} 0)

* Inputs
* input_level is the nominal difference, without the noise.
blevel input_level 0 v={level}
rlevel input_level 0 1meg
binputp input_levelp 0 v=0.45+0.5*v(input_level)+v(noise_source)
binputn input_sourcen 0 v=0.45-0.5*v(input_level)
vinput_ac input_levelp input_sourcep dc 0 ac 1
.end
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set: run this bench through signoff")
    return value


# The comparator's four xschem cells
COMPARATOR_CELLS = ("honsar_preamp", "honsar_trimdac", "honsar_strongarm", "honsar_srlatch")


def supplied_cells(netlist):
    """Names of the subcircuits that signoff's netlist defines."""
    text = Path(netlist).read_text()
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def comparator_levels(netlist):
    """Include lines for the comparator and clock buffer where the configuration does not supply them.

    Once drawn, the comparator is a leaf cell in every configuration. The comparator's own configuration
    lists it alone, so the clock buffer, which stays schematic, is read from its netlist.
    """
    supplied = supplied_cells(netlist)
    lines = []
    if "honsar_comparator" not in supplied:
        lines.append(f".include {ROOT}/spice/honsar_comparator.spice")
    if "honsar_clkbuf" not in supplied:
        lines.append(f".include {built_netlist('honsar_clkbuf')}")
    return "\n".join(lines)


def built_netlist(cell):
    """The simulation netlist of one xschem cell, with its estimated wire loads."""
    path = ROOT / "build" / "netlists" / f"{cell}.spice"
    if not path.exists():
        raise MeasurementError(f"{path} is missing: run make first")
    return path


def schematic_comparator(netlist, folder):
    """(netlist, include lines) that simulate the comparator's schematic in place of what the configuration supplies.

    The configuration's netlist is copied without the comparator and its four cells, and the comparator's
    SPICE level and the cells' own netlists, with their estimated wire loads, are included instead.
    """
    text = Path(netlist).read_text()
    for cell in ("honsar_comparator",) + COMPARATOR_CELLS:
        text = re.sub(rf"(?ims)^\s*\.subckt\s+{cell}\s.*?^\s*\.ends\b[^\n]*\n", "", text)
    copy = Path(folder) / "cells_without_comparator.spice"
    copy.write_text(text)
    lines = [comparator_levels(copy)] + [f".include {built_netlist(cell)}" for cell in COMPARATOR_CELLS]
    return copy, "\n".join(lines)


def logic_threshold():
    """Half the supply of the run's corner, where a logic level is read."""
    return float(environment("SIGNOFF_VDD")) / 2


class Comparator:
    """The comparator with its bench fixture in one ngspice session, so that one mismatch sample holds throughout."""

    def __init__(self, folder, view="configured"):
        """view "configured" simulates the comparator that the configuration supplies, extracted once drawn,
        and "schematic" its schematic with estimated wire loads."""
        self.folder = Path(folder)
        self.runs = 0
        level = LEVEL.replace("K", INDEX)
        netlist = environment("SIGNOFF_NETLIST")
        if view == "schematic":
            netlist, levels = schematic_comparator(netlist, self.folder)
        elif view == "configured":
            levels = comparator_levels(netlist)
        else:
            raise MeasurementError(f"no comparator view '{view}'")
        text = DECK.format(header=environment("SIGNOFF_HEADER"), netlist=netlist, levels=levels,
                           root=ROOT, period=PERIOD_S, level=level, reltol=RELTOL)
        deck = self.folder / f"comparator_session_{view}.sp"
        deck.write_text(text)
        self.session = Session(deck, self.folder / f"comparator_session_{view}.log")

    def run(self, evaluations, **parameters):
        """Run whole evaluations with these parameters; return the table of input, decision and clock."""
        lines = [f"alterparam {name}={value}" for name, value in parameters.items()]
        if lines:
            lines.append("reset")
        self.runs += 1
        table = f"run{self.runs}.dat"
        stop = 10e-9 + (evaluations - 0.5) * PERIOD_S + 20e-9
        analysis = ["set wr_singlescale", "set wr_vecnames", f"tran {STEP_S:g} {stop:.6g} 0 {LARGEST_STEP_S:g}",
                    "let input_difference = v(input_level)", f"wrdata {table} input_difference v(comp) v(clk)"]
        try:
            self.session.command(*lines, *analysis)
        except SimulationError:
            # Repeat at the configuration's tolerance
            # At the relaxed tolerance ngspice now and then gives up at a clock edge. The repeat writes the
            # whole table again, so no decision comes from the analysis that was given up.
            print(f"comparator: run {self.runs} repeated at reltol {STRICT_RELTOL:g}, "
                  f"after the analysis at reltol {RELTOL:g} was given up", flush=True)
            self.session.command(f"option reltol={STRICT_RELTOL:g}", *analysis, f"option reltol={RELTOL:g}")
        return read_table(self.folder / table, ["time", "input_difference", "v(comp)", "v(clk)"])

    def count(self, code, decisions):
        """Ones among decisions with the inputs shorted, at a trim code."""
        table = self.run(decisions + 1, mode=2, center=0, trim_code=code)
        _, found = decisions_at_edges(table, logic_threshold())
        return int(np.sum(found[1:]))

    def decide(self, code, level_v):
        """One decision on a held input at a trim code, after one evaluation that lets it settle."""
        table = self.run(2, mode=2, center=level_v, trim_code=code)
        _, found = decisions_at_edges(table, logic_threshold(), least=2)
        return int(found[-1])

    def resolve(self, center_v, swing_v, code):
        """Resolve times for inputs alternating by swing about center."""
        table = self.run(4, mode=1, center=center_v, swing=swing_v, trim_code=code)
        return resolve_times(table["time"], table["v(clk)"], table["v(comp)"], [0, 1, 0, 1], logic_threshold(), PERIOD_S)

    def add_noise(self, sigma_v):
        """Give every later decision a seeded input noise of this rms."""
        self.session.command(f"alterparam noise_sigma={sigma_v:.6g}", "reset")

    def output_noise_rms(self, code, lowest_hz=1e3, highest_hz=1e9):
        """Noise between the preamplifier outputs in reset, from .noise integrated over the band, in V rms."""
        found = self.session.values(f"alterparam trim_code={code}", "reset",
                                    f"noise v(xcomparator.outp,xcomparator.outn) vinput_ac dec 20 {lowest_hz:g} {highest_hz:g}",
                                    "print onoise_total")
        if "onoise_total" not in found:
            raise MeasurementError("ngspice printed no onoise_total")
        return found["onoise_total"]

    def preamp_gain(self, code, frequency_hz=1e3):
        """Differential gain from the comparator's input to the preamplifier outputs, from .ac at a trim code."""
        found = self.session.values(f"alterparam trim_code={code}", "reset",
                                    f"ac lin 1 {frequency_hz:g} {frequency_hz:g}",
                                    "let preamp_gain = mag(v(xcomparator.outp) - v(xcomparator.outn))",
                                    "print preamp_gain")
        if found.get("preamp_gain", 0) <= 0:
            raise MeasurementError("ngspice printed no preamplifier gain, or none above zero")
        return found["preamp_gain"]

    def evaluation_record(self, code, evaluations=3, step_s=0.05e-9, largest_step_s=0.5e-9):
        """Clock, preamplifier outputs and StrongARM outputs over a few evaluations, inputs shorted, at a trim code.

        Only nets of the comparator's top level are read, so that the record holds for its drawn layout too.
        The StrongARM integrates for a nanosecond or two, so steps are kept to largest_step_s. Against steps of
        0.05 ns, 0.5 ns moved the integration time by 0.2% at slow_cold, 0.8% at tt and 1.1% at fast_hot, and
        the gate voltage by 2.3 mV at most, in a fifth of the time.
        """
        self.runs += 1
        table = f"run{self.runs}.dat"
        stop = 10e-9 + (evaluations - 0.5) * PERIOD_S + 20e-9
        nets = ["v(clk_comp)", "v(xcomparator.outp)", "v(xcomparator.outn)", "v(xcomparator.latchp)",
                "v(xcomparator.latchn)"]
        self.session.command(f"alterparam trim_code={code}", "alterparam mode=2", "alterparam center=0", "reset",
                             "set wr_singlescale", "set wr_vecnames", f"tran {step_s:g} {stop:.6g} 0 {largest_step_s:g}",
                             f"wrdata {table} " + " ".join(nets))
        return read_table(self.folder / table, ["time", *nets])

    def close(self):
        self.session.close()


def find_trip(comparator, code, expected_v, half_span_v, resolution_v):
    """Trip point at a trim code without noise, by bisection in a window of half_span_v about the expected trip."""
    found, probes = bisect_trip(lambda level: comparator.decide(code, level), expected_v - half_span_v,
                                expected_v + half_span_v, resolution_v)
    print(f"comparator: code {code}, trip {found * 1e3:+.3f} mV in {probes} decisions", flush=True)
    return found


def run_bench(name, body, view="configured"):
    """Run body(comparator) in the bench's folder. A failed measurement prints why, and the exit code is 1."""
    comparator = None
    try:
        comparator = Comparator(os.environ.get("SIGNOFF_DIR", "."), view)
        body(comparator)
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    finally:
        if comparator:
            comparator.close()
    return 0
