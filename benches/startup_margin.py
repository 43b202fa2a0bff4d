"""Start-up sensor's margin in the settled macro: the production trim at 27 C and 3.3 V, then
operating points at the corner's supply and temperature at TRIM code 0 with OFFSET 0 (the
power-up state while the fuses are unread), at the trimmed codes and, for the records, at
TRIM code 63.

At each code the bench prints the sensor's node X, the current of the pull-down on PG (MSP),
VBG, and the margin: how many times stronger the pull-up on X could be before X leaves its
low state, found by scaling the pull-up's multiplier with MSP held off. A margin under 1
means that the pull-down already holds PG in the settled macro.

    python3 benches/startup_margin.py [--code63]
"""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.model import corner_temperature
from benches.startup_ramp import read_figure
from tools.bench_deck import BenchSetup, report, simulate, trim_on_tester
from tools.trim_procedure import SimulationError, TrimError

START = "xbench.xdut.xstart"
PULL_UP = f"@n.{START}.xmsu.nsg13_hv_pmos"
PULL_DOWN = f"@n.{START}.xmsp.nsg13_hv_nmos"
# X leaves its low state here; it rises from 0.3 V to over 1 V within 2 % of the multiplier
RELEASE_V = 0.5
# MSP's multiplier while the sensor is stressed
HELD_OFF = 1e-9
# the pull-up's multiplier, an octave a step, then bisections to 2 %
MULTIPLIERS = [2.0 ** step for step in range(0, 7)]
BISECTIONS = 5
STATE_FIGURES = ("x_v", "vbg_v", "vref_v", "pulldown_na", "pullup_ua")
# At ss, 3.6 V and -20 C an operating point with X near its release found a singular matrix
# on floating decoder and resistor nodes and failed; 1 pA/V from every node to ground, as in
# the ramp decks, carries it through and moves VREF by 0.02 mV.
OPTIONS = (".option rshunt=1e12",)
STRESS_LINE = re.compile(r"^stress\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def control():
    """The operating point, then the pull-up scaled with the pull-down held off until X leaves its low state."""
    stress = [
        f"  alter {PULL_UP}[mult] = $multiplier",
        "  op",
        f"  let level = v({START}.x)",
        "  echo stress $multiplier $&level",
    ]
    lines = [
        "op",
        f"let x_v = v({START}.x)",
        "let vbg_v = v(xbench.xdut.vbg)",
        "let vref_v = v(vref)",
        f"let pulldown_na = 1e9*abs({PULL_DOWN}[ids])",
        f"let pullup_ua = 1e6*abs({PULL_UP}[ids])",
        *(f"print {name}" for name in STATE_FIGURES),
        "* MSP held off: with the start-up loop closed, the operating points near the release",
        "* fall back to gmin stepping and then fail. Off, it draws nothing in the settled macro either.",
        f"alter {PULL_DOWN}[mult] = {HELD_OFF:g}",
        "* set variables, not vectors: each op starts a plot that hides the last one's vectors",
        "set low = 0",
        "set high = 0",
        f"foreach multiplier {' '.join(f'{value:.6g}' for value in MULTIPLIERS)}",
        *stress,
        f"  if level > {RELEASE_V:g}",
        "    set high = $multiplier",
        "    break",
        "  end",
        "  set low = $multiplier",
        "end",
        "* bisection within the octave that holds the release",
        "if $low > 0",
        "  if $high > 0",
        f"    repeat {BISECTIONS}",
        "      let middle = sqrt($low*$high)",
        "      set multiplier = \"$&middle\"",
        *("    " + line for line in stress),
        f"      if level > {RELEASE_V:g}",
        "        set high = $multiplier",
        "      else",
        "        set low = $multiplier",
        "      end",
        "    end",
        "  end",
        "end",
    ]
    return lines


def read_state(log):
    """{name: value} of the settled state; each figure printed exactly once."""
    return {name: read_figure(log, name) for name in STATE_FIGURES}


def margin(log):
    """(multiplier at which X rises through RELEASE_V, bound) from the stress lines.

    bound is "" for a crossing found between two multipliers (interpolated in X against the
    multiplier's logarithm), "below" when the first multiplier already crossed, "above" when
    the last did not.
    """
    try:
        points = [(float(multiplier), float(level)) for multiplier, level in STRESS_LINE.findall(log)]
    except ValueError:
        raise SimulationError("a stress line is not two numbers") from None
    if not points:
        raise SimulationError("no stress line in the simulator output")
    if any(not (math.isfinite(multiplier) and math.isfinite(level)) for multiplier, level in points):
        raise SimulationError("a stress line is not a finite multiplier and voltage")
    # the octave steps, up to the first that crossed
    steps = len(points)
    for index, (_, level) in enumerate(points):
        if level > RELEASE_V:
            steps = index + 1
            break
    expected = [round(value, 4) for value in MULTIPLIERS[:steps]]
    if [round(multiplier, 4) for multiplier, _ in points[:steps]] != expected:
        raise SimulationError(f"stress lines out of order: {[multiplier for multiplier, _ in points]}")
    if points[0][1] > RELEASE_V:
        if len(points) != 1:
            raise SimulationError("stress lines after the first step crossed")
        return points[0][0], "below"
    if points[steps - 1][1] <= RELEASE_V:
        if len(points) != len(MULTIPLIERS):
            raise SimulationError("the stress lines stop before X left its low state")
        return points[-1][0], "above"
    if len(points) != steps + BISECTIONS:
        raise SimulationError(f"{len(points) - steps} bisection lines, expected {BISECTIONS}")
    held = [point for point in points if point[1] <= RELEASE_V]
    crossed = [point for point in points if point[1] > RELEASE_V]
    low, below = max(held)
    high, above = min(crossed)
    if not low < high:
        raise SimulationError(f"X crossed at {high:g} but held at {low:g}")
    fraction = (RELEASE_V - below) / (above - below)
    return low * (high / low) ** fraction, ""


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--code63", action="store_true", help="also TRIM code 63, for the records")
    options = parser.parse_args(arguments)
    figures = {}
    try:
        setup = BenchSetup.from_environment()
        print(setup.describe())
        temperature = corner_temperature()
        result = trim_on_tester(setup)
        print(f"trimmed to code {result.code}, OFFSET code {result.offset}, verified {result.vref:.6f} V")
        figures["trim_code"] = result.code
        cases = [("code0", 0, 0), ("trimmed", result.code, result.offset)]
        if options.code63:
            cases.append(("code63", 63, result.offset))
        margins = {}
        for label, code, offset in cases:
            log = simulate(setup, f"margin_{label}", code, setup.supply, control(), temperature, offset=offset,
                           options=OPTIONS)
            for name, value in read_state(log).items():
                figures[f"{name}_{label}"] = value
            value, bound = margin(log)
            if bound:
                print(f"margin at {label} (TRIM {code}, OFFSET {offset}) is {bound} {value:.4g}")
            figures[f"margin_{label}"] = margins[label] = value
        # power-up and trimmed codes: the row's figure
        figures["margin_min"] = min(margins["code0"], margins["trimmed"])
    except (SimulationError, TrimError, OSError, ValueError) as error:
        return report(figures, "start-up margin bench", error)
    return report(figures, "start-up margin bench")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
