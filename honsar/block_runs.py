"""Block runs that give the model its parameters"""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from honsar import gain_trim, model
from honsar.comparator_bench import ROOT, comparator_levels, environment
from honsar.comparator_noise import noise_terms
from honsar.conversion import PERIOD_S
from honsar.harmonics import harmonic_amplitudes
from honsar.ngspice import run_batch
from honsar.waveforms import MeasurementError, read_table

# Cells that the model's block runs simulate
CELLS = ("honsar_tgate", "honsar_vcm", "honsar_cdac_half", "honsar_comparator", "honsar_clkbuf")

BITS = 9
HALVES = ("a", "b")
SIDES = ("p", "n")

# Supplies and reference of every deck
# The reference is 0.9 V behind 20 ohm with a 100 nF bypass, then 2 ohm into vref.
SUPPLIES = """* Supplies and reference
vavdd avdd 0 {vdd}
vreference reference_source 0 {vref}
rreference reference_source reference_filtered 20
creference reference_filtered 0 100n
rreference_pin reference_filtered vref 2"""

# Bench sources of the analog macro
# The logic levels of the DAC and of sample come from {drives}.
MACRO = """{title}
.include {header}
.include {netlist}
{levels}
.include {root}/spice/honsar_cdac.spice
.include {root}/spice/honsar_adc.spice
.param trim_code=15
.param gain_code={gain_code}
.include {root}/benches/track_from_sample.inc

{supplies}

* Bias sink, 1 uA with 10 Mohm in parallel
ibias ibias 0 1u
rbias ibias 0 10meg

* Clock held low from 50 ohm
* The comparator stays in reset, where it sits while the DAC settles before each decision.
vclock clock_source 0 0
rclock clock_source clk 50

* Trim code as static levels through 1 kohm
vtrim0 trim_source0 0 {{vdd*(floor(trim_code/1)-2*floor(trim_code/2))}}
vtrim1 trim_source1 0 {{vdd*(floor(trim_code/2)-2*floor(trim_code/4))}}
vtrim2 trim_source2 0 {{vdd*(floor(trim_code/4)-2*floor(trim_code/8))}}
vtrim3 trim_source3 0 {{vdd*(floor(trim_code/8)-2*floor(trim_code/16))}}
vtrim4 trim_source4 0 {{vdd*(floor(trim_code/16)-2*floor(trim_code/32))}}
rtrim0 trim_source0 trim0 1k
rtrim1 trim_source1 trim1 1k
rtrim2 trim_source2 trim2 1k
rtrim3 trim_source3 trim3 1k
rtrim4 trim_source4 trim4 1k

* Input from 500 ohm a side
{inputs}
rinputp input_sourcep vinp 500
rinputn input_sourcen vinn 500

* Logic levels
{drives}

* Analog macro
xadc vinp vinn vref ibias clk trim4 trim3 trim2 trim1 trim0 sample track3 track2 track1 track0
+ pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0
+ na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0
+ comp valid clk_logic avdd 0 honsar_adc

.control
{control}
.endc
.end
"""

# Bit steps of the DAC
# The top plates are held at 50 ns. Each bit then moves as in a conversion and back, 100 ns apart, from bit 8
# down: first P's a half with N's b half (P's top plate falls and N's rises), then P's b half with N's a half.
# Each level is read 10 ns before the next edge. A driver's time constant is near 6 ns at slow_cold, so
# 90 ns leaves every step within 1e-6 of its end. Moving each bit back keeps the top plates near their
# sampled level, where the preamplifier's gate charge sits in a conversion.
DAC_HOLD_S = 50e-9
MOVE_S = 100e-9
STEP_SPACING_S = 100e-9
READ_BEFORE_S = 10e-9
EDGE_S = 150e-12
PAIRS = ((("p", "a"), ("n", "b")), (("p", "b"), ("n", "a")))

DAC_CONTROL = """tran 1n {stop:.6g} 0 10n
let top_p = v(xadc.topp)
let top_n = v(xadc.topn)
let reference = v(vref)
{measures}"""


