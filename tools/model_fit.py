"""Parameters of the Verilog-A model (model/lizard_vref.va) from block runs of the transistors.

Each term of the model is fitted from the node voltages that carry it:
V_BE from VBG - E, the PTAT term from E, the base current term from
VREF - gain * VBG, the DC supply gain from the tangents at the fit points, the rest
of the supply gain from an AC run, the noise from three densities. The
functions here mirror the model's equations.
"""

import math
from dataclasses import asdict, dataclass

import numpy

from scripts.make_trim_schematics import DIVIDER_RATIO
from tools.trim_procedure import OFFSET_STEP_MV, OFFSET_ZERO_CODE, TARGET

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
TREF = 27 + KELVIN
EMITTER_RATIO = 8
# VREF over VBG at OFFSET code 8, and its relative step a code, as the offset ladder is sized
DIVIDER_GAIN = DIVIDER_RATIO
OFFSET_GAIN_STEP = OFFSET_STEP_MV * 1e-3 / TARGET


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
    line_ref: float
    line_tc1: float
    line_tc2: float
    rise_hz: float
    second_hz: float
    upper_zero_hz: float
    upper_zero_q: float
    loop_hz: float
    loop_q: float
    upper_hz: float
    upper_q: float
    noise_white: float
    noise_flicker: float
    noise_exponent: float
    gain: float = DIVIDER_GAIN
    offset_zero: float = OFFSET_ZERO_CODE
    offset_step: float = OFFSET_GAIN_STEP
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


def line_curve(kelvin, line_ref, line_tc1, line_tc2, tref=TREF):
    delta = numpy.asarray(kelvin, dtype=float) - tref
    return line_ref + line_tc1 * delta + line_tc2 * delta**2


def fit_line(kelvin, gain, tref=TREF):
    """line_ref, line_tc1, line_tc2 of the DC supply gain line(T) (V/V).

    gain is the AVDD to VREF tangent at each fit point (every code and
    temperature at the corner's supply); line(T) is its quadratic in T.
    """
    kelvin = finite_array(kelvin, "line temperatures")
    gain = finite_array(gain, "supply gains")
    if kelvin.shape != gain.shape:
        raise FitError("line fit: temperatures and supply gains differ in length")
    delta = kelvin - tref
    solution = solve([numpy.ones_like(delta), delta, delta**2], gain, "line fit")
    return tuple(float(value) for value in solution)


def second_order(frequency, corner_hz, quality):
    """1 + s/(q w) + (s/w)^2 at s = j 2 pi f."""
    ratio = 1j * numpy.asarray(frequency, dtype=float) / corner_hz
    return 1 + ratio / quality + ratio**2


def ripple_response(frequency, rise_hz, second_hz, upper_zero_hz, upper_zero_q, loop_hz, loop_q, upper_hz, upper_q):
    """ripple(s) of the model's supply term at s = j 2 pi f."""
    ratio = 1j * numpy.asarray(frequency, dtype=float)
    numerator = ratio / rise_hz * (1 + ratio / second_hz) * second_order(frequency, upper_zero_hz, upper_zero_q)
    return numerator / (second_order(frequency, loop_hz, loop_q) * second_order(frequency, upper_hz, upper_q))


def supply_gain(parameters, frequency, kelvin):
    """AVDD to VREF of the model (complex), line(T) + ripple(s)."""
    p = parameters
    return line_curve(kelvin, p.line_ref, p.line_tc1, p.line_tc2, p.tref) + ripple_response(
        frequency, p.rise_hz, p.second_hz, p.upper_zero_hz, p.upper_zero_q, p.loop_hz, p.loop_q, p.upper_hz, p.upper_q)


RIPPLE_ORDER = 4
RIPPLE_SCALE_HZ = 1e6
RIPPLE_ITERATIONS = 30


def left_half(roots):
    # Only the magnitude is fitted: a root mirrored into the left half plane keeps it.
    return [complex(-abs(root.real), root.imag) for root in roots]


