"""Drift bench: box-method temperature coefficient of the trimmed VREF, -20 to 85 C."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.bench_deck import (
    OFFSET_ZERO_CODE,
    SWEEP_TEMPERATURES,
    TESTER_SUPPLY,
    TESTER_TEMP,
    BenchSetup,
    box_drift_ppm,
    drift_terms,
    sweep_temperature,
    trim_on_tester,
)
from tools.trim_procedure import SimulationError, TrimError

TEMPERATURES = SWEEP_TEMPERATURES


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, choices=range(64), metavar="N", help="skip the trim and use code N")
    parser.add_argument("--package-shift", type=float, default=0.0, metavar="MV",
                        help="shift that packaging adds to VREF, in mV; the die is trimmed to 1.200 V less it")
    arguments = parser.parse_args()

    try:
        setup = BenchSetup.from_environment()
        print(setup.describe())

        if arguments.code is None:
            result = trim_on_tester(setup, arguments.package_shift)
            code, offset = result.code, result.offset
            figure = "tc_ppm"
            print(f"package shift {arguments.package_shift:+g} mV: OFFSET code {offset}, target {result.target:.6f} V")
            print(f"trimmed to code {code}, verified {result.vref:.6f} V at {TESTER_TEMP} C and {TESTER_SUPPLY:g} V")
        else:
            code, offset = arguments.code, OFFSET_ZERO_CODE
            figure = f"tc_ppm_code_{code}"
            print(f"fixed code {code}, OFFSET code {offset}, no trim")

        values = sweep_temperature(setup, f"drift_code{code}", code, setup.supply, TEMPERATURES, offset=offset)["vref"]
    except (SimulationError, TrimError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        return 1

    for temperature, vref in zip(TEMPERATURES, values):
        print(f"{temperature:4d} C  {vref:.6f} V")
    linear, quadratic = drift_terms(values, TEMPERATURES)
    suffix = figure[len("tc_ppm"):]
    print(f"{figure} = {box_drift_ppm(values, TEMPERATURES):.3f}")
    # fit terms about the box's centre, 32.5 C
    print(f"linear_ppm{suffix} = {linear:.4f}")
    print(f"quadratic_ppm{suffix} = {quadratic:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
