"""Model bench: the Verilog-A model against the trimmed transistors, -20 to 85 C.

At the run's corner, block runs of the transistors give the model's parameters:
V_BE, the PTAT term and the base current term from codes 0 and 63 at five
temperatures, the supply term from an AC run, the noise from two densities.
The transistors are trimmed at 27 C and 3.3 V by the production procedure;
the model is evaluated at that same code, and agree_mv is the largest
difference of the two VREF curves. The code that the model's own trim picks
is printed beside it.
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
    SWEEP_TEMPERATURES,
    TESTER_SUPPLY,
    TESTER_TEMP,
    BenchSetup,
    simulate,
    sweep_temperature,
    trim_on_tester,
)
from tools.trim_procedure import SimulationError, TrimError, parse_vref, run_ngspice, trim

OSDI = ROOT / "build" / "model" / "lizard_vref.osdi"
COMPARE_TEMPERATURES = SWEEP_TEMPERATURES
FIT_TEMPERATURES = [-20, 5, 30, 55, 85]
FIT_CODES = (0, 63)
MID_CODE = 32
NODES = ("vref", "xbench.xdut.vbg", "xbench.xdut.e")
# zero of the supply term from its gain here; noise from these two densities
ZERO_FREQUENCY = 10e3
NOISE_FREQUENCIES = (1.0, 10e3)
NOISE_DECADES = (0.1, 1.0, 10.0, 100.0, 1e3, 10e3)


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP", "")
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_TEMP is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SimulationError(f"SIGNOFF_TEMP is {text}")
    return value


def fit_runs(setup):
    """Node voltages at codes 0 and 63 over the fit temperatures, corner supply."""
    kelvin, codes, vref, vbg, emitter = [], [], [], [], []
    for code in FIT_CODES:
        found = sweep_temperature(setup, f"model_fit_code{code}", code, setup.supply, FIT_TEMPERATURES, NODES)
        kelvin += [temperature + model_fit.KELVIN for temperature in FIT_TEMPERATURES]
        codes += [code] * len(FIT_TEMPERATURES)
        vref += found["vref"]
        vbg += found["xbench.xdut.vbg"]
        emitter += found["xbench.xdut.e"]
    return kelvin, codes, vref, vbg, emitter


def small_signal_runs(setup, temperature):
    """Signed supply gain (V/V) at 0.1 Hz, its magnitude at the zero's frequency and at its peak;
    noise densities (V/rtHz)."""
    control = [
        f"alterparam guess_temp={temperature:g}",
        "reset",
        "op",
        "ac dec 10 0.1 100meg",
        "let supply_gain = mag(v(vref))",
        "let gain_line = real(v(vref)[0])",
        f"meas ac measured_zero find supply_gain at={ZERO_FREQUENCY:g}",
        "meas ac measured_peak max supply_gain",
        "let gain_zero = measured_zero",
        "let gain_peak = measured_peak",
        "print gain_line gain_zero gain_peak",
    ]
    # one point a decade; the fit takes two of them, the others show how well it holds
    control += [
        f"noise v(vref) vsupply dec 1 {NOISE_DECADES[0]:g} {NOISE_DECADES[-1]:g}",
        "setplot noise1",
    ]
    for index in range(len(NOISE_DECADES)):
        control += [f"let frequency_{index} = frequency[{index}]", f"let density_{index} = onoise_spectrum[{index}]",
                    f"print frequency_{index} density_{index}"]
    # the deck's supply source carries the AC stimulus
    log = simulate(setup, "model_small_signal", MID_CODE, setup.supply, control, temperature, klu=False,
                   supply_ac=True)
    gains = [parse_vref(log, name) for name in ("gain_line", "gain_zero", "gain_peak")]
    densities = {}
    for index, frequency in enumerate(NOISE_DECADES):
        found = parse_vref(log, f"frequency_{index}")
        if not math.isclose(found, frequency, rel_tol=1e-6):
            raise SimulationError(f"noise point {index} lies at {found:g} Hz, not {frequency:g} Hz")
        densities[frequency] = parse_vref(log, f"density_{index}")
    return gains, densities


def model_deck(setup, name, parameters, lines, temperature):
    if not OSDI.is_file():
        raise SimulationError(f"missing {OSDI} (make model)")
    deck = [
        f"* lizard-vref model {name}",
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


def model_instance(code, supply):
    return [
        f"vsupply avdd 0 dc {supply:g} ac 1",
        f"nmodel avdd 0 vref lizard_vref_fit code={code}",
    ]


def model_read(setup, parameters, code, supply, temperature):
    log = model_deck(setup, f"model_read_code{code}", parameters,
                     model_instance(code, supply) + [".control", "op", "let vref_v = v(vref)", "print vref_v", ".endc"],
                     temperature)
    return parse_vref(log)


def model_curve(setup, parameters, code, supply):
    lines = model_instance(code, supply) + [".control"]
    for index, temperature in enumerate(COMPARE_TEMPERATURES):
        lines += [f"option temp={temperature}", "op", f"let vref_{index} = v(vref)", f"print vref_{index}"]
    lines.append(".endc")
    log = model_deck(setup, f"model_curve_code{code}", parameters, lines, TESTER_TEMP)
    return [parse_vref(log, f"vref_{index}") for index in range(len(COMPARE_TEMPERATURES))]


def model_small_signal(setup, parameters, supply, temperature):
    lines = model_instance(MID_CODE, supply) + [
        ".control",
        "ac dec 10 0.1 100meg",
        f"meas ac measured_zero find vm(vref) at={ZERO_FREQUENCY:g}",
        "let gain_zero = measured_zero",
        "print gain_zero",
        f"noise v(vref) vsupply dec 1 {NOISE_DECADES[0]:g} {NOISE_DECADES[-1]:g}",
        "setplot noise1",
    ]
    for index in range(len(NOISE_DECADES)):
        lines += [f"let density_{index} = onoise_spectrum[{index}]", f"print density_{index}"]
    lines.append(".endc")
    log = model_deck(setup, "model_small_signal", parameters, lines, temperature)
    densities = {frequency: parse_vref(log, f"density_{index}") for index, frequency in enumerate(NOISE_DECADES)}
    return parse_vref(log, "gain_zero"), densities


def main():
    try:
        setup = BenchSetup.from_environment()
        temperature = corner_temperature()
        print(setup.describe())

        # the transistors, trimmed by the production procedure
        trimmed = trim_on_tester(setup)
        code = trimmed.code
        print(f"transistors trimmed to code {code}, {trimmed.vref:.6f} V at {TESTER_TEMP} C and {TESTER_SUPPLY:g} V")
        transistors = sweep_temperature(setup, f"model_transistors_code{code}", code, setup.supply,
                                        COMPARE_TEMPERATURES)["vref"]

        # block runs for the parameters
        kelvin, codes, vref, vbg, emitter = fit_runs(setup)
        vbe = [base - node for base, node in zip(vbg, emitter)]
        vbe_ref, vg0, xti = model_fit.fit_vbe(kelvin, vbe)
        ratios = model_fit.fit_ptat(kelvin, codes, emitter)
        base = model_fit.fit_base(kelvin, vref, vbg)
        (line, gain_zero, gain_peak), densities = small_signal_runs(setup, temperature)
        zero_hz, pole_hz = model_fit.fit_supply(line, ZERO_FREQUENCY, gain_zero, gain_peak)
        low, high = NOISE_FREQUENCIES
        white, flicker = model_fit.fit_noise(low, densities[low], high, densities[high])
        parameters = model_fit.ModelParameters(
            vbe_ref=vbe_ref, vg0=vg0, xti=xti,
            ratio_base=ratios[0], ratio_step=ratios[1], ratio_tc_base=ratios[2], ratio_tc_step=ratios[3],
            base_ref=base[0], base_tc1=base[1], base_tc2=base[2],
            supply_ref=setup.supply, line=line, zero_hz=zero_hz, pole_hz=pole_hz,
            noise_white=white, noise_flicker=flicker,
        )
        (setup.directory / "lizard_vref_fit.model").write_text(parameters.card() + "\n")
        print(parameters.card())

        # the model at the transistors' code, and the model's own trim
        model = model_curve(setup, parameters, code, setup.supply)
        model_trim = trim(lambda read_code: model_read(setup, parameters, read_code, TESTER_SUPPLY, TESTER_TEMP))
        model_gain_zero, model_densities = model_small_signal(setup, parameters, setup.supply, temperature)
        agree, worst = model_fit.largest_difference(transistors, model)
    except (SimulationError, TrimError, model_fit.FitError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    print()
    print(" temp   transistors   model       difference")
    for temperature_c, measured, modelled in zip(COMPARE_TEMPERATURES, transistors, model):
        print(f"curve {temperature_c:4d} C  {measured:.6f} V  {modelled:.6f} V  {1e3 * (modelled - measured):+.3f} mV")
    print()
    print(f"largest difference at {COMPARE_TEMPERATURES[worst]} C")
    base = model_fit.base_curve(numpy.array(COMPARE_TEMPERATURES) + model_fit.KELVIN,
                                parameters.base_ref, parameters.base_tc1, parameters.base_tc2)
    print(f"base current in R_top: {1e3 * base.min():.3f} to {1e3 * base.max():.3f} mV of VREF over "
          f"{COMPARE_TEMPERATURES[0]} to {COMPARE_TEMPERATURES[-1]} C")
    print(f"supply gain at {ZERO_FREQUENCY:g} Hz: transistors {gain_zero:.4g}, model {model_gain_zero:.4g}")
    print(f"noise, fitted at {NOISE_FREQUENCIES[0]:g} and {NOISE_FREQUENCIES[1]:g} Hz:")
    for frequency in NOISE_DECADES:
        print(f"noise {frequency:8g} Hz  transistors {1e9 * densities[frequency]:8.1f} nV/rtHz  "
              f"model {1e9 * model_densities[frequency]:8.1f} nV/rtHz")
    print(f"code = {code}")
    print(f"model_code = {model_trim.code}")
    print(f"agree_mv = {1e3 * agree:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