def bit_moves():
    """[(time, bit, pair)] of every forward move; each is followed STEP_SPACING_S later by its move back."""
    moves, time = [], MOVE_S
    for bit in reversed(range(BITS)):
        for pair in PAIRS:
            moves.append((time, bit, pair))
            time += 2 * STEP_SPACING_S
    return moves


def dac_bit_steps(folder):
    """{(side, half, bit): top-plate step over bottom-plate step} of every half of both sides, on the held top plates.

    A half's bottom plate swings by the reference, down for an a half and up for a b half, since its
    driver's rails are vref and vss. Ratios are positive.
    """
    moves = bit_moves()
    drives = {}
    for time, bit, pair in moves:
        for side, half in pair:
            start, other = ("0", "{vdd}") if half == "a" else ("{vdd}", "0")
            drives[f"{side}{half}{bit}"] = pulse_text(start, other, [time, time + STEP_SPACING_S])
    drives = static_drives(drives, sample=f"pwl(0 {{vdd}} {DAC_HOLD_S:.6g} {{vdd}} {DAC_HOLD_S + EDGE_S:.6g} 0)")

    # Reads before every edge and after the last
    edges = sorted([time for time, _, _ in moves] + [time + STEP_SPACING_S for time, _, _ in moves])
    reads = [edge - READ_BEFORE_S for edge in edges] + [edges[-1] + STEP_SPACING_S - READ_BEFORE_S]
    measures, names = [], []
    for number, instant in enumerate(reads):
        for net in ("top_p", "top_n", "reference"):
            name = f"{net}_{number}"
            measures.append(f"meas tran {name} find {net} at={instant:.6g}")
            measures.append(f'echo "{name} = $&{name}"')
            names.append(name)
    text = macro_deck("Honsar DAC bit steps on the held top plates", "vinputp input_sourcep 0 0.45\nvinputn input_sourcen 0 0.45",
                      drives, DAC_CONTROL.format(stop=reads[-1] + 2 * READ_BEFORE_S, measures="\n".join(measures)))
    found = printed_values(run_deck(folder, "dac_bit_steps", text), names)

    ratios = {}
    for time, bit, pair in moves:
        before = edges.index(time)
        after = before + 1
        for side, half in pair:
            top_step = found[f"top_{side}_{after}"] - found[f"top_{side}_{before}"]
            bottom_step = found[f"reference_{after}"] * (-1 if half == "a" else 1)
            ratio = top_step / bottom_step
            if not ratio > 0:
                raise MeasurementError(f"the top plate of side {side} moved {top_step * 1e3:+.4f} mV for a bottom-plate "
                                       f"step of {bottom_step:+.4f} V of its {half} half's bit {bit}, not the same way")
            ratios[side, half, bit] = ratio
    return ratios


# Gain as the input sees it
# Both switches sample +vref/2 at 50 ns, with the gain code's units tracking their inputs, and bit 8 then moves
# against it, P's a half to vss and N's b half to vref. The gain units reset within a few driver time
# constants of the sampling instant; the held difference is read just before the move and the residue 190 ns
# after it, where the bit-8 step has settled.
GAIN_HOLD_S = 50e-9
GAIN_MOVE_S = 200e-9
GAIN_SETTLE_S = 190e-9
REFERENCE_SETTLED_V = 0.1e-3
GAIN_CONTROL = """tran 1n {stop:.6g} 0 10n
let top_difference = v(xadc.topp) - v(xadc.topn)
let input_difference = v(vinp) - v(vinn)
meas tran input_v find input_difference at={sampled:.6g}
meas tran held_v find top_difference at={held:.6g}
meas tran residue_v find top_difference at={settled:.6g}
meas tran reference_v find v(vref) at={settled:.6g}
meas tran reference_start_v find v(vref) at={sampled:.6g}
echo "input_v = $&input_v"
echo "reference_start_v = $&reference_start_v"
echo "held_v = $&held_v"
echo "residue_v = $&residue_v"
echo "reference_v = $&reference_v"
"""