def section(roots):
    """(f, q) of (1 - x/r1)(1 - x/r2), x = s / (2 pi RIPPLE_SCALE_HZ), from two left-half roots."""
    first, second = roots
    if not (first.real < 0 and second.real < 0):
        raise FitError("supply fit: a root lies on the imaginary axis")
    product = (first * second).real
    total = -(first + second).real
    corner = math.sqrt(product)
    return RIPPLE_SCALE_HZ * corner, corner / total


def pairs(roots):
    """Conjugate pairs, then the real roots in rising order two by two."""
    upper = sorted((root for root in roots if root.imag > 1e-9 * abs(root)), key=abs)
    real = sorted((complex(root.real, 0) for root in roots if abs(root.imag) <= 1e-9 * abs(root)), key=abs)
    grouped = [(root, root.conjugate()) for root in upper]
    grouped += [tuple(real[index:index + 2]) for index in range(0, len(real), 2)]
    return grouped


def fit_ripple(frequency, gain, line):
    """The eight ripple parameters from AVDD to VREF (complex, V/V) over frequency.

    gain - line is fitted as a ratio of polynomials of degree 4 in s, with a zero
    at DC, by Sanathanan-Koerner iteration on relative errors. Its roots then
    give the factored form of model/lizard_vref.va: the lowest real zero is the
    loop's second pole, the other two zeros and the lower pole pair and the
    upper pole pair make the two sections.
    """
    frequency = finite_array(frequency, "supply fit frequencies")
    gain = numpy.asarray(gain, dtype=complex)
    if gain.shape != frequency.shape or not numpy.all(numpy.isfinite(gain)):
        raise FitError("supply fit: gains empty, not finite or not one a frequency")
    if not math.isfinite(line):
        raise FitError("supply fit: the line gain is not finite")
    if frequency.size < 4 * RIPPLE_ORDER or not numpy.all(frequency > 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise FitError("supply fit: too few frequencies, or not positive and rising")
    ripple = gain - line
    if not numpy.all(numpy.abs(ripple) > 0):
        raise FitError("supply fit: the gain equals the line gain")
    x = 1j * frequency / RIPPLE_SCALE_HZ
    powers = [x**order for order in range(1, RIPPLE_ORDER + 1)]
    denominator = numpy.ones_like(x)
    for _ in range(RIPPLE_ITERATIONS):
        weight = 1 / numpy.abs(ripple * denominator)
        columns = numpy.column_stack(powers + [-ripple * power for power in powers]) * weight[:, None]
        matrix = numpy.vstack([columns.real, columns.imag])
        norms = numpy.linalg.norm(matrix, axis=0)
        if not numpy.all(norms > 0):
            raise FitError("supply fit: a column vanishes")
        target = numpy.concatenate([(ripple * weight).real, (ripple * weight).imag])
        solution, *_ = numpy.linalg.lstsq(matrix / norms, target, rcond=None)
        solution = solution / norms
        numerator, poles = solution[:RIPPLE_ORDER], solution[RIPPLE_ORDER:]
        denominator = 1 + sum(coefficient * power for coefficient, power in zip(poles, powers))
    if not (numpy.all(numpy.isfinite(solution)) and numerator[0] != 0 and poles[-1] != 0 and numerator[-1] != 0):
        raise FitError("supply fit: no rational function of full order")
    zeros = left_half(numpy.roots(numerator[::-1]))
    poles = left_half(numpy.roots(numpy.concatenate([poles[::-1], [1.0]])))
    real_zeros = sorted((zero for zero in zeros if abs(zero.imag) <= 1e-9 * abs(zero)), key=abs)
    if not real_zeros:
        raise FitError("supply fit: no real zero for the loop's second pole")
    second = real_zeros[0]
    rest = list(zeros)
    rest.remove(second)
    upper_zero_hz, upper_zero_q = section(pairs(rest)[0])
    (loop_hz, loop_q), (upper_hz, upper_q) = sorted((section(pair) for pair in pairs(poles)), key=lambda item: item[0])
    return {
        "rise_hz": float(RIPPLE_SCALE_HZ / abs(numerator[0])),
        "second_hz": RIPPLE_SCALE_HZ * abs(second.real),
        "upper_zero_hz": upper_zero_hz, "upper_zero_q": upper_zero_q,
        "loop_hz": loop_hz, "loop_q": loop_q,
        "upper_hz": upper_hz, "upper_q": upper_q,
    }


def read_spectrum(path):
    """Frequencies and complex gains of an ngspice wrdata file of real and imaginary parts."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
    if table.shape[1] != 4 or table.shape[0] < 2 or not numpy.all(numpy.isfinite(table)):
        raise FitError(f"{path}: not rows of frequency, real, frequency, imaginary")
    if not numpy.array_equal(table[:, 0], table[:, 2]):
        raise FitError(f"{path}: the two columns of frequency differ")
    return table[:, 0], table[:, 1] + 1j * table[:, 3]


def noise_difference_pct(model_density, transistor_density):
    """Model's noise density over the transistors', less one, in %."""
    for value in (model_density, transistor_density):
        if not (math.isfinite(value) and value > 0):
            raise FitError(f"noise density {value} is not a positive number")
    return 100 * (model_density / transistor_density - 1)


def noise_density(frequency, white, flicker, exponent):
    """Output noise (V/rtHz) of the model: white + flicker / f^exponent in V^2/Hz."""
    return numpy.sqrt(white + flicker / numpy.asarray(frequency, dtype=float) ** exponent)


NOISE_EXPONENT_RANGE = (0.5, 2.0)
NOISE_STEPS = 100


def fit_noise(frequencies, densities):
    """noise_white, noise_flicker (V^2/Hz) and noise_exponent from three densities in V/rtHz.

    The lowest and highest frequencies fix white and flicker for a given
    exponent; the middle one sets the exponent (bisection over its range).
    """
    if len(frequencies) != 3 or len(densities) != 3:
        raise FitError("noise fit: three frequencies and three densities")
    for value in (*frequencies, *densities):
        if not (math.isfinite(value) and value > 0):
            raise FitError("noise fit: frequencies and densities must be positive numbers")
    low, middle, high = frequencies
    if not low < middle < high:
        raise FitError("noise fit: the frequencies are not in rising order")
    power_low, power_middle, power_high = (density**2 for density in densities)

    def parts(exponent):
        flicker = (power_low - power_high) / (low**-exponent - high**-exponent)
        white = power_high - flicker * high**-exponent
        return white, flicker, white + flicker * middle**-exponent - power_middle

    bottom, top = NOISE_EXPONENT_RANGE
    if not parts(bottom)[2] * parts(top)[2] < 0:
        raise FitError("noise fit: no flicker exponent within "
                       f"{bottom:g} to {top:g} meets the middle density")
    for _ in range(NOISE_STEPS):
        middle_exponent = (bottom + top) / 2
        if parts(middle_exponent)[2] * parts(bottom)[2] > 0:
            bottom = middle_exponent
        else:
            top = middle_exponent
    exponent = (bottom + top) / 2
    white, flicker, _ = parts(exponent)
    if flicker < 0 or white < 0:
        raise FitError("noise fit: the densities give a negative white or flicker part")
    return white, flicker, exponent


def vref_curve(parameters, kelvin, code, supply, offset=OFFSET_ZERO_CODE):
    """VREF of the model's DC equations, as model/lizard_vref.va gives it."""
    p = parameters
    core = vbe_curve(kelvin, p.vbe_ref, p.vg0, p.xti, p.tref) + ptat_curve(
        kelvin, code, p.ratio_base, p.ratio_step, p.ratio_tc_base, p.ratio_tc_step, p.tref)
    divider = p.gain * (1 + p.offset_step * (offset - p.offset_zero))
    return (divider * core + base_curve(kelvin, p.base_ref, p.base_tc1, p.base_tc2, p.tref)
            + line_curve(kelvin, p.line_ref, p.line_tc1, p.line_tc2, p.tref) * (supply - p.supply_ref))


def largest_difference(first, second):
    """The largest |first - second| over matching points, and its index in the flattened points."""
    first = finite_array(first, "first curve")
    second = finite_array(second, "second curve")
    if first.shape != second.shape:
        raise FitError(f"curves of {first.size} and {second.size} points")
    difference = numpy.abs(first - second).ravel()
    index = int(numpy.argmax(difference))
    return float(difference[index]), index
