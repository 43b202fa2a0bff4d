"""Trim bench: the production trim at 27 C and 3.3 V, then VREF at the corner's supply."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.bench_deck import NOMINAL_VREF, TESTER_TEMP, BenchSetup, read_vref, trim_on_tester
from tools.trim_procedure import SimulationError, TrimError


def main():
    try:
        setup = BenchSetup.from_environment()
        print(setup.describe())

        result = trim_on_tester(setup)
        for code, vref in result.readings.items():
            print(f"read at code {code}: {vref:.6f} V")
        print(f"step {result.step * 1e3:.4f} mV per code, code {result.code}, verified {result.vref:.6f} V")

        vref = read_vref(setup, "trimmed", result.code, setup.supply, TESTER_TEMP)
    except (SimulationError, TrimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1

    print(f"VREF {vref:.6f} V at {TESTER_TEMP} C and {setup.supply:g} V")
    print(f"error_mv = {(vref - NOMINAL_VREF) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