@dataclasses.dataclass(frozen=True)
class GainStep:
    """One bit-8 move against a sampled input of +vref/2, at one gain code.

    The input-referred move is the move on the top plates scaled by input over held difference, and the
    gain is that over vref/2: 1024 Cu / Cs, whatever else loads the top plates.
    """

    code: int
    input_v: float
    held_v: float
    residue_v: float
    reference_v: float

    @property
    def move_v(self):
        return self.held_v - self.residue_v

    @property
    def gain(self):
        return self.move_v * self.input_v / self.held_v / (self.reference_v / 2)

    @property
    def error_pct(self):
        return 100 * (self.gain - 1)


def gain_step(folder, code):
    """The bit-8 move against a sampled +vref/2 at a gain code, as a GainStep."""
    inputs = "vinputp input_sourcep 0 {0.45+vref/4}\nvinputn input_sourcen 0 {0.45-vref/4}"
    drives = static_drives({"pa8": pulse_text("0", "{vdd}", [GAIN_MOVE_S]), "nb8": pulse_text("{vdd}", "0", [GAIN_MOVE_S])},
                           sample=f"pwl(0 {{vdd}} {GAIN_HOLD_S:.6g} {{vdd}} {GAIN_HOLD_S + EDGE_S:.6g} 0)")
    settled = GAIN_MOVE_S + GAIN_SETTLE_S
    control = GAIN_CONTROL.format(stop=settled + 10e-9, sampled=GAIN_HOLD_S - 1e-9, held=GAIN_MOVE_S - READ_BEFORE_S,
                                  settled=settled)
    text = macro_deck(f"Honsar DAC gain at gain code {code}", inputs, drives, control, gain_code=code)
    found = printed_values(run_deck(folder, f"gain_step_{code}", text),
                           ("input_v", "held_v", "residue_v", "reference_v", "reference_start_v"))
    step = GainStep(code, found["input_v"], found["held_v"], found["residue_v"], found["reference_v"])

    # Reference settled from the start
    # Where the operating point fails, ngspice's transient fallback leaves the 100 nF bypass short of vref,
    # and a reference still rising reads as a short DAC (note "Top-plate excess at slow_cold is an
    # unsettled reference, not a device").
    nominal = float(environment("SIGNOFF_VREF"))
    if abs(found["reference_start_v"] - nominal) > REFERENCE_SETTLED_V:
        raise MeasurementError(f"the gain run at code {code} started with vref at {found['reference_start_v']:.6f} V "
                               f"against {nominal:g} V: the reference had not settled")
    if not (step.input_v > 0 and step.held_v > 0 and step.move_v > 0):
        raise MeasurementError(f"the gain run at code {code} held {step.held_v * 1e3:+.3f} mV of {step.input_v * 1e3:+.3f} mV "
                               f"and moved {step.move_v * 1e3:+.3f} mV, not all above zero")
    return step


def find_gain_code(folder, log):
    """The gain code nearest a gain of one, from the gain runs at codes 0 and 15; returns (code, runs)."""
    first, last = gain_step(folder, 0), gain_step(folder, gain_trim.GAIN_CODES - 1)
    found = gain_trim.code_from_gains(first.code, first.gain, last.code, last.gain)
    log(f"gain error {first.error_pct:+.4f}% at gain code {first.code} and {last.error_pct:+.4f}% at {last.code}; "
        f"gain code {found.code} ({found.exact:.3f} exactly)")
    return found.code, (first, last)


def weights_from_steps(ratios, bit_top_f):
    """(halves [side][half][bit], Cp of each side) from the bit steps, with each side's scale set by its bit 8.

    A half-bit of capacitance C_k moves the held top plate by dVb C_k / C_total, so C_k = r_k C_total. The
    steps give only ratios: C_total of a side is set so that its two bit-8 halves hold 2 bit_top_f, and
    Cp = C_total less the halves. The ratios fix every weight and Cp against each other, which is all that
    the binary search needs; the scale matters only to kT/C and to tracking.
    """
    halves = np.zeros((len(SIDES), len(HALVES), BITS))
    parasitic = []
    for side_index, side in enumerate(SIDES):
        top = ratios[side, "a", BITS - 1] + ratios[side, "b", BITS - 1]
        total = 2 * bit_top_f / top
        for half_index, half in enumerate(HALVES):
            for bit in range(BITS):
                halves[side_index, half_index, bit] = ratios[side, half, bit] * total
        left = total - halves[side_index].sum()
        if left < 0:
            raise MeasurementError(f"the bit steps of side {side} add up to more than its whole top plate")
        parasitic.append(left)
    return halves, tuple(parasitic)


