"""The start-up margin bench's reading of an operating-point run and its stress lines."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from benches import startup_margin  # noqa: E402
from benches.startup_margin import SimulationError  # noqa: E402


def good_log():
    return (CASES / "startup_margin_log_good.txt").read_text()


def stress_lines(points):
    return "".join(f"stress {multiplier:g} {level:g}\n" for multiplier, level in points)


def test_state_of_a_good_run():
    state = startup_margin.read_state(good_log())
    assert state["x_v"] == pytest.approx(0.019339656213)
    assert state["pullup_ua"] == pytest.approx(1.1465307031)
    assert state["pulldown_na"] == pytest.approx(5.0287316352e-06)


def test_margin_interpolates_in_the_last_bracket():
    value, bound = startup_margin.margin(good_log())
    assert bound == ""
    # held at 5.65685 (0.40507 V), crossed at 5.78072 (1.55412 V)
    assert 5.65685 < value < 5.78072
    assert value == pytest.approx(5.65685 * (5.78072 / 5.65685) ** ((0.5 - 0.40507) / (1.55412 - 0.40507)))


def test_first_step_crossed_is_an_upper_bound():
    assert startup_margin.margin(stress_lines([(1, 2.9)])) == (1.0, "below")


def test_never_crossed_is_a_lower_bound():
    points = [(value, 0.05) for value in startup_margin.MULTIPLIERS]
    assert startup_margin.margin(stress_lines(points)) == (64.0, "above")


@pytest.mark.parametrize(
    "change",
    [
        # no stress line at all
        (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("stress"))),
        # a step missing
        (lambda text: text.replace("stress 2 0.0413924\n", "")),
        # a bisection missing
        (lambda text: text.replace("stress 5.9073 1.7573\n", "")),
        # a figure not a number
        (lambda text: text.replace("stress 4 0.100811", "stress 4 nan")),
        # the stress stopped before crossing
        (lambda text: text.split("stress 8 ")[0]),
    ],
)
def test_broken_stress_fails(change):
    with pytest.raises(SimulationError):
        startup_margin.margin(change(good_log()))


@pytest.mark.parametrize("name", startup_margin.STATE_FIGURES)
def test_state_figure_missing_or_twice_fails(name):
    text = good_log()
    line = next(line for line in text.splitlines() if line.startswith(f"{name} ="))
    with pytest.raises(SimulationError):
        startup_margin.read_state(text.replace(line + "\n", ""))
    with pytest.raises(SimulationError):
        startup_margin.read_state(text.replace(line + "\n", line + "\n" + line + "\n"))


def test_control_holds_the_pull_down_off_before_the_stress():
    lines = startup_margin.control()
    held = lines.index(f"alter {startup_margin.PULL_DOWN}[mult] = {startup_margin.HELD_OFF:g}")
    first_stress = next(index for index, line in enumerate(lines) if "alter" in line and "xmsu" in line)
    assert held < first_stress
    assert lines[0] == "op"
