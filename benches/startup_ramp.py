"""Start-up benches at the trimmed code: the production trim at 27 C and 3.3 V, then a
supply ramp deck (benches/startup.sp or benches/startup_slow.sp) at the corner, with
the code that trim chose.

    python3 benches/startup_ramp.py benches/startup.sp
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.startup_ringing import CURVE_NAME, RingingReadError, ramp_end, read_curve, turns
from tools.bench_deck import FIXTURE, ROOT, TOP_LEVEL, BenchSetup, report, trim_on_tester
from tools.trim_procedure import SimulationError, TrimError, run_ngspice

VCE_FIGURES = ("vce_max_v", "vce_q1_max", "vce_q2_max", "vce_q3_max")
# what each ramp deck prints, and whether VREF's turns after the ramp are counted
RAMPS = {
    "startup.sp": (VCE_FIGURES + ("error_end", "settle_us", "iavdd_ua"), True),
    "startup_slow.sp": (VCE_FIGURES + ("err_pct",), False),
}
MISSED = "VREF misses 1 % of 1.200 V"
# "name = value", as print and meas write it; meas adds "at=" or "from= to="
FIGURE_LINE = r"^\s*{name}\s*=\s*(\S+)(?:\s+(?:at|from|to)\s*=\s*\S+)*\s*$"


def ramp_deck(setup, deck, code):
    """The ramp deck with the corner's models and cells, at the trimmed code."""
    lines = deck.read_text().splitlines()
    includes = {
        ".include cells/lizard_vref.spice": f".include {TOP_LEVEL}",
        ".include benches/fixture.spice": f".include {FIXTURE}",
    }
    text = [lines[0], f".include {setup.header}", f".include {setup.netlist}"]
    fixture_lines = 0
    for line in lines[1:]:
        line = includes.get(line.strip(), line)
        if line.startswith("xbench "):
            fixture_lines += 1
            line, count = re.subn(r"\bcode=\d+", f"code={code}", line)
            if count != 1:
                raise SimulationError(f"{deck.name}: no code= on its fixture line")
        text.append(line.replace("{vdd}", f"{setup.supply:g}"))
    if fixture_lines != 1:
        raise SimulationError(f"{deck.name}: expected one fixture line, found {fixture_lines}")
    if any(".include cells/" in line or ".include benches/" in line for line in text):
        raise SimulationError(f"{deck.name}: an include that this bench does not map")
    path = setup.directory / f"ramp_code{code}.spice"
    path.write_text("\n".join(text) + "\n")
    return path


def read_figure(log, name):
    """One figure from the simulator's output: exactly one finite value."""
    found = re.findall(FIGURE_LINE.format(name=re.escape(name)), log, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"{name} appears {len(found)} times in the simulator output")
    try:
        value = float(found[0])
    except ValueError:
        raise SimulationError(f"{name} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise SimulationError(f"{name} is {found[0]}")
    return value


def ramp_figures(log, names, missed_ok=False):
    """{name: value} of the ramp's figures; settle_us may be missing only when VREF missed."""
    missed = MISSED in log
    figures = {}
    for name in names:
        if name == "settle_us" and missed:
            continue
        figures[name] = read_figure(log, name)
    if missed and not missed_ok:
        raise SimulationError(f"{MISSED} at the end of the run")
    return figures


def main(arguments):
    if len(arguments) != 1 or Path(arguments[0]).name not in RAMPS:
        print(f"usage: startup_ramp.py DECK, DECK one of {', '.join(RAMPS)}", file=sys.stderr)
        return 2
    deck = ROOT / "benches" / Path(arguments[0]).name
    names, count_turns = RAMPS[deck.name]
    figures = {}
    try:
        setup = BenchSetup.from_environment()
        print(setup.describe())

        result = trim_on_tester(setup)
        print(f"trimmed to code {result.code}, verified {result.vref:.6f} V at 27 C and 3.3 V")
        figures["trim_code"] = result.code

        log = run_ngspice(ramp_deck(setup, deck, result.code), setup.directory)
        # print what the ramp gave before failing on a missed VREF
        figures.update(ramp_figures(log, names, missed_ok=True))
        if count_turns:
            times, values = read_curve((setup.directory / CURVE_NAME).read_text())
            figures["reversals"] = turns(times, values, ramp_end(deck.read_text()))
        ramp_figures(log, names)
    except (SimulationError, TrimError, RingingReadError, OSError) as error:
        return report(figures, f"start-up bench {deck.name}", error)
    return report(figures, f"start-up bench {deck.name}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
