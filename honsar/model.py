"""Error and noise model of the converter"""

import dataclasses
import math

import numpy as np
from scipy.integrate import solve_ivp

from honsar import trim
from honsar.conversion import CODES, DATA_BITS, FULL_SCALE_V, LSB_V, PERIOD_S
from honsar.harmonics import harmonic_amplitudes
from honsar.waveforms import MeasurementError

BOLTZMANN = 1.380649e-23
SWITCHED_BITS = DATA_BITS - 1
SIDES = ("p", "n")
HALVES = ("a", "b")
TRACKING_PERIODS = 5
CONVERSION_PERIODS = 16
SAMPLE_RATE_HZ = 1 / (CONVERSION_PERIODS * PERIOD_S)
SOURCE_OHM = 500.0
COMMON_MODE_V = 0.45

# Sampled capacitance above the top plate's
# A run reads the sampled share of the top plate; at gain code 0 it is one but for a few parts in 1e5.
SAMPLED_TOLERANCE = 1e-3

# Tracking integration
# Tolerances well under a microvolt, against a lag of a few millivolts and harmonics of tenths of one.
RELATIVE_TOLERANCE = 1e-9
ABSOLUTE_TOLERANCE = 1e-10


@dataclasses.dataclass(frozen=True)
class Parameters:
    """What the model takes from the block runs at one corner.

    halves_f holds the capacitance of each DAC half, indexed [side][half][bit] with sides p, n and
    halves a, b. parasitic_f is the top-plate parasitic Cp of each side, and sampled_f the part of each
    side's capacitance that holds the input's charge, less the gain units that track it. offset_v is the comparator's
    trip point at the code in use: it decides 1 when the top-plate difference plus its noise exceeds it.
    The switch's on-resistance is a table over the top-plate voltage, and so is the error of a held top
    plate (its switch-off step and its droop until the first DAC move).
    """

    vref_v: float
    halves_f: np.ndarray
    parasitic_f: tuple
    sampled_f: tuple
    offset_v: float
    noise_v: float
    temperature_k: float
    switch_v: np.ndarray
    switch_ohm: np.ndarray
    hold_v: np.ndarray
    hold_error_v: np.ndarray

    def __post_init__(self):
        check_parameters(self)
        for name in ("halves_f", "switch_v", "switch_ohm", "hold_v", "hold_error_v"):
            object.__setattr__(self, name, np.asarray(getattr(self, name), dtype=float))
        object.__setattr__(self, "parasitic_f", tuple(float(value) for value in self.parasitic_f))
        object.__setattr__(self, "sampled_f", tuple(float(value) for value in self.sampled_f))

    @property
    def side_f(self):
        """Whole top-plate capacitance of each side, every half and Cp."""
        return self.halves_f.sum(axis=(1, 2)) + np.asarray(self.parasitic_f)


def numbers(name, value):
    try:
        return np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"model parameter {name} is not a table of numbers") from None


def check_parameters(parameters):
    """Fail on a parameter that is missing, not finite, or of the wrong sign or shape."""
    for name in ("vref_v", "offset_v", "noise_v", "temperature_k"):
        value = getattr(parameters, name)
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise MeasurementError(f"model parameter {name} is {value!r}, not a finite number")
    if parameters.vref_v <= 0 or parameters.noise_v < 0 or parameters.temperature_k < 0:
        raise MeasurementError("vref must be above zero, and the noise and temperature not below it")
    halves = numbers("halves_f", parameters.halves_f)
    if halves.shape != (len(SIDES), len(HALVES), SWITCHED_BITS) or not np.all(np.isfinite(halves)) or np.any(halves <= 0):
        raise MeasurementError(f"the DAC halves must be {len(SIDES)} x {len(HALVES)} x {SWITCHED_BITS} capacitances above zero")
    parasitic = numbers("parasitic_f", parameters.parasitic_f)
    if parasitic.shape != (len(SIDES),) or not np.all(np.isfinite(parasitic)) or np.any(parasitic < 0):
        raise MeasurementError("the top-plate parasitic needs one capacitance, not below zero, for each side")
    sampled = numbers("sampled_f", parameters.sampled_f)
    if sampled.shape != (len(SIDES),) or not np.all(np.isfinite(sampled)) or np.any(sampled <= 0):
        raise MeasurementError("the sampled capacitance needs one capacitance above zero for each side")
    if np.any(sampled > (halves.sum(axis=(1, 2)) + parasitic) * (1 + SAMPLED_TOLERANCE)):
        raise MeasurementError("a side samples on more capacitance than its top plate holds")
    for table, column in (("switch_v", "switch_ohm"), ("hold_v", "hold_error_v")):
        voltage, value = numbers(table, getattr(parameters, table)), numbers(column, getattr(parameters, column))
        if voltage.ndim != 1 or voltage.size < 2 or voltage.shape != value.shape:
            raise MeasurementError(f"the table of {column} needs at least two voltages, each with one value")
        if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(value))):
            raise MeasurementError(f"a value of the table of {column} is not finite")
        if np.any(np.diff(voltage) <= 0):
            raise MeasurementError(f"the voltages of the table of {column} do not rise")
    if np.any(numbers("switch_ohm", parameters.switch_ohm) < 0):
        raise MeasurementError("a resistance of the switch table is below zero")


