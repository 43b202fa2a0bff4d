"""The start-up bench's count of turns of VREF, on curves with known answers."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import startup_ringing  # noqa: E402
from startup_ringing import RingingReadError  # noqa: E402


def ringing(cycles, amplitude, start=11e-6, period=60e-9, points=40):
    """A step to 1.2 V at start, then a sine of the given cycles, then flat."""
    times = [0.0, start]
    values = [0.0, 1.2]
    for index in range(1, cycles * points + 1):
        time = start + index * period / points
        times.append(time)
        values.append(1.2 + amplitude * math.sin(2 * math.pi * index / points))
    times += [times[-1] + 1e-6, times[-1] + 10e-6]
    values += [1.2, 1.2]
    return times, values


def test_a_ringing_curve_turns_twice_a_period():
    times, values = ringing(cycles=50, amplitude=0.3)
    # the first rise sets the direction; each peak and each trough is a turn
    assert startup_ringing.turns(times, values, 11e-6) == 100


def test_small_wobble_is_no_turn():
    times, values = ringing(cycles=50, amplitude=0.009)
    assert startup_ringing.turns(times, values, 11e-6) == 0


def test_turns_before_the_ramp_ends_are_not_counted():
    times, values = ringing(cycles=10, amplitude=0.3, start=2e-6)
    assert startup_ringing.turns(times, values, 3e-6) == 0


def test_overshoot_and_return_is_one_turn_either_way():
    up = ([11e-6, 12e-6, 13e-6, 14e-6], [1.0, 1.35, 1.2, 1.2])
    down = ([11e-6, 12e-6, 13e-6, 14e-6], [1.4, 1.05, 1.2, 1.2])
    assert startup_ringing.turns(*up, 11e-6) == 1
    assert startup_ringing.turns(*down, 11e-6) == 1


def test_ramp_end_from_the_deck():
    deck = "* x\nvsupply supply 0 pwl(0 0 1u 0 11u {vdd})\n"
    assert startup_ringing.ramp_end(deck) == pytest.approx(11e-6)
    assert startup_ringing.ramp_end((ROOT / "benches" / "startup.sp").read_text()) == pytest.approx(11e-6)


@pytest.mark.parametrize("deck", ["* no source\n", "vsupply supply 0 pwl(0 0 1x 3)\n",
                                  "vsupply supply 0 pwl(0 0 1u)\n"])
def test_garbled_deck_fails(deck):
    with pytest.raises(RingingReadError):
        startup_ringing.ramp_end(deck)


def test_points_that_share_their_printed_time_are_kept_once():
    # from a ramp at ss, 3.0 V and -20 C whose step fell to femtoseconds near 3.15 us
    text = (CASES / "startup_curve_repeated_times.txt").read_text()
    times, values = startup_ringing.read_curve(text)
    assert len(times) == len(set(times))
    # four points at 3.1513844549 us, then one at ...4550 us
    assert times[3:5] == [3.1513844549e-06, 3.1513844550e-06]


@pytest.mark.parametrize("text", ["", "1e-6 1.2\n", "1e-6 1.2\n2e-6 nan\n", "1e-6 1.2\n1e-6 1.3\n",
                                  "2e-6 1.2\n1e-6 1.2\n",
                                  "1e-6 1.2 5\n2e-6 1.2 5\n", "1e-6 1.2\n2e-6 x\n"])
def test_garbled_curve_fails(text):
    with pytest.raises(RingingReadError):
        startup_ringing.read_curve(text)
