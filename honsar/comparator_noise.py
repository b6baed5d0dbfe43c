"""Comparator input-referred noise terms, an estimate from .noise"""

import math

import numpy as np

from honsar.comparator_bench import environment
from honsar.ngspice import Session
from honsar.waveforms import MeasurementError, crossings, read_table, trapezoid, window_average

# How the estimate is made
# ngspice's devices are silent in transient and it has no periodic noise analysis, so both terms come
# from .noise about a DC point:
# - preamplifier and trim DAC: the output noise with the latch in reset, integrated over the band
#   below and divided by the low-frequency gain;
# - StrongARM: a copy of its input pair and tail switch at the pair's evaluation operating point, whose
#   differential drain-current noise, referred to the pair's input, is integrated through the boxcar of
#   the integration time. The gate voltage and the integration time are read from a transient of the
#   comparator. The latch term is then referred through the preamplifier gain.
# The latch term leaves out the cross-coupled pairs, whose noise enters after the integration.
CODE = 15
LOWEST_HZ = 1e3
HIGHEST_HZ = 1e9

# StrongARM input pair and tail switch, sizes as in its schematic
PAIR_WIDTH_UM = 4.0
PAIR_LENGTH_UM = 1.0
TAIL_WIDTH_UM = 0.5
TAIL_LENGTH_UM = 1.0

# End of integration
# The StrongARM outputs' common mode has fallen by about a PMOS threshold, a third of the supply, when
# the cross-coupled PMOS turn on and regeneration takes over.
END_FALL_SHARE = 1 / 3

# Pair spectrum, well past the boxcar's first null
PAIR_LOWEST_HZ = 1e3
PAIR_HIGHEST_HZ = 1e12

PAIR_DECK = """Honsar StrongARM input pair at its evaluation operating point
.include {header}
vavdd avdd 0 {vdd}

* Gates about the evaluation common mode, differential input for .noise
vcommon common 0 {gate_v}
vdifference difference 0 dc 0 ac 1
egatep gatep common difference 0 0.5
egaten gaten common difference 0 -0.5

* Pair and tail switch
* The drains sit at avdd, where they start each evaluation.
vdrainp avdd drainp 0
vdrainn avdd drainn 0
xpairp drainp gatep tail 0 sg13_lv_nmos w={pair_width}u l={pair_length}u ng=1 m=1
xpairn drainn gaten tail 0 sg13_lv_nmos w={pair_width}u l={pair_length}u ng=1 m=1
xtail tail avdd 0 0 sg13_lv_nmos w={tail_width}u l={tail_length}u ng=1 m=1

* Differential drain current as a voltage, 1 V per A, noiseless
hsensep sense middle vdrainp 1
hsensen middle 0 vdrainn -1
.end
"""


def integration_windows(table, vdd):
    """(integration times, mean gate voltages) of each evaluation after the first.

    An evaluation integrates from the clock's rising edge at half the supply until the StrongARM
    outputs' common mode has fallen by END_FALL_SHARE of the supply. The gate voltage is the mean
    preamplifier output common mode over that window.
    """
    time = table["time"]
    clock = table["v(clk_comp)"]
    latch_common = (table["v(xcomparator.latchp)"] + table["v(xcomparator.latchn)"]) / 2
    gate_common = (table["v(xcomparator.outp)"] + table["v(xcomparator.outn)"]) / 2
    edges = crossings(time, clock, vdd / 2, rising=True)
    falls = crossings(time, latch_common, vdd * (1 - END_FALL_SHARE), rising=False)
    if len(edges) < 2:
        raise MeasurementError(f"only {len(edges)} rising clock edges in the record")
    windows, gates = [], []
    for edge in edges[1:]:
        after = falls[falls > edge]
        if not len(after):
            raise MeasurementError(f"the StrongARM outputs do not fall after the clock edge at {edge * 1e9:.2f} ns")
        end = after[0]
        windows.append(end - edge)
        gates.append(window_average(time, gate_common, edge, end))
    return np.array(windows), np.array(gates)


def boxcar_variance(frequency_hz, density_v_per_root_hz, window_s):
    """Variance of a noise of this density averaged over a window: the integral of S(f) sinc^2(f T).

    Past the first null, sin^2 is replaced by its mean of one half, so that a log-spaced
    spectrum does not alias the sinc's ripple.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density_v_per_root_hz, dtype=float)
    if frequency.size < 2 or frequency.size != density.size:
        raise MeasurementError("a spectrum needs at least two points and one density for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("a spectrum value is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
        raise MeasurementError("the spectrum's frequencies do not rise")
    if np.any(density < 0):
        raise MeasurementError("a noise density is negative")
    if not window_s > 0:
        raise MeasurementError("the integration window is not above zero")
    x = math.pi * frequency * window_s
    with np.errstate(divide="ignore", invalid="ignore"):
        weight = np.where(frequency * window_s < 1, np.sinc(frequency * window_s) ** 2, 0.5 / np.maximum(x, 1e-30) ** 2)
    return trapezoid(density ** 2 * weight, frequency)


def pair_spectrum(folder, gate_v):
    """(frequency, input-referred density) of the StrongARM pair copy at this gate voltage, from .noise."""
    deck = folder / "strongarm_pair.sp"
    deck.write_text(PAIR_DECK.format(header=environment("SIGNOFF_HEADER"), vdd=environment("SIGNOFF_VDD"),
                                     gate_v=f"{gate_v:.6g}", pair_width=PAIR_WIDTH_UM, pair_length=PAIR_LENGTH_UM,
                                     tail_width=TAIL_WIDTH_UM, tail_length=TAIL_LENGTH_UM))
    with Session(deck, folder / "strongarm_pair.log") as session:
        found = session.values("op", "let pair_ua = 1e6 * i(vdrainp)", "let tail_v = v(tail)", "print pair_ua",
                               "print tail_v")
        if "pair_ua" not in found or "tail_v" not in found:
            raise MeasurementError("ngspice printed no operating point of the pair copy")
        print(f"comparator noise: pair copy with its gates at {gate_v:.4f} V: {found['pair_ua']:.2f} uA a side, "
              f"tail at {found['tail_v']:.4f} V", flush=True)
        session.command(f"noise v(sense) vdifference dec 20 {PAIR_LOWEST_HZ:g} {PAIR_HIGHEST_HZ:g}",
                        "setplot noise1", "set wr_singlescale", "set wr_vecnames",
                        "wrdata strongarm_pair_noise.dat inoise_spectrum")
    table = read_table(folder / "strongarm_pair_noise.dat", ["frequency", "inoise_spectrum"])
    return table["frequency"], table["inoise_spectrum"]


def noise_terms(comparator, folder, vdd, evaluations=3):
    """The comparator's input-referred noise terms at the trim code, in V rms, and how they were found.

    The preamplifier's output noise in reset over its gain, and the StrongARM pair's noise at its
    evaluation bias, averaged over the shortest integration time of the record and referred through
    the preamplifier gain.
    """
    gain = comparator.preamp_gain(CODE, LOWEST_HZ)
    preamp = comparator.output_noise_rms(CODE, LOWEST_HZ, HIGHEST_HZ) / gain
    windows, gates = integration_windows(comparator.evaluation_record(CODE, evaluations), vdd)
    window, gate = float(np.min(windows)), float(np.mean(gates))
    frequency, density = pair_spectrum(folder, gate)
    latch_at_pair = math.sqrt(boxcar_variance(frequency, density, window))
    return {"preamp": preamp, "latch": latch_at_pair / gain, "latch_at_pair": latch_at_pair, "gain": gain,
            "windows": windows, "window": window, "gate": gate}