# R_on sweep
# 100 nA out of the top plate, as in the switch bench, with the input swept from 0 V to 0.9 V.
SWITCH = """Honsar T-switch on-resistance over the input
.include {header}
.include {netlist}

{supplies}

* Input from 500 ohm, switch tracking
vinput input_source 0 0.45
rinput input_source in 500
vsample sample_source 0 {{vdd}}
rsample sample_source sample 1k

* Switch and divider, 100 nA out of the top plate
xswitch in top vcm sample avdd 0 honsar_tgate
xdivider vref vcm 0 honsar_vcm
itest top 0 100n

.control
dc vinput 0 0.9 0.01
set wr_singlescale
set wr_vecnames
let top_v = v(top)
let on_resistance = (v(in) - v(top)) / 100n
wrdata switch_resistance.dat top_v on_resistance
.endc
.end
"""

# Tracking run
# Both T-switches track a full-scale sine, as in the tracking bench, with the divider and one kit MIM a
# side of the capacitance that the switch charges in place of the DAC. Against the tracking bench at
# slow_cold (whole DAC and comparator attached) it read the same harmonics to 0.2% in a tenth of the time.
# One period is read after 10 us of start-up, with steps of at most 10 ns.
TRACKING_START_S = 10e-6
TRACKING = """Honsar sampling switches tracking a sine onto the DAC's capacitance
.include {header}
.include {netlist}

{supplies}

* Sine, differential about 0.45 V, from 500 ohm a side
vinputp input_sourcep 0 sin(0.45 {half_amplitude:.6g} {frequency:.6g} 0 0 0)
vinputn input_sourcen 0 sin(0.45 {negative_half_amplitude:.6g} {frequency:.6g} 0 0 0)
rinputp input_sourcep vinp 500
rinputn input_sourcen vinn 500

* Tracking, sample through 1 kohm
vsample_source sample_source 0 {{vdd}}
rsample sample_source sample 1k

* Switches, divider and the DAC's capacitance
xvcm vref vcm 0 honsar_vcm
xswitchp vinp topp vcm sample avdd 0 honsar_tgate
xswitchn vinn topn vcm sample avdd 0 honsar_tgate
xplatep topp 0 cap_cmim w={side_p:.4f}u l={side_p:.4f}u
xplaten topn 0 cap_cmim w={side_n:.4f}u l={side_n:.4f}u

.control
tran 10n {stop:.6g} 0 10n
set wr_singlescale
set wr_vecnames
let top_difference = v(topp) - v(topn)
wrdata tracking.dat top_difference
.endc
.end
"""


# Hold run
# One T-switch a level, each with its own divider and one kit MIM of a side's capacitance, tracks its input
# from the operating point and opens at 100 ns. The error is read one clock period later, just before the
# first DAC move, so that it holds the switch-off step and the droop at the sampled level. Later the DAC
# pulls the top plate near vcm, where the switch's leakage stops.
HOLD_LEVELS_V = (0.0, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9)
HOLD_OPEN_S = 100e-9
HOLD = """Honsar T-switch held error over the input
.include {header}
.include {netlist}

{supplies}

* Sample from a logic bridge: high to track, 150 ps edges
vsample sample 0 pwl(0 {{vdd}} {open:.6g} {{vdd}} {open_end:.6g} 0)

{levels}
.control
tran 1n {stop:.6g} 0 2n
{measures}
.endc
.end
"""
HOLD_LEVEL = """* Level {number}: {level} V from 500 ohm
vinput{number} input_source{number} 0 {level}
rinput{number} input_source{number} in{number} 500
xswitch{number} in{number} top{number} vcm{number} sample avdd 0 honsar_tgate
xdivider{number} vref vcm{number} 0 honsar_vcm
xplate{number} top{number} 0 cap_cmim w={side:.4f}u l={side:.4f}u
.nodeset v(top{number})={level} v(xswitch{number}.middle)={level}
"""


