"""Trim bench: the production trim at 27 C and 3.3 V, then VREF at the corner's supply."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.bench_deck import TESTER_TEMP, BenchSetup, read_vref, trim_on_tester
from tools.trim_procedure import SimulationError, TrimError


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--package-shift", type=float, default=0.0, metavar="MV",
                        help="shift that packaging adds to VREF, in mV; the die is trimmed to 1.200 V less it")
    arguments = parser.parse_args()

    try:
        setup = BenchSetup.from_environment()
        print(setup.describe())

        result = trim_on_tester(setup, arguments.package_shift)
        print(f"package shift {arguments.package_shift:+g} mV: OFFSET code {result.offset}, "
              f"target {result.target:.6f} V")
        for code, vref in result.readings.items():
            print(f"read at code {code}: {vref:.6f} V")
        print(f"step {result.step * 1e3:.4f} mV per code, code {result.code}, verified {result.vref:.6f} V")

        vref = read_vref(setup, "trimmed", result.code, setup.supply, TESTER_TEMP, offset=result.offset)
    except (SimulationError, TrimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1

    print(f"VREF {vref:.6f} V at {TESTER_TEMP} C and {setup.supply:g} V")
    print(f"step_mv = {result.step * 1e3:.4f}")
    # against the target, 1.200 V less the package shift
    print(f"error_mv = {(vref - result.target) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