def parameters_from(figures):
    """Parameters from a dictionary of block-run figures; a figure that is missing fails."""
    names = [field.name for field in dataclasses.fields(Parameters)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"the model has no {', '.join(missing)} from the block runs")
    return Parameters(**{name: figures[name] for name in names})


# DAC levels

def dac_steps(parameters):
    """(down, up) differential steps of each switched bit, index k for bit k.

    After a 1, P's a half falls from vref to vss and N's b half rises, so the held difference falls by
    vref (C_a,P / C_P + C_b,N / C_N). After a 0, P's b half rises and N's a half falls, and it rises by
    vref (C_b,P / C_P + C_a,N / C_N). C_P and C_N are each side's whole top-plate capacitance.
    """
    halves = parameters.halves_f
    total_p, total_n = parameters.side_f
    down = parameters.vref_v * (halves[0, 0] / total_p + halves[1, 1] / total_n)
    up = parameters.vref_v * (halves[0, 1] / total_p + halves[1, 0] / total_n)
    return down, up


def convert(parameters, held_v, rng=None):
    """Codes of held top-plate differences: a binary search against the DAC levels.

    The first decision is made on the held difference, then each bit from 8 to 0 moves the DAC by its
    step and the next decision is made on what is left. With rng, each decision carries the comparator's
    noise.
    """
    residue = np.array(held_v, dtype=float, copy=True)
    down, up = dac_steps(parameters)
    code = np.zeros(residue.shape, dtype=int)
    for bit in range(SWITCHED_BITS, -1, -1):
        noise = rng.normal(0.0, parameters.noise_v, residue.shape) if rng is not None else 0.0
        decision = residue + noise > parameters.offset_v
        code = 2 * code + decision
        if bit:
            residue = np.where(decision, residue - down[bit - 1], residue + up[bit - 1])
    return code


# Sampling

def on_resistance(parameters, voltage):
    return np.interp(voltage, parameters.switch_v, parameters.switch_ohm)


def held_error(parameters, voltage):
    return np.interp(voltage, parameters.hold_v, parameters.hold_error_v)


def track(parameters, source, start_v, starts_s, duration_s, capacitance_f):
    """Top-plate voltages after tracking a source for duration_s from each start time and voltage.

    Each top plate follows C dV/dt = (v_source(t) - V) / (R_source + R_on(V)), with the switch's
    on-resistance taken at the top plate. Every start is integrated at once, as one vector.
    """
    starts_s = np.asarray(starts_s, dtype=float)

    def slope(time, voltage):
        current = (source(starts_s + time) - voltage) / (SOURCE_OHM + on_resistance(parameters, voltage))
        return current / capacitance_f

    solution = solve_ivp(slope, (0.0, duration_s), np.asarray(start_v, dtype=float), method="RK45",
                         rtol=RELATIVE_TOLERANCE, atol=ABSOLUTE_TOLERANCE)
    if not solution.success:
        raise MeasurementError(f"the tracking integration failed: {solution.message}")
    return solution.y[:, -1]