def run_deck(folder, name, text):
    """Run one deck in ngspice's batch mode; return its log. An error of ngspice fails the run."""
    return run_batch(folder, name, text)


def printed_values(text, names):
    """{name: value} of 'name = number' lines; a name that is missing fails."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
        if not matches:
            raise MeasurementError(f"the run printed no {name}")
        found[name] = float(matches[-1])
    return found


def macro_deck(title, inputs, drives, control, gain_code=0):
    netlist = environment("SIGNOFF_NETLIST")
    return MACRO.format(supplies=SUPPLIES, title=title, header=environment("SIGNOFF_HEADER"), netlist=netlist,
                        levels=comparator_levels(netlist), root=ROOT, inputs=inputs, drives=drives,
                        control=control, gain_code=gain_code)


def static_drives(moving, sample="{vdd}"):
    """Source lines that hold every DAC input at its reset level, except those given as PWL text."""
    lines = [f"vsample sample 0 {sample}"]
    for side in SIDES:
        for half in HALVES:
            for bit in reversed(range(BITS)):
                name = f"{side}{half}{bit}"
                level = moving.get(name, "0" if half == "a" else "{vdd}")
                lines.append(f"v{name} {name} 0 {level}")
    return "\n".join(lines)


def pulse_text(first, second, times_s):
    """PWL text that starts at first and toggles to the other level at each time, with 150 ps edges."""
    points, level, other = ["0", first], first, second
    for time in times_s:
        points += [f"{time:.6g}", level, f"{time + EDGE_S:.6g}", other]
        level, other = other, level
    return f"pwl({' '.join(points)})"


def switch_resistance(folder):
    """(top-plate voltage, on-resistance) of one T-switch, from a DC sweep of its input."""
    netlist = environment("SIGNOFF_NETLIST")
    run_deck(folder, "switch_resistance", SWITCH.format(supplies=SUPPLIES, header=environment("SIGNOFF_HEADER"), netlist=netlist))
    table = read_table(Path(folder) / "switch_resistance.dat", ["top_v", "on_resistance"])
    order = np.argsort(table["top_v"])
    voltage, resistance = table["top_v"][order], table["on_resistance"][order]
    if np.any(resistance <= 0) or np.any(np.diff(voltage) <= 0):
        raise MeasurementError("the switch sweep gave a resistance at or below zero, or top-plate levels that do not rise")
    return voltage, resistance


def square_side_um(capacitance_f, capacitor):
    """Side of a square cap_cmim of this capacitance: CJ s^2 + 4 CJSW s = C."""
    area, perimeter = capacitor["area_f_per_um2"], capacitor["perimeter_f_per_um"]
    return (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * capacitance_f)) / (2 * area)


def switch_hold(folder, capacitance_f, capacitor, period_s):
    """(levels, held error) of the top plate one period after the switch opens, against its level while tracking."""
    side = square_side_um(capacitance_f, capacitor)
    levels = "\n".join(HOLD_LEVEL.format(number=number, level=level, side=side) for number, level in enumerate(HOLD_LEVELS_V))
    before, after = HOLD_OPEN_S - 5e-9, HOLD_OPEN_S + period_s
    measures, names = [], []
    for number in range(len(HOLD_LEVELS_V)):
        names.append(f"held_error{number}")
        measures += [f"meas tran tracked{number} find v(top{number}) at={before:.6g}",
                     f"meas tran held{number} find v(top{number}) at={after:.6g}",
                     f"let held_error{number} = held{number} - tracked{number}",
                     f'echo "held_error{number} = $&held_error{number}"']
    text = HOLD.format(supplies=SUPPLIES, header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"), open=HOLD_OPEN_S,
                       open_end=HOLD_OPEN_S + EDGE_S, levels=levels, stop=after + 10e-9, measures="\n".join(measures))
    found = printed_values(run_deck(folder, "switch_hold", text), names)
    return np.array(HOLD_LEVELS_V), np.array([found[name] for name in names])


def tracking_run(folder, amplitude_v, frequency_hz, side_f, capacitor):
    """Harmonic amplitudes of the top-plate difference while both switches track a sine onto side_f (p, n)."""
    text = TRACKING.format(supplies=SUPPLIES, header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
                           half_amplitude=amplitude_v / 2, negative_half_amplitude=-amplitude_v / 2,
                           frequency=frequency_hz, side_p=square_side_um(side_f[0], capacitor),
                           side_n=square_side_um(side_f[1], capacitor), stop=TRACKING_START_S + 1 / frequency_hz + 2e-6)
    run_deck(folder, "tracking", text)
    table = read_table(Path(folder) / "tracking.dat", ["time", "top_difference"])
    return harmonic_amplitudes(table["time"], table["top_difference"], frequency_hz, TRACKING_START_S)


# Kit capacitor
# The unit's capacitance is CJ w l + CJSW 2 (w + l) with w and l in um, as the kit's cmim_core has it.
# Its mismatch, from the mismatch section of the same corner, is a relative sigma divided by sqrt(w l).
CORNER_LIBRARY = re.compile(r"(?im)^\s*\.lib\s+(\S*cornerCAP\.lib)\s+(\w+)\s*$")
NUMBER = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"


def library_section(path, section):
    """Lines of one .LIB section of a kit library file."""
    text = Path(path).read_text(errors="replace")
    match = re.search(rf"(?ims)^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\b", text)
    if not match:
        raise MeasurementError(f"{path} has no section {section}")
    return match[1]


def product(text):
    """Value of a product of numbers, such as 0.9*1.5E-15."""
    factors = text.replace(" ", "").split("*")
    if not factors or not all(re.fullmatch(NUMBER, factor) for factor in factors):
        raise MeasurementError(f"'{text}' is not a product of numbers")
    return math.prod(float(factor) for factor in factors)


def kit_capacitor(header):
    """{area_f_per_um2, perimeter_f_per_um, mismatch_um, library}: cap_cmim at the header's corner.

    mismatch_um is the coefficient of the unit's relative mismatch sigma, sigma = mismatch_um / sqrt(w l),
    read from the kit's mismatch section of the same corner.
    """
    match = CORNER_LIBRARY.search(Path(header).read_text(errors="replace"))
    if not match:
        raise MeasurementError(f"{header} loads no cornerCAP.lib section")
    corner_file, section = Path(match[1]), match[2]
    plain = section.removesuffix("_mismatch").removesuffix("_stat")
    body = library_section(corner_file, plain)
    area = re.search(r"(?im)^\s*\.param\s+cap_carea\s*=\s*([0-9.eE*+\- ]+?)\s*$", body)
    if not area:
        raise MeasurementError(f"section {plain} of {corner_file} sets no cap_carea")

    mismatch_body = library_section(corner_file, f"{plain}_mismatch")
    include = re.search(r"(?im)^\s*\.include\s+(\S+)", mismatch_body)
    if not include:
        raise MeasurementError(f"section {plain}_mismatch of {corner_file} includes no model file")
    model_file = corner_file.parent / include[1]
    model_text = model_file.read_text(errors="replace")
    core = re.search(rf"(?im)^\s*\.model\s+cmim_core\s+C\s*\(.*\bCJSW\s*=\s*({NUMBER})", model_text)
    subcircuit = re.search(r"(?ims)^\s*\.subckt\s+cap_cmim\b(.*?)^\s*\.ends\b", model_text)
    if not core or not subcircuit:
        raise MeasurementError(f"{model_file} has no cmim_core with CJSW, or no cap_cmim")
    draw = re.search(rf"agauss\(\s*1\s*,\s*({NUMBER})\s*,", subcircuit[1])
    if not draw or "/sqrt(l*w*1e12)" not in subcircuit[1].replace(" ", ""):
        raise MeasurementError(f"cap_cmim in {model_file} has no agauss(1, sigma, ...) scaled by 1/sqrt(l*w*1e12)")
    return {"area_f_per_um2": product(area[1]), "perimeter_f_per_um": float(core[1]),
            "mismatch_um": float(draw[1]), "library": f"{model_file.name}, cap_cmim"}


# Unit size in the netlist
# Only the unit's area is read from the netlist, for its mismatch; the weights come from the bit steps.
UNIT_CELLS = ("honsar_cdac_half",)


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """Value of a SPICE number with an optional scale suffix, such as 5u or 5.0e-6."""
    match = re.fullmatch(rf"({NUMBER})([a-z]*)", text.strip().lower())
    if not match:
        raise MeasurementError(f"'{text}' is not a SPICE number")
    suffix = match[2]
    scale = next((SCALES[key] for key in ("meg", *SCALES) if suffix.startswith(key)), None) if suffix else 1.0
    if scale is None:
        raise MeasurementError(f"'{text}' has an unknown scale suffix")
    return float(match[1]) * scale


def unit_area_um2(netlist):
    """Area in um2 of the DAC's unit cap_cmim in the netlist, which must hold one size only."""
    text = Path(netlist).read_text(errors="replace")
    body = None
    for cell in UNIT_CELLS:
        match = re.search(rf"(?ims)^\s*\.subckt\s+{cell}\b.*?\n(.*?)^\s*\.ends\b", text)
        if match:
            body = match[1]
            break
    if body is None:
        raise MeasurementError(f"{netlist} has no subcircuit {' or '.join(UNIT_CELLS)}")
    areas = set()
    for line in body.splitlines():
        if not re.search(r"(?i)\bcap_cmim\b", line):
            continue
        sizes = {key.lower(): spice_number(value) for key, value in re.findall(rf"(?i)\b(w|l)\s*=\s*({NUMBER}[a-z]*)", line)}
        if "w" not in sizes or "l" not in sizes:
            raise MeasurementError(f"a DAC capacitor has no w or l: '{line.strip()}'")
        areas.add(round(sizes["w"] * sizes["l"] * 1e12, 6))
    if len(areas) != 1:
        raise MeasurementError(f"the DAC's units come in {len(areas)} sizes, not one")
    area = areas.pop()
    if not 1 <= area <= 1e4:
        raise MeasurementError(f"a DAC unit of {area:g} um2 is no cap_cmim that the kit draws; is a size misread?")
    return area


