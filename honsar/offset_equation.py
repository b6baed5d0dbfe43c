"""Offset equation of the comparator"""

import math

import numpy as np

from honsar.waveforms import MeasurementError

# Physical constants
BOLTZMANN_J_PER_K = 1.380649e-23
ELEMENTARY_CHARGE_C = 1.602176634e-19
ZERO_CELSIUS_K = 273.15

# The equation, with every term in volts
#   sigma(Vos)^2 = AVT,in^2/(WL)in + ((2nVT/Vov,load)·AVT,load)^2/(WL)load + (sigma_latch·2nVT/Vov,load)^2
# AVT is the coefficient of a pair: AVT/sqrt(WL) is the sigma of the pair's threshold difference.


def number(name, value, positive=True):
    """A figure as a finite float; a missing, garbled or (where asked) non-positive figure fails."""
    if value is None:
        raise MeasurementError(f"{name} is missing")
    if isinstance(value, bool):
        raise MeasurementError(f"{name} is not a number: {value!r}")
    try:
        found = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(found):
        raise MeasurementError(f"{name} is not finite: {value!r}")
    if positive and found <= 0:
        raise MeasurementError(f"{name} must be above zero, not {found:g}")
    return found


def thermal_voltage(temperature_c):
    """VT = kT/q."""
    kelvin = number("temperature", temperature_c + ZERO_CELSIUS_K)
    return BOLTZMANN_J_PER_K * kelvin / ELEMENTARY_CHARGE_C


def pair_coefficient(device_sigma_v, area_um2):
    """AVT of a pair in V·um, from the sigma of one device's gate voltage at its operating current.

    Two devices draw independently, so the pair's difference has sqrt(2) times one device's sigma.
    """
    return math.sqrt(2) * number("device sigma", device_sigma_v) * math.sqrt(number("W·L", area_um2))


def referral(slope_factor, load_overdrive_v, temperature_c, load_current_ratio=1.0):
    """2nVT/Vov,load: a load's or the latch's offset referred to the comparator's input.

    It is gm,load/gm,in, since gm,in = Iin/(nVT) in weak inversion and gm,load = 2·Iload/Vov,load. The
    loads also carry the trim DAC's current, so the ratio Iload/Iin multiplies the factor where
    Vov,load is taken at the loads' real current; at 1 it is the equation as the specification writes it.
    """
    slope_factor = number("n", slope_factor)
    overdrive = number("Vov,load", load_overdrive_v)
    ratio = number("Iload/Iin", load_current_ratio)
    return 2 * slope_factor * thermal_voltage(temperature_c) / overdrive * ratio


def input_pair_term(avt_in_v_um, area_in_um2):
    """AVT,in/sqrt((WL)in)."""
    return number("AVT,in", avt_in_v_um) / math.sqrt(number("(WL)in", area_in_um2))


def load_term(avt_load_v_um, area_load_um2, load_referral):
    """(2nVT/Vov,load)·AVT,load/sqrt((WL)load)."""
    return number("2nVT/Vov,load", load_referral) * number("AVT,load", avt_load_v_um) / math.sqrt(number("(WL)load", area_load_um2))


def latch_term(sigma_latch_v, latch_referral):
    """sigma_latch·2nVT/Vov,load."""
    return number("sigma_latch", sigma_latch_v) * number("2nVT/Vov,load", latch_referral)


def predicted_sigma(*terms):
    """sigma(Vos), the root of the sum of the terms' squares."""
    if len(terms) != 3:
        raise MeasurementError(f"the equation has three terms, not {len(terms)}")
    return math.sqrt(sum(number("term", term) ** 2 for term in terms))


# Single-device Monte Carlo

def sample_sigma(name, values, least=3):
    """Sigma of values drawn independently, about their own mean."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: a value is not a number") from None
    if values.ndim != 1 or values.size < least:
        raise MeasurementError(f"{name}: {values.size} values, fewer than {least}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name}: a value is not finite")
    sigma = float(np.std(values, ddof=1))
    if sigma <= 1e-9 * max(1.0, float(np.max(np.abs(values)))):
        raise MeasurementError(f"{name}: every instance is the same, so no mismatch was drawn")
    return sigma


# Fits from the operating point

def sweep_arrays(currents_a, voltages_v, operating_current_a):
    currents = np.asarray(currents_a, dtype=float)
    voltages = np.asarray(voltages_v, dtype=float)
    operating = number("operating current", operating_current_a)
    if currents.shape != voltages.shape or currents.ndim != 1 or currents.size < 3:
        raise MeasurementError("a fit needs at least three currents, each with one voltage")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(voltages))) or np.any(currents <= 0):
        raise MeasurementError("a fit's currents must be finite and above zero, and its voltages finite")
    if not currents.min() <= operating <= currents.max():
        raise MeasurementError("the operating current lies outside the fitted sweep")
    return currents, voltages, operating


def slope_factor(currents_a, gate_voltages_v, operating_current_a, temperature_c):
    """n of the input device: the slope of its gate voltage against ln(I) over nVT.

    In weak inversion I = I0·exp(Vgs/(nVT)), so Vgs rises by nVT for each factor e of current. The
    sweep spans the operating current closely, so the line gives I/(gm·VT) there.
    """
    currents, voltages, _ = sweep_arrays(currents_a, gate_voltages_v, operating_current_a)
    slope, _ = np.polyfit(np.log(currents), voltages, 1)
    if slope <= 0:
        raise MeasurementError("the gate voltage does not rise with the current")
    return float(slope / thermal_voltage(temperature_c))


def load_overdrive(currents_a, gate_voltages_v, operating_current_a):
    """Vov,load: the load's gate voltage less the threshold of a square-law line through the sweep.

    In strong inversion Vgs = Vth + k·sqrt(I), so the line against sqrt(I) gives Vth where it meets
    zero current, and Vov = k·sqrt(I) at the operating current, which is 2I/gm there.
    """
    currents, voltages, operating = sweep_arrays(currents_a, gate_voltages_v, operating_current_a)
    slope, _ = np.polyfit(np.sqrt(currents), voltages, 1)
    if slope <= 0:
        raise MeasurementError("the gate voltage does not rise with the current")
    return float(slope * math.sqrt(operating))


def evaluate(figures, temperature_c):
    """{name: value} of every term and the prediction, from the measured figures (SI units).

    figures holds input_device_sigma_v, input_area_um2, load_device_sigma_v, load_area_um2,
    latch_sigma_v, slope_factor, load_overdrive_v and load_current_ratio.
    """
    needed = ("input_device_sigma_v", "input_area_um2", "load_device_sigma_v", "load_area_um2", "latch_sigma_v",
              "slope_factor", "load_overdrive_v", "load_current_ratio")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise MeasurementError(f"no figure {', '.join(missing)}")
    found = {name: number(name, figures[name]) for name in needed}

    avt_in = pair_coefficient(found["input_device_sigma_v"], found["input_area_um2"])
    avt_load = pair_coefficient(found["load_device_sigma_v"], found["load_area_um2"])
    factor = referral(found["slope_factor"], found["load_overdrive_v"], temperature_c, found["load_current_ratio"])
    terms = (input_pair_term(avt_in, found["input_area_um2"]),
             load_term(avt_load, found["load_area_um2"], factor),
             latch_term(found["latch_sigma_v"], factor))
    return {"avt_in_v_um": avt_in, "avt_load_v_um": avt_load, "referral": factor,
            "input_term_v": terms[0], "load_term_v": terms[1], "latch_term_v": terms[2],
            "predicted_v": predicted_sigma(*terms)}