def sample(parameters, positive, negative, instants_s, rng=None):
    """Held top-plate difference at each sampling instant.

    Each side tracks its input for five clock periods before the instant, from the voltage that it held
    at the instant before (the first from its input there). Every phase is integrated at once from the
    previous phase's result, twice, which is exact to the square of e^(-T/tau), about 1e-14 of a step.
    The switch charges the sampled capacitance Cs alone, since the gain units' bottom plates follow the
    input. When the gain units return to vref, the top plate settles at (Cs V + (C - Cs) vref) / C. Each
    side then takes the held error at its level and, with rng, the kT/C noise of the top plate.
    """
    instants_s = np.asarray(instants_s, dtype=float)
    tracking_s = TRACKING_PERIODS * PERIOD_S
    starts_s = instants_s - tracking_s
    held = []
    for source, sampled, total in zip((positive, negative), parameters.sampled_f, parameters.side_f):
        voltage = source(instants_s)
        for _ in range(2):
            previous = np.concatenate([[source(starts_s[0])], voltage[:-1]])
            voltage = track(parameters, source, previous, starts_s, tracking_s, sampled)
        share = sampled / total
        level = share * voltage + (1 - share) * parameters.vref_v + held_error(parameters, voltage)
        if rng is not None:
            level = level + rng.normal(0.0, math.sqrt(BOLTZMANN * parameters.temperature_k / total), level.shape)
        held.append(level)
    return held[0] - held[1]


def differential_sine(amplitude_v, frequency_hz, phase=0.0):
    """(positive, negative) sources of a sine about the common mode, amplitude_v peak differential."""
    def positive(time):
        return COMMON_MODE_V + amplitude_v / 2 * np.sin(2 * np.pi * frequency_hz * time + phase)

    def negative(time):
        return COMMON_MODE_V - amplitude_v / 2 * np.sin(2 * np.pi * frequency_hz * time + phase)
    return positive, negative


def continuous_tracking(parameters, amplitude_v, frequency_hz, start_s=10e-6, points=4096):
    """(time, top-plate difference) over one period from start_s while both switches track a sine.

    Both top plates start at the common mode at time zero, as in the tracking bench.
    """
    positive, negative = differential_sine(amplitude_v, frequency_hz)
    time = start_s + np.linspace(0.0, 1 / frequency_hz, points + 1)
    capacitance = np.asarray(parameters.sampled_f)

    def slope(instant, voltage):
        source = np.array([positive(instant), negative(instant)])
        return (source - voltage) / (SOURCE_OHM + on_resistance(parameters, voltage)) / capacitance

    solution = solve_ivp(slope, (0.0, time[-1]), [COMMON_MODE_V, COMMON_MODE_V], method="RK45", t_eval=time,
                         rtol=RELATIVE_TOLERANCE, atol=ABSOLUTE_TOLERANCE)
    if not solution.success:
        raise MeasurementError(f"the tracking integration failed: {solution.message}")
    return time, solution.y[0] - solution.y[1]


# Trim

def trip_at(code, reference_code, reference_trip_v, step_v):
    """Comparator trip point at a trim code: it falls by one step a code."""
    return reference_trip_v - (code - reference_code) * step_v


def trim_in_model(reference_code, reference_trip_v, step_v, noise_v, rng, decisions=16):
    """The production trim search on the model's comparator; returns its trim.Result and the trip there."""
    def measure(code, count):
        trip = trip_at(code, reference_code, reference_trip_v, step_v)
        ones = int(np.sum(rng.normal(0.0, noise_v, count) > trip))
        return f"code {code} decisions {count} ones {ones}"

    result = trim.search(measure, noise_v, decisions)
    return result, trip_at(result.code, reference_code, reference_trip_v, step_v)


# Mismatch

def draw_mismatch(halves_f, unit_sigma, units_per_half, seed):
    """Halves with each unit drawn with a relative sigma, from a fixed seed.

    units_per_half gives the number of units of each half, in the shape of halves_f. A half is the sum
    of its units, so its own relative sigma is unit_sigma / sqrt(units).
    """
    halves_f = np.asarray(halves_f, dtype=float)
    units = np.asarray(units_per_half, dtype=int)
    if units.shape != halves_f.shape or np.any(units < 1):
        raise MeasurementError("each DAC half needs a count of one unit or more")
    if not (math.isfinite(unit_sigma) and 0 <= unit_sigma < 0.5):
        raise MeasurementError(f"a unit capacitor's mismatch sigma of {unit_sigma!r} is not a small share")
    rng = np.random.default_rng(seed)
    drawn = np.empty_like(halves_f)
    for index in np.ndindex(halves_f.shape):
        share = 1 + unit_sigma * rng.standard_normal(units[index])
        drawn[index] = halves_f[index] * share.mean()
    return drawn


# Figures

def coherent_sine(cycles_near_hz=10e3, samples=4096):
    """(frequency, cycles) of a sine with an odd number of whole cycles in the record, nearest the frequency."""
    cycles = int(round(cycles_near_hz / SAMPLE_RATE_HZ * samples))
    if cycles % 2 == 0:
        cycles += 1
    return cycles * SAMPLE_RATE_HZ / samples, cycles


