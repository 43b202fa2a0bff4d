"""The model's fits on curves with known parameters, and the compiled model against its equations."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import model_fit  # noqa: E402
from tools.model_fit import FitError  # noqa: E402

KELVIN = numpy.array([-20, 5, 30, 55, 85], dtype=float) + model_fit.KELVIN

RIPPLE = dict(rise_hz=3.3e7, second_hz=2.0e5, upper_zero_hz=5.0e6, upper_zero_q=1.2,
              loop_hz=8.0e5, loop_q=0.7, upper_hz=2.0e7, upper_q=0.5)

KNOWN = model_fit.ModelParameters(
    vbe_ref=0.654, vg0=1.05, xti=2.5,
    ratio_base=6.43, ratio_step=0.0245, ratio_tc_base=1.1e-3, ratio_tc_step=4e-6,
    base_ref=4.8e-4, base_tc1=4.6e-6, base_tc2=7.5e-9,
    supply_ref=3.3, line_ref=2.5e-5, line_tc1=-4.0e-7, line_tc2=2.0e-9, **RIPPLE,
    noise_white=7.1e-15, noise_flicker=4.8e-12, noise_exponent=1.1,
)


def test_vbe_fit_returns_known_parameters():
    vbe = model_fit.vbe_curve(KELVIN, 0.654, 1.05, 2.5)
    assert model_fit.fit_vbe(KELVIN, vbe) == pytest.approx((0.654, 1.05, 2.5), rel=1e-6)


def test_ptat_fit_returns_known_ratios():
    kelvin = numpy.concatenate([KELVIN, KELVIN])
    codes = numpy.array([0] * 5 + [63] * 5)
    emitter = model_fit.ptat_curve(kelvin, codes, 6.43, 0.0245, 1.1e-3, 4e-6)
    assert model_fit.fit_ptat(kelvin, codes, emitter) == pytest.approx((6.43, 0.0245, 1.1e-3, 4e-6), rel=1e-6)
    # VT ln 8 is 54.32 mV at 30 C: E is 0.3495 V at code 0
    assert emitter[2] == pytest.approx(0.3495, rel=1e-3)


def test_ptat_fit_needs_two_codes():
    emitter = model_fit.ptat_curve(KELVIN, 32, 6.43, 0.0245, 1.1e-3, 4e-6)
    with pytest.raises(FitError):
        model_fit.fit_ptat(KELVIN, [32] * 5, emitter)


def test_base_fit_is_vref_less_divided_vbg():
    vbg = numpy.full(5, 1.042)
    vref = model_fit.DIVIDER_GAIN * vbg + model_fit.base_curve(KELVIN, 4.8e-4, 4.6e-6, 7.5e-9)
    assert model_fit.fit_base(KELVIN, vref, vbg) == pytest.approx((4.8e-4, 4.6e-6, 7.5e-9), rel=1e-6)


@pytest.mark.parametrize("line", [(2.5e-5, -4.0e-7, 2.0e-9), (-3.0e-5, 6.0e-7, -1.0e-9)])
def test_line_fit_returns_known_curve(line):
    kelvin = numpy.concatenate([KELVIN, KELVIN])
    assert model_fit.fit_line(kelvin, model_fit.line_curve(kelvin, *line)) == pytest.approx(line, rel=1e-6)


def test_line_fit_refuses_garbled_gains():
    with pytest.raises(FitError):
        model_fit.fit_line(KELVIN, [2.5e-5] * 4)
    with pytest.raises(FitError):
        model_fit.fit_line(KELVIN[:2], [2.5e-5, 2.6e-5])
    with pytest.raises(FitError):
        model_fit.fit_line(KELVIN, [2.5e-5, float("nan"), 2.5e-5, 2.5e-5, 2.5e-5])


def test_ripple_fit_returns_known_sections():
    frequency = numpy.logspace(2, 7, 101)
    gain = 2.5e-5 + model_fit.ripple_response(frequency, **RIPPLE)
    assert model_fit.fit_ripple(frequency, gain, 2.5e-5) == pytest.approx(RIPPLE, rel=1e-6)


def test_ripple_fit_refuses_too_few_points():
    frequency = numpy.logspace(2, 7, 8)
    with pytest.raises(FitError):
        model_fit.fit_ripple(frequency, 2.5e-5 + model_fit.ripple_response(frequency, **RIPPLE), 2.5e-5)


def test_noise_fit_returns_white_flicker_and_exponent():
    frequencies = (1.0, 10.0, 10e3)
    densities = [float(model_fit.noise_density(frequency, 7.1e-15, 4.8e-12, 1.1)) for frequency in frequencies]
    assert model_fit.fit_noise(frequencies, densities) == pytest.approx((7.1e-15, 4.8e-12, 1.1), rel=1e-6)


@pytest.mark.parametrize("frequencies, densities", [
    ((10e3, 10.0, 1.0), (1e-7, 3e-7, 2e-6)),
    ((1.0, 10.0, 10e3), (-2e-6, 3e-7, 1e-7)),
    ((1.0, 10.0, 10e3), (2e-6, 3e-7, float("nan"))),
    ((1.0, 10.0, 10e3), (1e-7, 3e-7, 2e-6)),
    ((1.0, 10e3), (2e-6, 1e-7)),
])
def test_noise_fit_refuses_garbled_densities(frequencies, densities):
    with pytest.raises(FitError):
        model_fit.fit_noise(frequencies, densities)


def test_largest_difference_in_both_orders():
    first = [1.2000, 1.2010, 1.1990]
    second = [1.2001, 1.2000, 1.1994]
    assert model_fit.largest_difference(first, second) == (pytest.approx(1.0e-3), 1)
    assert model_fit.largest_difference(second, first) == (pytest.approx(1.0e-3), 1)
    assert model_fit.largest_difference(first[::-1], second[::-1]) == (pytest.approx(1.0e-3), 1)


@pytest.mark.parametrize("second", [[1.2, 1.2], [1.2, float("nan"), 1.2], []])
def test_largest_difference_refuses_garbled_curves(second):
    with pytest.raises(FitError):
        model_fit.largest_difference([1.2, 1.2, 1.2], second)


def test_card_names_every_parameter():
    card = KNOWN.card()
    assert card.startswith(".model lizard_vref_fit lizard_vref ")
    assert "ratio_step=0.0245 " in card and "tref=300.15" in card


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("model")
    done = subprocess.run(["openvaf", str(ROOT / "model" / "lizard_vref.va"), "-o", str(folder / "lizard_vref.osdi")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def run_model(folder, lines):
    deck = folder / "check.spice"
    deck.write_text("\n".join(["* model check", ".control", f"pre_osdi {folder / 'lizard_vref.osdi'}", ".endc",
                               KNOWN.card(), *lines, ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {}
    for line in done.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().startswith("value_"):
            values[parts[0].strip()] = float(parts[1])
    return values


def test_compiled_model_follows_its_equations(compiled):
    temperatures = [-20, 27, 85]
    lines = ["vsupply avdd 0 dc 3.6 ac 1", "nmodel avdd 0 vref lizard_vref_fit code=40", ".control"]
    for index, temperature in enumerate(temperatures):
        lines += [f"option temp={temperature}", "op", f"let value_{index} = v(vref)", f"print value_{index}"]
    # line(T) at 85 C under ripple(s) through both sections
    lines += ["option temp=85", "ac dec 1 1k 1meg"]
    lines += [f"let value_ac_{index} = vm(vref)[{index}]" for index in range(4)]
    lines += [f"print value_ac_{index}" for index in range(4)]
    lines += ["option temp=27",
              "noise v(vref) vsupply lin 1 1k 1k 1", "setplot noise1", "let value_noise = onoise_spectrum",
              "print value_noise", ".endc"]
    values = run_model(compiled, lines)
    expected = model_fit.vref_curve(KNOWN, numpy.array(temperatures) + model_fit.KELVIN, 40, 3.6)
    for index in range(len(temperatures)):
        assert values[f"value_{index}"] == pytest.approx(expected[index], abs=1e-6)
    for index, frequency in enumerate((1e3, 10e3, 100e3, 1e6)):
        supply_gain = abs(model_fit.supply_gain(KNOWN, frequency, 85 + model_fit.KELVIN))
        assert values[f"value_ac_{index}"] == pytest.approx(supply_gain, rel=1e-3)
    assert values["value_noise"] == pytest.approx(model_fit.noise_density(1e3, 7.1e-15, 4.8e-12, 1.1), rel=1e-3)


def test_compiled_model_takes_the_code_on_its_instance(compiled):
    lines = ["vsupply avdd 0 dc 3.3", "nlow avdd 0 low lizard_vref_fit code=31", "nhigh avdd 0 high lizard_vref_fit code=32",
             ".control", "op", "let value_step = v(high) - v(low)", "print value_step", ".endc"]
    values = run_model(compiled, lines)
    # gain VT ln 8 ratio_step at 27 C
    step = KNOWN.gain * model_fit.thermal_voltage(model_fit.TREF) * math.log(8) * KNOWN.ratio_step
    assert values["value_step"] == pytest.approx(step, rel=1e-5)


def test_compiled_model_takes_the_offset_code_on_its_instance(compiled):
    lines = ["vsupply avdd 0 dc 3.3", "nlow avdd 0 low lizard_vref_fit code=32 offset=0",
             "nzero avdd 0 zero lizard_vref_fit code=32", "nhigh avdd 0 high lizard_vref_fit code=32 offset=15",
             ".control", "op", "let value_low = v(low)", "let value_zero = v(zero)", "let value_high = v(high)",
             "print value_low", "print value_zero", "print value_high", ".endc"]
    values = run_model(compiled, lines)
    kelvin = numpy.array([model_fit.TREF])
    for name, offset in (("low", 0), ("zero", 8), ("high", 15)):
        expected = model_fit.vref_curve(KNOWN, kelvin, 32, 3.3, offset)[0]
        assert values[f"value_{name}"] == pytest.approx(expected, abs=1e-6)
    # about 1 mV a code
    assert values["value_high"] - values["value_zero"] == pytest.approx(7e-3, rel=0.02)
