"""Whole-converter runs for the command benches"""

import re
import subprocess
from pathlib import Path

from honsar.comparator_bench import LARGEST_STEP_S, RELTOL, ROOT, comparator_levels, environment
from honsar.conversion import LSB_V, PERIOD_S
from honsar.waveforms import MeasurementError

# First tracking edge
# Reset is released after three periods and the logic starts tracking at the next falling clock edge.
FIRST_TRACK_S = 10e-9 + 3.5 * PERIOD_S

# Tolerance and steps
# Against reltol 1e-4 and 2 ns steps, the eight codes at tt (extracted comparator) came out the same with
# reltol 1e-3 and steps of up to 10 ns, in a third of the time. A stopped analysis is repeated once with steps
# of at most 2 ns at the same reltol: with the drawn DAC the converter's operating point fails at reltol 1e-4.
STRICT_LARGEST_STEP_S = 2e-9

DECK = """Honsar whole converter, {title}
.include {header}
.option reltol={reltol:g}
.include {netlist}
{levels}
.include {root}/spice/honsar_cdac.spice
.include {root}/spice/honsar_adc.spice
.param period={period}
.param trim_code={code}
.param gain_code={gain_code}
.include {root}/benches/adc_source.inc
{bridges}

{inputs}

.control
tran 2n {stop:.6g} 0 {largest_step:g}
set wr_singlescale
set wr_vecnames
let input_difference = v(input_sourcep) - v(input_sourcen)
wrdata {name}.dat input_difference v(sample) v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) i(vavdd) i(vreference_sense)
.endc
.end
"""

# Held inputs, one level a conversion
HELD_INPUTS = """* Differential input about 0.45 V, one level a conversion
vinputp input_sourcep 0 pwl({positive})
vinputn input_sourcen 0 pwl({negative})"""

# Sine input
SINE_INPUTS = """.param amplitude={amplitude:g}
.param frequency={frequency:g}
.include {root}/benches/adc_sine.inc"""

# Sine record
# Conversions start after four clock periods and the record ends two periods after the last.
SINE_START_S = 4 * PERIOD_S


# Signs of a failed run in ngspice's log
FAILURE = re.compile(r"Error|mismatched|Timestep too small|simulation\(s\) aborted")


def mid_code_input(code):
    """The differential input at the centre of a code."""
    return (code - 511.5) * LSB_V


def stepped_levels(levels_v, edge_s=1e-9):
    """PWL points for each side: each level is applied, with a 1 ns edge, as its conversion starts tracking."""
    points = []
    for number, level in enumerate(levels_v):
        if number:
            start = FIRST_TRACK_S + 16 * PERIOD_S * number
            points += [(start, levels_v[number - 1]), (start + edge_s, level)]
        else:
            points.append((0.0, level))
    positive = " ".join(f"{time:.6g} {0.45 + level / 2:.6g}" for time, level in points)
    negative = " ".join(f"{time:.6g} {0.45 - level / 2:.6g}" for time, level in points)
    return positive, negative


def run_held_inputs(folder, levels_v, code, gain_code):
    """Convert each level once, in consecutive conversions at 200 kS/s. Returns the table's path."""
    positive, negative = stepped_levels(levels_v)
    stop = FIRST_TRACK_S + 16 * PERIOD_S * len(levels_v) + PERIOD_S
    inputs = HELD_INPUTS.format(positive=positive, negative=negative)
    return run_converter(folder, "held", "eight held inputs", inputs, stop, code, gain_code)


def sine_stop(conversions):
    return SINE_START_S + 16 * PERIOD_S * conversions + 2 * PERIOD_S


def run_sine(folder, name, conversions, code, gain_code, amplitude_v, frequency_hz):
    """Convert a differential sine in consecutive conversions at 200 kS/s. Returns the table's path."""
    inputs = SINE_INPUTS.format(amplitude=amplitude_v, frequency=frequency_hz, root=ROOT)
    return run_converter(folder, name, f"{conversions} conversions of a sine", inputs, sine_stop(conversions), code,
                         gain_code)


def run_converter(folder, name, title, inputs, stop, code, gain_code):
    """Run the whole converter with the SAR logic co-simulated, up to stop. Returns the table's path.

    A stopped analysis is repeated once, in a new ngspice, with shorter steps. A co-simulated logic can't
    be started twice in one ngspice, so the repeat can't stay in the deck.
    """
    folder = Path(folder)
    vvp = folder / "honsar_sar_cosim.vvp"
    vvp.unlink(missing_ok=True)
    vvp.symlink_to(ROOT / "build" / "rtl" / "honsar_sar_cosim.vvp")
    # ngspice lowers the case of a path in sim_args, so the shell is linked here under a plain name.
    bridges = (ROOT / "benches" / "adc_bridges.inc").read_text().replace("$ROOT/build/rtl/honsar_sar_cosim.vvp", "./honsar_sar_cosim.vvp")
    netlist = environment("SIGNOFF_NETLIST")
    settings = dict(title=title, name=name, header=environment("SIGNOFF_HEADER"), netlist=netlist,
                    levels=comparator_levels(netlist), root=ROOT, period=PERIOD_S, code=code, gain_code=gain_code,
                    bridges=bridges,
                    inputs=inputs, stop=stop)

    # Convert, and repeat a stopped analysis once with shorter steps
    # The first log is kept beside the second, and the table is written only by an analysis that finished.
    failure = run_deck(folder, name, DECK.format(reltol=RELTOL, largest_step=LARGEST_STEP_S, **settings))
    if failure:
        print(f"converter: the {title} failed ({failure}); repeated in a new ngspice with steps of at most "
              f"{STRICT_LARGEST_STEP_S * 1e9:g} ns", flush=True)
        (folder / f"{name}.log").replace(folder / f"{name}_first.log")
        failure = run_deck(folder, name, DECK.format(reltol=RELTOL, largest_step=STRICT_LARGEST_STEP_S, **settings))
        if failure:
            raise MeasurementError(f"the converter run failed twice ({failure}); see {folder / f'{name}_first.log'} "
                                   f"and {folder / f'{name}.log'}")
    return folder / f"{name}.dat"


def run_deck(folder, name, text):
    """Run a deck in batch mode; None when it finished cleanly, else the first sign of failure."""
    deck, log, table = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.dat"
    deck.write_text(text)
    table.unlink(missing_ok=True)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    printed = log.read_text(errors="replace")
    failed = [line.strip() for line in printed.splitlines() if FAILURE.search(line)]
    if done.returncode or failed or not table.is_file():
        return failed[0][:120] if failed else f"exit {done.returncode}" if done.returncode else "no table"
    return None