def sndr_db(codes, cycles):
    """Signal to noise and distortion of a coherently sampled sine, from its spectrum."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8 or not 0 < cycles < codes.size // 2:
        raise MeasurementError(f"a record of {codes.size} codes can't hold {cycles} cycles")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0 or signal <= 0:
        raise MeasurementError("the record has no signal or no error to compare it with")
    return 10 * math.log10(signal / rest)


def sine_record(parameters, amplitude_v, frequency_hz, samples, rng=None, phase=0.3):
    """Codes of consecutive conversions of a differential sine at 200 kS/s."""
    positive, negative = differential_sine(amplitude_v, frequency_hz, phase)
    instants = np.arange(samples) / SAMPLE_RATE_HZ + TRACKING_PERIODS * PERIOD_S
    held = sample(parameters, positive, negative, instants, rng)
    return convert(parameters, held, rng)


def code_widths(parameters, points_per_lsb=128):
    """Width of each code in LSB, from a fine ramp of held differences with noise off."""
    ramp = (np.arange(-CODES // 2 * points_per_lsb, CODES // 2 * points_per_lsb) + 0.5) / points_per_lsb * LSB_V
    codes = convert(parameters, ramp)
    return np.bincount(codes, minlength=CODES) / points_per_lsb


def dnl(parameters, points_per_lsb=128):
    """DNL of codes 1 to 1022 in LSB, against their mean width; the end codes are open."""
    widths = code_widths(parameters, points_per_lsb)[1:-1]
    return widths / widths.mean() - 1


# SNDR budget

def quantization_rms():
    return LSB_V / math.sqrt(12)


def kt_c_rms(parameters):
    """Differential kT/C noise of the charge sampled on both sides."""
    return math.sqrt(sum(BOLTZMANN * parameters.temperature_k / capacitance for capacitance in parameters.side_f))


def clipping_rms(amplitude_v, points=1 << 16):
    """Rms error from clipping a sine at the end codes' centres, half an LSB inside full scale."""
    phase = 2 * np.pi * (np.arange(points) + 0.5) / points
    sine = amplitude_v * np.sin(phase)
    limit = FULL_SCALE_V / 2 - LSB_V / 2
    return float(np.sqrt(np.mean((np.clip(sine, -limit, limit) - sine) ** 2)))


def transitions(parameters, points_per_lsb=128):
    """Input of each code transition, 1 to 1023, in LSB from the bottom of the range, from the code widths."""
    return np.cumsum(code_widths(parameters, points_per_lsb))[:-1]


def mismatch_rms(parameters, ideal, amplitude_v):
    """Rms shift of the code transitions that mismatch alone makes, over the codes that a sine visits.

    The shifts against the converter without mismatch are weighted by the time that the sine spends at
    each code, and their best straight line, an offset and a gain that make no noise, is removed.
    """
    shift = transitions(parameters) - transitions(ideal)
    level = (np.arange(1, CODES) - CODES / 2) * LSB_V
    inside = np.abs(level) < amplitude_v
    weight = np.zeros_like(level)
    weight[inside] = 1 / np.sqrt(amplitude_v ** 2 - level[inside] ** 2)
    weight /= weight.sum()
    slope, intercept = np.polyfit(level, shift, 1, w=np.sqrt(weight))
    residue = shift - (slope * level + intercept)
    return float(np.sqrt(np.sum(weight * residue ** 2))) * LSB_V


def hold_rms(parameters, amplitude_v, points=1 << 14):
    """Rms of the differential held error over a sine, less its best straight line, which makes no noise."""
    values = amplitude_v * np.sin(2 * np.pi * (np.arange(points) + 0.5) / points)
    error = held_error(parameters, COMMON_MODE_V + values / 2) - held_error(parameters, COMMON_MODE_V - values / 2)
    slope, intercept = np.polyfit(values, error, 1)
    return float(np.sqrt(np.mean((error - slope * values - intercept) ** 2)))


def tracking_harmonics(parameters, amplitude_v, frequency_hz):
    """Harmonic amplitudes 1 to 9 of the top-plate difference while both switches track a sine."""
    time, difference = continuous_tracking(parameters, amplitude_v, frequency_hz)
    return harmonic_amplitudes(time, difference, frequency_hz, time[0])


def budget_sndr_db(amplitude_v, terms_v):
    """SNDR that the budget's rms terms give in quadrature."""
    return 20 * math.log10(amplitude_v / math.sqrt(2) / math.sqrt(sum(term ** 2 for term in terms_v)))
