"""Comparator session for the command benches"""

import os
import sys
from pathlib import Path

import numpy as np

from honsar.conversion import PERIOD_S
from honsar.ngspice import Session
from honsar.resolve import resolve_times
from honsar.staircase import decisions_at_edges, trip_point
from honsar.waveforms import MeasurementError, read_table

ROOT = Path(__file__).resolve().parent.parent

# Largest time step
# The step control refines the latch edges by itself. Against 0.5 ns, a staircase trip point at tt
# came out the same and the resolve times within 5 ps, in two thirds of the time.
STEP_S = 2e-9

# Input level of evaluation k
# mode 0 is a staircase from lowest in steps, mode 1 alternates by swing about center starting below it,
# mode 2 holds center (shorted inputs when center is 0).
LEVEL = ("((mode<0.5) ? ({lowest}+{step}*max(0,min({levels}-1,K))) : "
         "((mode<1.5) ? ({center}+{swing}*(2*(K-2*floor(K/2))-1)) : {center}))")
INDEX = "(floor((time-{first_change})/{period})+1)"

DECK = """Honsar comparator session
.include {header}
.include {netlist}
.include {root}/spice/honsar_comparator.spice
.param period={period}
.param trim_code=15
.param mode=0
.param lowest=-4m
.param step=0.1m
.param levels=81
.param center=0
.param swing=0.9m
.param first_change={{10n+period/2+5n}}
.param noise_sigma=0
.include {root}/benches/comparator_fixture.inc

* Seeded input noise, one draw a period
* Each draw is made just after a falling clock edge, with the staircase, and holds through the next evaluation.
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


def logic_threshold():
    """Half the supply of the run's corner, where a logic level is read."""
    return float(environment("SIGNOFF_VDD")) / 2


class Comparator:
    """The comparator with its bench fixture in one ngspice session, so that one mismatch sample holds throughout."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.runs = 0
        level = LEVEL.replace("K", INDEX)
        text = DECK.format(header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"), root=ROOT,
                           period=PERIOD_S, level=level)
        deck = self.folder / "comparator_session.sp"
        deck.write_text(text)
        self.session = Session(deck, self.folder / "comparator_session.log")

    def run(self, evaluations, **parameters):
        """Run whole evaluations with these parameters; return the table of input, decision and clock."""
        lines = [f"alterparam {name}={value}" for name, value in parameters.items()]
        if lines:
            lines.append("reset")
        self.runs += 1
        table = f"run{self.runs}.dat"
        stop = 10e-9 + (evaluations - 0.5) * PERIOD_S + 20e-9
        self.session.command(*lines, "set wr_singlescale", "set wr_vecnames", f"tran {STEP_S:g} {stop:.6g}",
                             "let input_difference = v(input_level)",
                             f"wrdata {table} input_difference v(comp) v(clk)")
        return read_table(self.folder / table, ["time", "input_difference", "v(comp)", "v(clk)"])

    def trip(self, lowest_v, step_v, levels, code):
        """Trip point from one rising staircase at a trim code."""
        table = self.run(levels, mode=0, lowest=lowest_v, step=step_v, levels=levels, trim_code=code)
        found, decisions = decisions_at_edges(table, logic_threshold())
        return trip_point(found[1:], decisions[1:])

    def count(self, code, decisions):
        """Ones among decisions with the inputs shorted, at a trim code."""
        table = self.run(decisions + 1, mode=2, center=0, trim_code=code)
        _, found = decisions_at_edges(table, logic_threshold())
        return int(np.sum(found[1:]))

    def resolve(self, center_v, swing_v, code):
        """Resolve times for inputs alternating by swing about center."""
        table = self.run(4, mode=1, center=center_v, swing=swing_v, trim_code=code)
        return resolve_times(table["time"], table["v(clk)"], table["v(comp)"], [0, 1, 0, 1], logic_threshold(), PERIOD_S)

    def add_noise(self, sigma_v):
        """Give every later decision a seeded input noise of this rms."""
        self.session.command(f"alterparam noise_sigma={sigma_v:.6g}", "reset")

    def noise_rms(self, code, lowest_hz=1e3, highest_hz=1e9):
        """Input-referred noise of the preamplifier and trim DAC in reset, from .noise, in V rms.

        The output noise is integrated and divided by the low-frequency gain, since the latch decides
        on the preamplifier's output. Dividing the spectrum by the gain at each frequency instead would
        blow up above the preamplifier's bandwidth.
        """
        found = self.session.values(f"alterparam trim_code={code}", "reset",
                                    f"noise v(xcomparator.outp,xcomparator.outn) vinput_ac dec 20 {lowest_hz:g} {highest_hz:g}",
                                    "print onoise_total",
                                    f"ac lin 1 {lowest_hz:g} {lowest_hz:g}",
                                    "let preamp_gain = mag(v(xcomparator.outp) - v(xcomparator.outn))",
                                    "print preamp_gain")
        if "onoise_total" not in found or "preamp_gain" not in found:
            raise MeasurementError("ngspice printed no onoise_total or no gain")
        if found["preamp_gain"] <= 0:
            raise MeasurementError("the preamplifier has no gain")
        return found["onoise_total"] / found["preamp_gain"]

    def close(self):
        self.session.close()


def run_bench(name, body):
    """Run body(comparator) in the bench's folder. A failed measurement prints why, and the exit code is 1."""
    comparator = None
    try:
        comparator = Comparator(os.environ.get("SIGNOFF_DIR", "."))
        body(comparator)
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    finally:
        if comparator:
            comparator.close()
    return 0
