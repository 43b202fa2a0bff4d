"""Model bench: the Verilog-A model against the trimmed transistors where it was not fitted.

At the run's corner, block runs of the transistors give the model's parameters:
V_BE, the PTAT term and the base current term from codes 0 and 63 at five
temperatures at the corner's supply; the DC supply gain line(T) from the
tangents of VREF against AVDD at the same points; ripple(s) from an AC run at
mid-code; the noise from three densities. The transistors are trimmed
at 27 C and 3.3 V by the production procedure, and agree_mv is the largest
difference of VREF at that code, at temperatures between the fit points and at
both ends, at 3.0, 3.3 and 3.6 V, and at OFFSET codes 0 and 15 (-8 and +7 mV)
at 27 C and 3.3 V. The code that the model's own trim picks is
printed beside it. The supply rejection and the noise density are compared at
frequencies that the fits never see, as signed differences, model less
transistors, at mid-code and the corner's temperature and supply, as the psrr and
noise benches run.
"""

import math
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import model_fit
from tools.bench_deck import (
    ROOT,
    TESTER_SUPPLY,
    TESTER_TEMP,
    BenchSetup,
    read_vref,
    simulate,
    sweep_temperature,
    trim_on_tester,
)
from tools.trim_procedure import SimulationError, TrimError, parse_vref, run_ngspice, trim

OSDI = ROOT / "build" / "model" / "lizard_vref.osdi"
FIT_TEMPERATURES = [-20, 5, 30, 55, 85]
FIT_CODES = (0, 63)
# between the fit temperatures, and both ends
COMPARE_TEMPERATURES = [-20, -7, 17, 42, 70, 85]
COMPARE_SUPPLIES = (3.0, 3.3, 3.6)
MID_CODE = 32
# OFFSET's end codes, judged at the trimmed code, 27 C and 3.3 V
OFFSET_JUDGED = (0, 15)
NODES = ("vref", "xbench.xdut.vbg", "xbench.xdut.e")

# AC sweep of the psrr bench's density, from below the loop's dominant pole
AC_SWEEP = "ac dec 20 0.1 10meg"
RIPPLE_BAND = (100.0, 10e6)
REJECTION_FREQUENCIES = (1e3, 10e3, 1e6)
# one noise point a decade; the fit takes three, the rows judge two others
NOISE_DECADES = (0.1, 1.0, 10.0, 100.0, 1e3, 10e3)
NOISE_FIT = (1.0, 10.0, 10e3)
NOISE_JUDGED = (100.0, 1e3)
SPECTRUM_FILE = "transistors_supply_gain.txt"


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP", "")
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_TEMP is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SimulationError(f"SIGNOFF_TEMP is {text}")
    return value


def millivolts(supply):
    return f"{round(1e3 * supply)}mv"


def fit_runs(setup):
    """Node voltages and supply gains at codes 0 and 63 over the fit temperatures, corner's supply."""
    # line(T) is a tangent, not a step: at the slow corner VREF bends by some
    # 40 uV/V within 0.1 V of 3.0 V, and a step of 0.1 V halved the gain there.
    points = {"kelvin": [], "code": [], "vref": [], "vbg": [], "emitter": [], "supply_gain": []}
    for code in FIT_CODES:
        found = sweep_temperature(setup, f"transistors_fit_code{code}", code, setup.supply, FIT_TEMPERATURES, NODES,
                                  supply_gain=True)
        points["kelvin"] += [temperature + model_fit.KELVIN for temperature in FIT_TEMPERATURES]
        points["code"] += [code] * len(FIT_TEMPERATURES)
        points["vref"] += found["vref"]
        points["vbg"] += found["xbench.xdut.vbg"]
        points["emitter"] += found["xbench.xdut.e"]
        points["supply_gain"] += found["supply_gain"]
    return {name: numpy.array(values) for name, values in points.items()}


def noise_lines(prefix):
    """.noise at one point a decade, each density printed with its frequency."""
    lines = [f"noise v(vref) vsupply dec 1 {NOISE_DECADES[0]:g} {NOISE_DECADES[-1]:g}", "setplot noise1"]
    for index in range(len(NOISE_DECADES)):
        lines += [f"let {prefix}_frequency_{index} = frequency[{index}]",
                  f"let {prefix}_density_{index} = onoise_spectrum[{index}]",
                  f"print {prefix}_frequency_{index} {prefix}_density_{index}"]
    return lines


def rejection_lines(prefix):
    lines = []
    for index, frequency in enumerate(REJECTION_FREQUENCIES):
        lines += [f"meas ac {prefix}_gain_db_{index} find vdb(vref) at={frequency:g}",
                  f"let {prefix}_rejection_{index} = -{prefix}_gain_db_{index}",
                  f"print {prefix}_rejection_{index}"]
    return lines


