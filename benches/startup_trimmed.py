"""Start-up bench at the trimmed code: the production trim at 27 C and 3.3 V, then
the 10 us ramp of benches/startup.sp at the corner, with the code that trim chose."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.startup_ringing import CURVE_NAME, RingingReadError, ramp_end, read_curve, turns
from tools.bench_deck import FIXTURE, ROOT, TOP_LEVEL, BenchSetup, trim_on_tester
from tools.trim_procedure import SimulationError, TrimError, parse_vref, run_ngspice

RAMP_DECK = ROOT / "benches" / "startup.sp"
FIGURES = ("vce_max_v", "settle_us", "iavdd_ua")


def ramp_deck(setup, code):
    """benches/startup.sp with the corner's models and cells, at the trimmed code."""
    lines = RAMP_DECK.read_text().splitlines()
    includes = {
        ".include cells/lizard_vref.spice": f".include {TOP_LEVEL}",
        ".include benches/fixture.spice": f".include {FIXTURE}",
    }
    deck = [lines[0], f".include {setup.header}", f".include {setup.netlist}"]
    fixture_lines = 0
    for line in lines[1:]:
        line = includes.get(line.strip(), line)
        if line.startswith("xbench "):
            fixture_lines += 1
            line, count = re.subn(r"\bcode=\d+", f"code={code}", line)
            if count != 1:
                raise SimulationError(f"{RAMP_DECK.name}: no code= on its fixture line")
        deck.append(line.replace("{vdd}", f"{setup.supply:g}"))
    if fixture_lines != 1:
        raise SimulationError(f"{RAMP_DECK.name}: expected one fixture line, found {fixture_lines}")
    if any(".include cells/" in line or ".include benches/" in line for line in deck):
        raise SimulationError(f"{RAMP_DECK.name}: an include that this bench does not map")
    path = setup.directory / f"ramp_code{code}.spice"
    path.write_text("\n".join(deck) + "\n")
    return path


def main():
    try:
        setup = BenchSetup.from_environment()
        print(setup.describe())

        result = trim_on_tester(setup)
        print(f"trimmed to code {result.code}, verified {result.vref:.6f} V at 27 C and 3.3 V")

        log = run_ngspice(ramp_deck(setup, result.code), setup.directory)
        if "VREF misses 1 % of 1.200 V" in log:
            raise SimulationError(f"VREF misses 1 % of 1.200 V at the end of the ramp at code {result.code}")
        figures = {name: parse_vref(log, name) for name in FIGURES}
        times, values = read_curve((setup.directory / CURVE_NAME).read_text())
        figures["reversals"] = turns(times, values, ramp_end(RAMP_DECK.read_text()))
    except (SimulationError, TrimError, RingingReadError, OSError) as error:
        print(f"trimmed start-up bench failed: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {result.code}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
