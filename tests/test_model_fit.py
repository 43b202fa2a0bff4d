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

KNOWN = model_fit.ModelParameters(
    vbe_ref=0.654, vg0=1.05, xti=2.5,
    ratio_base=6.43, ratio_step=0.0245, ratio_tc_base=1.1e-3, ratio_tc_step=4e-6,
    base_ref=4.8e-4, base_tc1=4.6e-6, base_tc2=7.5e-9,
    supply_ref=3.3, line=2.5e-5, zero_hz=650.0, pole_hz=1.0e7,
    noise_white=7.1e-15, noise_flicker=4.8e-12,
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
    vref = 1.15 * vbg + model_fit.base_curve(KELVIN, 4.8e-4, 4.6e-6, 7.5e-9)
    assert model_fit.fit_base(KELVIN, vref, vbg) == pytest.approx((4.8e-4, 4.6e-6, 7.5e-9), rel=1e-6)


@pytest.mark.parametrize("line", [2.5e-5, -2.5e-5])
def test_supply_fit_returns_zero_and_pole(line):
    gain_10k = abs(line) * math.sqrt(1 + (10e3 / 650) ** 2)
    zero_hz, pole_hz = model_fit.fit_supply(line, 10e3, gain_10k, 0.4)
    assert zero_hz == pytest.approx(650, rel=1e-9)
    # plateau line * fp / fz at the peak gain
    assert pole_hz == pytest.approx(650 * 0.4 / 2.5e-5, rel=1e-9)


def test_supply_fit_refuses_a_flat_gain():
    with pytest.raises(FitError):
        model_fit.fit_supply(2.5e-5, 10e3, 2.0e-5, 0.4)
    with pytest.raises(FitError):
        model_fit.fit_supply(float("nan"), 10e3, 4e-4, 0.4)


def test_noise_fit_returns_white_and_flicker():
    def density(frequency):
        return math.sqrt(7.1e-15 + 4.8e-12 / frequency)

    white, flicker = model_fit.fit_noise(1.0, density(1.0), 10e3, density(10e3))
    assert white == pytest.approx(7.1e-15, rel=1e-9)
    assert flicker == pytest.approx(4.8e-12, rel=1e-9)


@pytest.mark.parametrize("values", [(10e3, 1e-7, 1.0, 2e-6), (1.0, -2e-6, 10e3, 1e-7), (1.0, 2e-6, 10e3, float("nan")),
                                    (1.0, 1e-7, 10e3, 2e-6)])
def test_noise_fit_refuses_garbled_densities(values):
    with pytest.raises(FitError):
        model_fit.fit_noise(*values)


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
    lines += ["option temp=27", "ac lin 1 10k 10k", "let value_ac = vm(vref)", "print value_ac",
              "noise v(vref) vsupply lin 1 1k 1k 1", "setplot noise1", "let value_noise = onoise_spectrum",
              "print value_noise", ".endc"]
    values = run_model(compiled, lines)
    expected = model_fit.vref_curve(KNOWN, numpy.array(temperatures) + model_fit.KELVIN, 40, 3.6)
    for index in range(len(temperatures)):
        assert values[f"value_{index}"] == pytest.approx(expected[index], abs=1e-6)
    supply_gain = 2.5e-5 * abs(complex(1, 10e3 / 650) / complex(1, 10e3 / 1e7))
    assert values["value_ac"] == pytest.approx(supply_gain, rel=1e-3)
    assert values["value_noise"] == pytest.approx(math.sqrt(7.1e-15 + 4.8e-12 / 1e3), rel=1e-3)


def test_compiled_model_takes_the_code_on_its_instance(compiled):
    lines = ["vsupply avdd 0 dc 3.3", "nlow avdd 0 low lizard_vref_fit code=31", "nhigh avdd 0 high lizard_vref_fit code=32",
             ".control", "op", "let value_step = v(high) - v(low)", "print value_step", ".endc"]
    values = run_model(compiled, lines)
    # 1.15 VT ln 8 ratio_step at 27 C
    assert values["value_step"] == pytest.approx(1.515e-3, rel=1e-3)