# Trip searches without noise
# A bisection to 0.1 mV in a window of 1.6 mV about the expected trip.
TRIP_SEARCH = {"half_span_v": 1.6e-3, "resolution_v": 0.1e-3}
GUESSED_STEP_V = 1e-3


def comparator_noise(comparator, folder, log):
    """Input-referred noise of the comparator, preamplifier and latch in quadrature, an estimate from .noise.

    The terms are those of the comparator noise bench. The latch's transient holds two clock edges here,
    the first of which is left out as the start.
    """
    terms = noise_terms(comparator, Path(folder), float(environment("SIGNOFF_VDD")), evaluations=1.5)
    preamp, latch = terms["preamp"], terms["latch"]
    log(f"comparator noise: preamplifier {preamp * 1e3:.4f} mV, latch {latch * 1e3:.4f} mV over an integration "
        f"of {terms['window'] * 1e9:.3f} ns, preamplifier gain {terms['gain']:.3f}")
    return math.hypot(preamp, latch), preamp, latch


def comparator_trips(comparator, log):
    """Trip points at trim codes 15 and 16 without noise; returns (trip at 15, step from 15 to 16)."""
    from honsar.comparator_bench import find_trip

    at_15 = find_trip(comparator, 15, 0.0, **TRIP_SEARCH)
    at_16 = find_trip(comparator, 16, at_15 - GUESSED_STEP_V, **TRIP_SEARCH)
    log(f"comparator trips: {at_15 * 1e3:+.3f} mV at code 15, {at_16 * 1e3:+.3f} mV at code 16")
    if at_15 <= at_16:
        raise MeasurementError("the trip does not fall from trim code 15 to 16")
    return at_15, at_15 - at_16


