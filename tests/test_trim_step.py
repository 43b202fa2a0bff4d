"""The fuse-load bench's cases, its rewriting of the step deck and its reading of a step run."""

import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from benches import trim_step  # noqa: E402
from benches.trim_step import BAND, Case, SimulationError, StepError  # noqa: E402
from tools.bench_deck import BenchSetup  # noqa: E402

DECK = ROOT / "benches" / "trim_step.sp"
STEP = 60e-6
END = 85e-6


def good_log():
    return (CASES / "trim_step_log_good.txt").read_text()


def good_curve():
    return (CASES / "trim_step_curve_good.txt").read_text()


def deck_text():
    return DECK.read_text()


def curve_text(times, values):
    return "".join(f" {time:.10e}  {value:.10e} \n" for time, value in zip(times, values))


def first_order(before, final, tau, end=END, points=20000):
    """VREF held at before, then settling exponentially to final from the step."""
    times = numpy.linspace(1e-9, end, points)
    values = numpy.where(times < STEP, before, final + (before - final) * numpy.exp(-(times - STEP) / tau))
    return times, values


# a real run: one code with TRIM[5] 20 ns late, tt, the curve kept densely around the step
def test_figures_of_a_good_run():
    figures = trim_step.case_figures(good_log(), good_curve(), deck_text())
    assert figures["x_max_v"] == pytest.approx(0.08835056)
    assert figures["msp_max_ua"] == pytest.approx(8.350927e-08)
    assert figures["settle_us"] == pytest.approx(0.674, abs=0.002)
    assert figures["excursion_mv"] == pytest.approx(12.03, abs=0.01)
    assert figures["before_v"] == pytest.approx(1.19831, abs=1e-5)
    assert figures["final_v"] == pytest.approx(1.19986, abs=1e-5)


@pytest.mark.parametrize(
    "change",
    [
        ("msp_max_ua = 8.3509270000e-08\n", ""),
        ("msp_max_ua = 8.3509270000e-08", "msp_max_ua = nan"),
        ("x_max_v             =  8.835056e-02", "x_max_v             =  8.8x"),
        ("msp_max_ua = 8.3509270000e-08\n", "msp_max_ua = 8.3509270000e-08\nmsp_max_ua = 1e-07\n"),
    ],
    ids=["missing", "nan", "garbled", "twice"],
)
def test_garbled_log_fails(change):
    log = good_log()
    assert change[0] in log
    with pytest.raises(SimulationError):
        trim_step.case_figures(log.replace(*change), good_curve(), deck_text())


def test_run_that_stopped_early_fails():
    lines = [line for line in good_curve().splitlines() if float(line.split()[0]) < 70e-6]
    with pytest.raises(SimulationError, match="stopped"):
        trim_step.case_figures(good_log(), "\n".join(lines) + "\n", deck_text())


def test_garbled_curve_fails():
    lines = good_curve().splitlines()
    lines[100] = " 6.0e-05  1.19x "
    with pytest.raises(SimulationError):
        trim_step.case_figures(good_log(), "\n".join(lines) + "\n", deck_text())


