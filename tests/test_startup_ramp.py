"""The start-up benches' reading of a ramp run and their rewriting of the ramp decks."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from benches import startup_ramp  # noqa: E402
from benches.startup_ramp import RAMPS, SimulationError  # noqa: E402
from tools.bench_deck import BenchSetup  # noqa: E402

FAST = RAMPS["startup.sp"][0]


def good_log():
    return (CASES / "startup_ramp_log_good.txt").read_text()


def test_figures_of_a_good_run():
    figures = startup_ramp.ramp_figures(good_log(), FAST)
    assert figures["settle_us"] == pytest.approx(40.69487)
    assert figures["vce_max_v"] == pytest.approx(0.9944783)
    # a meas line with its time and one with its window
    assert figures["vce_q2_max"] == pytest.approx(0.7970753)
    assert figures["error_end"] == pytest.approx(1.094208e-05)
    assert figures["iavdd_ua"] == pytest.approx(83.26879)


def test_missed_vref_fails_unless_asked_to_print_what_there_is():
    log = (CASES / "startup_ramp_log_missed.txt").read_text()
    with pytest.raises(SimulationError):
        startup_ramp.ramp_figures(log, FAST)
    figures = startup_ramp.ramp_figures(log, FAST, missed_ok=True)
    assert "settle_us" not in figures
    assert figures["error_end"] == pytest.approx(0.02394208)


@pytest.mark.parametrize(
    "change",
    [
        ("vce_q3_max          =  9.944783e-01 at=  1.177255e-05\n", ""),
        ("settle_us = 4.0694870000e+01", "settle_us = nan"),
        ("settle_us = 4.0694870000e+01", "settle_us = 4.06x"),
        ("iavdd_ua = 8.3268790000e+01\n", "iavdd_ua = 8.3268790000e+01\niavdd_ua = 8.3e+01\n"),
        ("settle_us = 4.0694870000e+01\n", ""),
    ],
    ids=["missing_meas", "nan", "garbled", "twice", "missing_settle"],
)
def test_garbled_log_fails(change):
    log = good_log()
    assert change[0] in log
    with pytest.raises(SimulationError):
        startup_ramp.ramp_figures(log.replace(*change), FAST)


@pytest.mark.parametrize("deck", sorted(RAMPS))
def test_every_figure_is_printed_by_its_deck(deck):
    text = (ROOT / "benches" / deck).read_text()
    for name in RAMPS[deck][0]:
        assert f"print {name}" in text or f"meas tran {name} " in text, name


def setup_in(folder, supply=3.0):
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return BenchSetup(header=header, netlist=netlist, directory=folder, corner="slow", supply=supply, seed="1")


@pytest.mark.parametrize("deck", sorted(RAMPS))
def test_ramp_deck_at_the_trimmed_code(tmp_path, deck):
    path = startup_ramp.ramp_deck(setup_in(tmp_path), ROOT / "benches" / deck, 28)
    text = path.read_text()
    assert path.name == "ramp_code28.spice"
    fixture = [line for line in text.splitlines() if line.startswith("xbench ")]
    assert fixture == ["xbench supply vref vref_fixture code=28 supply=3"]
    assert "{vdd}" not in text and "code=32" not in text
    assert f".include {tmp_path / 'header.spice'}" in text
    assert f".include {ROOT / 'cells' / 'lizard_vref.spice'}" in text


@pytest.mark.parametrize(
    "change",
    [
        ("code=32 ", ""),
        ("xbench supply vref vref_fixture", "xbench supply vref vref_fixture code=32 supply={vdd}\nxbench"),
        (".include benches/fixture.spice", ".include benches/other.spice"),
    ],
    ids=["no_code", "two_fixtures", "unmapped_include"],
)
def test_garbled_ramp_deck_fails(tmp_path, change):
    text = (ROOT / "benches" / "startup.sp").read_text()
    assert change[0] in text
    deck = tmp_path / "startup.sp"
    deck.write_text(text.replace(*change, 1))
    with pytest.raises(SimulationError):
        startup_ramp.ramp_deck(setup_in(tmp_path), deck, 28)


def test_unknown_deck_is_refused(capsys):
    assert startup_ramp.main(["benches/vref.sp"]) == 2
    assert startup_ramp.main([]) == 2


def test_report_prints_every_figure_then_the_failure(capsys):
    from tools.bench_deck import report

    assert report({"settle_us": 20.0172, "iavdd_ua": 103.751}, "start-up bench") == 0
    out = capsys.readouterr()
    assert out.out == "settle_us = 20.0172\niavdd_ua = 103.751\n" and out.err == ""
    assert report({"trim_code": 32}, "start-up bench", SimulationError("no settle_us")) == 1
    out = capsys.readouterr()
    assert out.out == "trim_code = 32\n"
    assert out.err == "start-up bench failed: no settle_us\n"