def dac_figures(folder, log):
    """DAC halves [side][half][bit] and each side's Cp, from the bit steps of the DAC as the configuration supplies it.

    Returns (halves_f, parasitic_f, {unit_f, unit_sigma, units, capacitor}).
    """
    capacitor = kit_capacitor(environment("SIGNOFF_HEADER"))
    unit_area = unit_area_um2(environment("SIGNOFF_NETLIST"))
    side_um = math.sqrt(unit_area)
    unit_f = capacitor["area_f_per_um2"] * unit_area + capacitor["perimeter_f_per_um"] * 4 * side_um
    unit_sigma = capacitor["mismatch_um"] / side_um
    log(f"DAC unit {unit_f * 1e15:.3f} fF of {unit_area:g} um2 by the kit, mismatch sigma {unit_sigma * 100:.3f}% a unit, "
        f"the kit's coefficient {capacitor['mismatch_um'] * 100:g}% um from {capacitor['library']}")

    halves, parasitic = weights_from_steps(dac_bit_steps(folder), 2 ** (BITS - 1) * unit_f)
    for side_index, side in enumerate(SIDES):
        log(f"side {side}: Cp {parasitic[side_index] / unit_f:.3f} units, bit 8 "
            f"{halves[side_index, 0, BITS - 1] / unit_f:.3f} and {halves[side_index, 1, BITS - 1] / unit_f:.3f}, bit 0 "
            f"{halves[side_index, 0, 0] / unit_f:.4f} and {halves[side_index, 1, 0] / unit_f:.4f} units, "
            "from the bit steps with bit 8 set to 256 kit units")
    units = np.array([[[2 ** bit for bit in range(BITS)]] * len(HALVES)] * len(SIDES))
    return halves, parasitic, {"unit_f": unit_f, "unit_sigma": unit_sigma, "units": units, "capacitor": capacitor}


