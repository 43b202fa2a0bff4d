"""Parameters of the Verilog-A model (model/lizard_vref.va) from block runs of the transistors.

Each term of the model is fitted from the node voltages that carry it:
V_BE from VBG - E, the PTAT term from E, the base current term from
VREF - gain * VBG, the supply term from an AC run,
the noise from two densities. The functions here mirror the model's equations.
"""

import math
from dataclasses import asdict, dataclass

import numpy

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
TREF = 27 + KELVIN
EMITTER_RATIO = 8
# R_top over R_bot is 3 over 20 units of one rppd size
DIVIDER_GAIN = 23 / 20


class FitError(Exception):
    pass


@dataclass
class ModelParameters:
    vbe_ref: float
    vg0: float
    xti: float
    ratio_base: float
    ratio_step: float
    ratio_tc_base: float
    ratio_tc_step: float
    base_ref: float
    base_tc1: float
    base_tc2: float
    supply_ref: float
    line: float
    zero_hz: float
    pole_hz: float
    noise_white: float
    noise_flicker: float
    gain: float = DIVIDER_GAIN
    tref: float = TREF

    def card(self, name="lizard_vref_fit"):
        values = " ".join(f"{key}={value:.10g}" for key, value in asdict(self).items())
        return f".model {name} lizard_vref {values}"


def thermal_voltage(kelvin):
    return BOLTZMANN * kelvin / CHARGE


def finite_array(values, what):
    array = numpy.asarray(values, dtype=float)
    if array.size == 0 or not numpy.all(numpy.isfinite(array)):
        raise FitError(f"{what}: empty or not finite")
    return array


def solve(columns, values, what):
    matrix = numpy.column_stack(columns)
    if matrix.shape[0] < matrix.shape[1]:
        raise FitError(f"{what}: {matrix.shape[0]} points for {matrix.shape[1]} unknowns")
    if numpy.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise FitError(f"{what}: the points do not fix every unknown")
    solution, *_ = numpy.linalg.lstsq(matrix, values, rcond=None)
    return solution


def vbe_curve(kelvin, vbe_ref, vg0, xti, tref=TREF):
    kelvin = numpy.asarray(kelvin, dtype=float)
    return vg0 - (vg0 - vbe_ref) * kelvin / tref - xti * thermal_voltage(kelvin) * numpy.log(kelvin / tref)


def fit_vbe(kelvin, vbe, tref=TREF):
    """vbe_ref, vg0, xti of V_BE(T) = vg0 (1 - T/tref) + vbe_ref T/tref - xti VT ln(T/tref)."""
    kelvin = finite_array(kelvin, "V_BE temperatures")
    vbe = finite_array(vbe, "V_BE")
    ratio = kelvin / tref
    vbe_ref, vg0, xti = solve(
        [ratio, 1 - ratio, -thermal_voltage(kelvin) * numpy.log(ratio)], vbe, "V_BE fit")
    return float(vbe_ref), float(vg0), float(xti)


def ptat_curve(kelvin, code, ratio_base, ratio_step, ratio_tc_base, ratio_tc_step, tref=TREF):
    kelvin = numpy.asarray(kelvin, dtype=float)
    code = numpy.asarray(code, dtype=float)
    ratio = ratio_base + ratio_step * code + (ratio_tc_base + ratio_tc_step * code) * (kelvin - tref)
    return thermal_voltage(kelvin) * math.log(EMITTER_RATIO) * ratio


def fit_ptat(kelvin, code, emitter, tref=TREF):
    """ratio_base, ratio_step, ratio_tc_base, ratio_tc_step of the emitter node E."""
    kelvin = finite_array(kelvin, "PTAT temperatures")
    code = finite_array(code, "PTAT codes")
    emitter = finite_array(emitter, "emitter node")
    if len(set(code.tolist())) < 2:
        raise FitError("PTAT fit: the ladder's step needs two codes")
    scale = thermal_voltage(kelvin) * math.log(EMITTER_RATIO)
    delta = kelvin - tref
    solution = solve([scale, scale * code, scale * delta, scale * code * delta], emitter, "PTAT fit")
    return tuple(float(value) for value in solution)


def base_curve(kelvin, base_ref, base_tc1, base_tc2, tref=TREF):
    delta = numpy.asarray(kelvin, dtype=float) - tref
    return base_ref + base_tc1 * delta + base_tc2 * delta**2


def fit_base(kelvin, vref, vbg, gain=DIVIDER_GAIN, tref=TREF):
    """base_ref, base_tc1, base_tc2 of VREF - gain * VBG, the base current in R_top."""
    kelvin = finite_array(kelvin, "base temperatures")
    residual = finite_array(vref, "VREF") - gain * finite_array(vbg, "VBG")
    delta = kelvin - tref
    solution = solve([numpy.ones_like(delta), delta, delta**2], residual, "base current fit")
    return tuple(float(value) for value in solution)


def fit_supply(line, frequency, gain_at_frequency, peak_gain):
    """zero_hz and pole_hz of line (1 + s/wz) / (1 + s/wp).

    line is the signed supply gain at a low frequency (V/V). The zero comes
    from the gain at one frequency where it rises; the pole sets the model's
    plateau at the measured peak gain, since the model has no resonance.
    """
    for value in (line, frequency, gain_at_frequency, peak_gain):
        if not math.isfinite(value):
            raise FitError("supply fit: a value is not finite")
    if not line != 0:
        raise FitError("supply fit: VREF does not move with the supply")
    rise = gain_at_frequency / abs(line)
    if not rise > 1:
        raise FitError(f"supply fit: the gain at {frequency:g} Hz is not above the line gain")
    zero_hz = frequency / math.sqrt(rise**2 - 1)
    if not peak_gain >= gain_at_frequency:
        raise FitError("supply fit: the peak gain lies below the gain at the zero's frequency")
    pole_hz = zero_hz * peak_gain / abs(line)
    return zero_hz, pole_hz


def fit_noise(frequency_low, density_low, frequency_high, density_high):
    """noise_white and noise_flicker (V^2/Hz) from two densities in V/rtHz."""
    for value in (frequency_low, density_low, frequency_high, density_high):
        if not (math.isfinite(value) and value > 0):
            raise FitError("noise fit: frequencies and densities must be positive numbers")
    if not frequency_high > frequency_low:
        raise FitError("noise fit: the frequencies are not in rising order")
    flicker = (density_low**2 - density_high**2) / (1 / frequency_low - 1 / frequency_high)
    white = density_high**2 - flicker / frequency_high
    if flicker < 0 or white < 0:
        raise FitError("noise fit: the densities give a negative white or flicker part")
    return white, flicker


def vref_curve(parameters, kelvin, code, supply):
    """VREF of the model's DC equations, as model/lizard_vref.va gives it."""
    p = parameters
    core = vbe_curve(kelvin, p.vbe_ref, p.vg0, p.xti, p.tref) + ptat_curve(
        kelvin, code, p.ratio_base, p.ratio_step, p.ratio_tc_base, p.ratio_tc_step, p.tref)
    return (p.gain * core + base_curve(kelvin, p.base_ref, p.base_tc1, p.base_tc2, p.tref)
            + p.line * (supply - p.supply_ref))


def largest_difference(first, second):
    """The largest |first - second| over matching points, and its index."""
    first = finite_array(first, "first curve")
    second = finite_array(second, "second curve")
    if first.shape != second.shape:
        raise FitError(f"curves of {first.size} and {second.size} points")
    difference = numpy.abs(first - second)
    index = int(numpy.argmax(difference))
    return float(difference[index]), index