def test_first_order_settling():
    # 1.5 mV to 0.3 mV: tau ln 5
    times, values = first_order(1.0, 1.0015, 1e-6)
    figures = trim_step.settling(times, values, STEP)
    assert figures["settle_us"] == pytest.approx(math.log(5), abs=0.01)
    assert figures["excursion_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["before_v"] == pytest.approx(1.0)
    assert figures["final_v"] == pytest.approx(1.0015, abs=1e-7)


def test_ringing_settles_at_its_last_excursion():
    times = numpy.linspace(1e-9, END, 40000)
    after = numpy.clip(times - STEP, 0, None)
    ring = 2e-3 * numpy.exp(-after / 2e-6) * numpy.cos(2 * math.pi * after / 6e-6)
    values = numpy.where(times < STEP, 1.1, 1.2 - ring)
    figures = trim_step.settling(times, values, STEP)
    # the last time that |ring| crosses 0.3 mV lies on a peak's flank, before 2 ln(2/0.3) us
    assert 0 < figures["settle_us"] < 2 * math.log(2e-3 / BAND)
    error = numpy.abs(values - 1.2)[times >= STEP + figures["settle_us"] * 1e-6 + 1e-9]
    assert error.max() <= BAND
    # the ring's first overshoot past the final value
    assert figures["excursion_mv"] == pytest.approx(1e3 * (values.max() - 1.2), abs=1e-3)
    assert figures["excursion_mv"] > 0.1


def test_dip_below_the_start_is_an_excursion():
    times, values = first_order(1.0, 1.0015, 1e-6)
    values = numpy.where((times > STEP) & (times < STEP + 20e-9), 0.995, values)
    figures = trim_step.settling(times, values, STEP)
    assert figures["excursion_mv"] == pytest.approx(5.0, abs=1e-6)


def test_case_that_fails_to_settle_fails():
    # a 20 us time constant is still moving over the last 5 us
    times, values = first_order(1.0, 1.05, 20e-6)
    with pytest.raises(StepError, match="not settled"):
        trim_step.settling(times, values, STEP)


def test_hold_too_short_fails():
    times, values = first_order(1.0, 1.05, 1e-6)
    values = numpy.where(times < STEP, 1.0 + 0.01 * (times - STEP) / 5e-6, values)
    with pytest.raises(StepError, match="before the step"):
        trim_step.settling(times, values, STEP)


def test_step_within_the_band_fails():
    times, values = first_order(1.0, 1.0002, 1e-6)
    with pytest.raises(StepError, match="within"):
        trim_step.settling(times, values, STEP)


def test_run_too_short_after_the_step_fails():
    times, values = first_order(1.0, 1.0015, 1e-6, end=STEP + 8e-6)
    with pytest.raises(StepError, match="too soon"):
        trim_step.settling(times, values, STEP)


def test_cases_of_the_fuse_load():
    cases = trim_step.cases(27, 8)
    assert [case.name for case in cases] == ["power_up", "top_to_zero", "one_code", "one_code_late"]
    assert (cases[0].code_from, cases[0].offset_from, cases[0].code, cases[0].offset) == (0, 0, 27, 8)
    assert (cases[1].code_from, cases[1].code) == (63, 0)
    assert all(case.offset_from == case.offset == 8 for case in cases[1:])
    assert [case.late5 for case in cases] == ["0", "0", "0", "20n"]


def test_worst_over_the_cases():
    figures = {"power_up_settle_us": 3.0, "one_code_settle_us": 0.4, "power_up_x_max_v": 0.1}
    assert trim_step.worst(figures, ("settle_us", "x_max_v")) == {"settle_us": 3.0, "x_max_v": 0.1}
    with pytest.raises(SimulationError):
        trim_step.worst(figures, ("msp_max_ua",))


def test_every_figure_is_printed_by_the_deck():
    text = deck_text()
    for name in trim_step.DECK_FIGURES:
        assert f"print {name}" in text or f"meas tran {name} " in text, name


def test_deck_steps_inside_its_run():
    assert trim_step.step_times(deck_text()) == (pytest.approx(STEP), pytest.approx(END))


def test_measure_outside_the_step_fails():
    text = deck_text().replace("from=60u to=85u", "from=50u to=85u", 1)
    with pytest.raises(SimulationError, match="measures"):
        trim_step.step_times(text)


def setup_in(folder, supply=3.0):
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return BenchSetup(header=header, netlist=netlist, directory=folder, corner="slow", supply=supply, seed="1")


@pytest.mark.parametrize("case", trim_step.cases(27, 8), ids=lambda case: case.name)
def test_case_deck_at_the_case_codes(tmp_path, case):
    path = trim_step.case_deck(setup_in(tmp_path), DECK, case)
    text = path.read_text()
    assert path.name == f"trim_step_{case.name}.spice"
    assert sorted(item.name for item in tmp_path.glob("ramp_code*")) == []
    _, line = trim_step.fixture_text(text)
    assert line.split() == [
        "xbench", "supply", "vref", "vref_fixture", f"code={case.code}", "supply=3", f"offset={case.offset}",
        f"code_from={case.code_from}", f"offset_from={case.offset_from}", "step_time=60u", "edge=10n",
        f"late5={case.late5}",
    ]
    assert "{vdd}" not in text
    assert f".include {tmp_path / 'header.spice'}" in text
    assert f".include {ROOT / 'cells' / 'lizard_vref.spice'}" in text
    assert f".include {ROOT / 'benches' / 'fixture.spice'}" in text


@pytest.mark.parametrize(
    "change",
    [
        ("offset_from=0", ""),
        ("late5=0", "late5=0 late5=0"),
        ("xbench supply vref vref_fixture", "xbench supply vref vref_fixture code=32 supply={vdd}\nxbench"),
        (".include benches/fixture.spice", ".include benches/other.spice"),
    ],
    ids=["no_offset_from", "late_twice", "two_fixtures", "unmapped_include"],
)
def test_garbled_case_deck_fails(tmp_path, change):
    text = deck_text()
    assert change[0] in text
    deck = tmp_path / "trim_step.sp"
    deck.write_text(text.replace(*change, 1))
    with pytest.raises(SimulationError):
        trim_step.case_deck(setup_in(tmp_path), deck, Case("power_up", 0, 0, 27, 8))


def test_unknown_deck_is_refused():
    assert trim_step.main(["benches/startup.sp"]) == 2
    assert trim_step.main([]) == 2