def sampled_capacitance(folder, gain_code, side_f, levels, held, log):
    """Capacitance of each side that holds the input's charge at a gain code, from a sampled known input.

    The held difference over the input is Cs / C of a side, once the held error of both switches, which
    the model adds on its own, is taken out. Both sides are taken to share the ratio.
    """
    step = gain_step(folder, gain_code)
    half = step.input_v / 2
    switch_error = np.interp(0.45 + half, levels, held) - np.interp(0.45 - half, levels, held)
    share = (step.held_v - switch_error) / step.input_v
    if not 0 < share <= 1 + model.SAMPLED_TOLERANCE:
        raise MeasurementError(f"the sampled share of the top plate, {share:.5f} at gain code {gain_code}, is not "
                               "above zero and at most one")
    log(f"gain code {gain_code}: held {step.held_v * 1e3:.3f} mV of {step.input_v * 1e3:.3f} mV with "
        f"{switch_error * 1e3:+.4f} mV of held error, sampled share {share:.5f}, gain error {step.error_pct:+.4f}%")
    return tuple(share * total for total in side_f)


def sampling_figures(folder, log, gain_code):
    """Model figures of the DAC and the T-switch from their block runs at a gain code, and the DAC's own figures.

    Returns (figures, dac): figures holds vref_v, temperature_k, halves_f, parasitic_f, sampled_f, switch_v,
    switch_ohm, hold_v and hold_error_v, as model.Parameters names them.
    """
    halves, parasitic, dac = dac_figures(folder, log)
    side = halves.sum(axis=(1, 2)) + np.asarray(parasitic)

    # Switch on-resistance and held error
    voltage, resistance = switch_resistance(folder)
    log(f"switch on-resistance {resistance.min():.0f} ohm to {resistance.max():.0f} ohm "
        f"over {voltage[0]:.2f} V to {voltage[-1]:.2f} V")
    levels, held = switch_hold(folder, side[0], dac["capacitor"], PERIOD_S)
    log("held error " + ", ".join(f"{error * 1e3:+.3f} mV at {level:g} V" for level, error in zip(levels, held)))

    # Sampled capacitance at the gain code
    sampled = sampled_capacitance(folder, gain_code, side, levels, held, log)

    figures = {"vref_v": float(environment("SIGNOFF_VREF")), "temperature_k": float(environment("SIGNOFF_TEMP")) + 273.15,
               "halves_f": halves, "parasitic_f": parasitic, "sampled_f": sampled, "switch_v": voltage,
               "switch_ohm": resistance, "hold_v": levels, "hold_error_v": held}
    return figures, dac