def read_small_signal(log, prefix):
    """(rejection dB at REJECTION_FREQUENCIES, {frequency: noise V/rtHz}) from a log."""
    rejections = [parse_vref(log, f"{prefix}_rejection_{index}") for index in range(len(REJECTION_FREQUENCIES))]
    densities = {}
    for index, frequency in enumerate(NOISE_DECADES):
        found = parse_vref(log, f"{prefix}_frequency_{index}")
        if not math.isclose(found, frequency, rel_tol=1e-6):
            raise SimulationError(f"noise point {index} lies at {found:g} Hz, not {frequency:g} Hz")
        densities[frequency] = parse_vref(log, f"{prefix}_density_{index}")
    return rejections, densities


def transistor_small_signal(setup, temperature):
    """Supply gain over frequency, rejection at the rows' frequencies and noise densities, mid-code."""
    control = [f"alterparam guess_temp={temperature:g}", "reset", "op", AC_SWEEP,
               f"wrdata {SPECTRUM_FILE} real(v(vref)) imag(v(vref))", *rejection_lines("transistors"),
               *noise_lines("transistors")]
    # the deck's supply source carries the AC stimulus
    log = simulate(setup, "transistors_small_signal", MID_CODE, setup.supply, control, temperature, klu=False,
                   supply_ac=True)
    frequency, gain = model_fit.read_spectrum(setup.directory / SPECTRUM_FILE)
    rejections, densities = read_small_signal(log, "transistors")
    return frequency, gain, rejections, densities


def model_deck(setup, name, parameters, lines, temperature):
    if not OSDI.is_file():
        raise SimulationError(f"missing {OSDI} (make model)")
    deck = [
        f"* lizard-vref {name}",
        ".control",
        f"pre_osdi {OSDI}",
        ".endc",
        f".temp {temperature:g}",
        parameters.card(),
        *lines,
        ".end",
    ]
    path = setup.directory / f"{name}.spice"
    path.write_text("\n".join(deck) + "\n")
    return run_ngspice(path, setup.directory)


def model_trim(setup, parameters):
    reads = []

    def read(code):
        reads.append(code)
        lines = [f"vsupply avdd 0 {TESTER_SUPPLY:g}", f"nmodel avdd 0 vref lizard_vref_fit code={code}",
                 ".control", "op", "let vref_v = v(vref)", "print vref_v", ".endc"]
        return parse_vref(model_deck(setup, f"model_trim_read{len(reads)}_code{code}", parameters, lines, TESTER_TEMP))

    return trim(read)


def model_agreement(setup, parameters, code):
    """{supply: [VREF at each compared temperature]} of the model at one code."""
    lines = []
    for index, supply in enumerate(COMPARE_SUPPLIES):
        lines += [f"vsupply{index} avdd{index} 0 {supply:g}",
                  f"nmodel{index} avdd{index} 0 vref{index} lizard_vref_fit code={code}"]
    lines.append(".control")
    for position, temperature in enumerate(COMPARE_TEMPERATURES):
        lines += [f"option temp={temperature}", "op"]
        for index in range(len(COMPARE_SUPPLIES)):
            lines += [f"let vref{index}_{position} = v(vref{index})", f"print vref{index}_{position}"]
    lines.append(".endc")
    log = model_deck(setup, f"model_agreement_code{code}", parameters, lines, TESTER_TEMP)
    return {supply: [parse_vref(log, f"vref{index}_{position}") for position in range(len(COMPARE_TEMPERATURES))]
            for index, supply in enumerate(COMPARE_SUPPLIES)}


def model_offsets(setup, parameters, code):
    """{offset: VREF} of the model at one code, 27 C and 3.3 V, at OFFSET_JUDGED."""
    lines = [f"vsupply avdd 0 {TESTER_SUPPLY:g}"]
    for offset in OFFSET_JUDGED:
        lines.append(f"nmodel{offset} avdd 0 vref{offset} lizard_vref_fit code={code} offset={offset}")
    lines += [".control", "op", *[f"let vref_offset{offset} = v(vref{offset})" for offset in OFFSET_JUDGED],
              *[f"print vref_offset{offset}" for offset in OFFSET_JUDGED], ".endc"]
    log = model_deck(setup, f"model_offsets_code{code}", parameters, lines, TESTER_TEMP)
    return {offset: parse_vref(log, f"vref_offset{offset}") for offset in OFFSET_JUDGED}


def model_small_signal(setup, parameters, temperature):
    lines = [f"vsupply avdd 0 dc {setup.supply:g} ac 1", f"nmodel avdd 0 vref lizard_vref_fit code={MID_CODE}",
             ".control", AC_SWEEP, *rejection_lines("model"), *noise_lines("model"), ".endc"]
    log = model_deck(setup, "model_small_signal", parameters, lines, temperature)
    return read_small_signal(log, "model")


def fit_parameters(setup, points, frequency, gain, densities):
    kelvin, codes = points["kelvin"], points["code"]
    vref, vbg, emitter = points["vref"], points["vbg"], points["emitter"]
    vbe_ref, vg0, xti = model_fit.fit_vbe(kelvin, vbg - emitter)
    ratios = model_fit.fit_ptat(kelvin, codes, emitter)
    base = model_fit.fit_base(kelvin, vref, vbg)
    line = model_fit.fit_line(kelvin, points["supply_gain"])

    # the ripple's fit sees neither the rows' frequencies nor those below its band
    chosen = (frequency >= RIPPLE_BAND[0]) & (frequency <= RIPPLE_BAND[1])
    for judged in REJECTION_FREQUENCIES:
        chosen &= ~numpy.isclose(frequency, judged, rtol=1e-6)
    ripple = model_fit.fit_ripple(frequency[chosen], gain[chosen], float(gain[0].real))

    white, flicker, exponent = model_fit.fit_noise(NOISE_FIT, [densities[frequency] for frequency in NOISE_FIT])
    return model_fit.ModelParameters(
        vbe_ref=vbe_ref, vg0=vg0, xti=xti,
        ratio_base=ratios[0], ratio_step=ratios[1], ratio_tc_base=ratios[2], ratio_tc_step=ratios[3],
        base_ref=base[0], base_tc1=base[1], base_tc2=base[2],
        supply_ref=setup.supply, line_ref=line[0], line_tc1=line[1], line_tc2=line[2], **ripple,
        noise_white=white, noise_flicker=flicker, noise_exponent=exponent,
    )


def main():
    try:
        setup = BenchSetup.from_environment()
        temperature = corner_temperature()
        print(setup.describe())

        # the transistors, trimmed by the production procedure, then where the model is judged
        trimmed = trim_on_tester(setup)
        code = trimmed.code
        print(f"transistors trimmed to code {code}, {trimmed.vref:.6f} V at {TESTER_TEMP} C and {TESTER_SUPPLY:g} V")
        transistors = {supply: sweep_temperature(setup, f"transistors_agreement_code{code}_{millivolts(supply)}",
                                                 code, supply, COMPARE_TEMPERATURES)["vref"]
                       for supply in COMPARE_SUPPLIES}
        transistor_offsets = {offset: read_vref(setup, f"transistors_offset{offset}_code{code}", code, TESTER_SUPPLY,
                                                TESTER_TEMP, offset=offset)
                              for offset in OFFSET_JUDGED}

        # block runs for the parameters
        points = fit_runs(setup)
        frequency, gain, rejections, densities = transistor_small_signal(setup, temperature)
        parameters = fit_parameters(setup, points, frequency, gain, densities)
        (setup.directory / "lizard_vref_fit.model").write_text(parameters.card() + "\n")
        print(parameters.card())

        # the model at the transistors' code, its own trim, its small-signal figures
        model = model_agreement(setup, parameters, code)
        model_offset_values = model_offsets(setup, parameters, code)
        own_trim = model_trim(setup, parameters)
        model_rejections, model_densities = model_small_signal(setup, parameters, temperature)

        agree, worst = model_fit.largest_difference([transistors[supply] for supply in COMPARE_SUPPLIES],
                                                    [model[supply] for supply in COMPARE_SUPPLIES])
        worst_place = (f"{COMPARE_TEMPERATURES[worst % len(COMPARE_TEMPERATURES)]} C and "
                       f"{COMPARE_SUPPLIES[worst // len(COMPARE_TEMPERATURES)]:.1f} V")
        offset_agree, offset_worst = model_fit.largest_difference(
            [transistor_offsets[offset] for offset in OFFSET_JUDGED],
            [model_offset_values[offset] for offset in OFFSET_JUDGED])
        if offset_agree > agree:
            agree = offset_agree
            worst_place = f"OFFSET code {OFFSET_JUDGED[offset_worst]}, {TESTER_TEMP} C and {TESTER_SUPPLY:.1f} V"
        rejection_differences = [model_rejection - measured
                                 for model_rejection, measured in zip(model_rejections, rejections)]
        noise_differences = [model_fit.noise_difference_pct(model_densities[frequency], densities[frequency])
                             for frequency in NOISE_JUDGED]
    except (SimulationError, TrimError, model_fit.FitError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    print()
    print(" supply  temp   transistors   model       difference")
    for supply in COMPARE_SUPPLIES:
        for temperature_c, measured, modelled in zip(COMPARE_TEMPERATURES, transistors[supply], model[supply]):
            print(f"curve {supply:.1f} V {temperature_c:4d} C  {measured:.6f} V  {modelled:.6f} V  "
                  f"{1e3 * (modelled - measured):+.3f} mV")
    for offset in OFFSET_JUDGED:
        measured, modelled = transistor_offsets[offset], model_offset_values[offset]
        print(f"offset code {offset:2d} {TESTER_TEMP} C {TESTER_SUPPLY:.1f} V  {measured:.6f} V  {modelled:.6f} V  "
              f"{1e3 * (modelled - measured):+.3f} mV")
    print()
    print(f"largest difference at {worst_place}")
    print(" supply term from 3.3 V   transistors   model")
    for supply in COMPARE_SUPPLIES:
        if supply == TESTER_SUPPLY:
            continue
        for position, temperature_c in enumerate(COMPARE_TEMPERATURES):
            measured = transistors[supply][position] - transistors[TESTER_SUPPLY][position]
            modelled = model[supply][position] - model[TESTER_SUPPLY][position]
            print(f"supply term {supply:.1f} V {temperature_c:4d} C  {1e6 * measured:+7.1f} uV  {1e6 * modelled:+7.1f} uV")
    kelvin = numpy.array(COMPARE_TEMPERATURES) + model_fit.KELVIN
    base = model_fit.base_curve(kelvin, parameters.base_ref, parameters.base_tc1, parameters.base_tc2)
    print(f"base current in R_top: {1e3 * base.min():.3f} to {1e3 * base.max():.3f} mV of VREF over "
          f"{COMPARE_TEMPERATURES[0]} to {COMPARE_TEMPERATURES[-1]} C")
    line = model_fit.line_curve(kelvin, parameters.line_ref, parameters.line_tc1, parameters.line_tc2)
    print("DC supply gain line(T): " + ", ".join(f"{1e6 * value:+.1f} uV/V at {temperature_c} C"
                                                  for temperature_c, value in zip(COMPARE_TEMPERATURES, line)))
    print(f"supply gain at {frequency[0]:g} Hz: transistors {1e6 * gain[0].real:+.1f} uV/V at mid-code, "
          f"model line(T) {1e6 * model_fit.line_curve(temperature + model_fit.KELVIN, parameters.line_ref, parameters.line_tc1, parameters.line_tc2):+.1f} uV/V "
          f"at {temperature:g} C")
    print(f"supply gain's zeros and poles: second {parameters.second_hz:.4g} Hz, rise to 0 dB at "
          f"{parameters.rise_hz:.4g} Hz, loop {parameters.loop_hz:.4g} Hz (q {parameters.loop_q:.3g}), "
          f"upper zeros {parameters.upper_zero_hz:.4g} Hz (q {parameters.upper_zero_q:.3g}), "
          f"upper poles {parameters.upper_hz:.4g} Hz (q {parameters.upper_q:.3g})")
    print(f"supply rejection at mid-code, fitted from {RIPPLE_BAND[0]:g} to {RIPPLE_BAND[1]:g} Hz "
          f"without these frequencies:")
    for frequency, measured, modelled in zip(REJECTION_FREQUENCIES, rejections, model_rejections):
        print(f"rejection {frequency:8g} Hz  transistors {measured:6.2f} dB  model {modelled:6.2f} dB  "
              f"{modelled - measured:+.2f} dB")
    print(f"noise at mid-code, fitted at {', '.join(f'{frequency:g}' for frequency in NOISE_FIT)} Hz:")
    for frequency in NOISE_DECADES:
        print(f"noise {frequency:8g} Hz  transistors {1e9 * densities[frequency]:8.1f} nV/rtHz  "
              f"model {1e9 * model_densities[frequency]:8.1f} nV/rtHz  "
              f"{model_fit.noise_difference_pct(model_densities[frequency], densities[frequency]):+.1f} %")
    print(f"code = {code}")
    print(f"model_code = {own_trim.code}")
    print(f"agree_mv = {1e3 * agree:.4f}")
    for name, difference in zip(("1k", "10k", "1m"), rejection_differences):
        print(f"psrr_{name}_difference_db = {difference:.3f}")
    for name, difference in zip(("100", "1k"), noise_differences):
        print(f"noise_{name}_difference_pct = {difference:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
