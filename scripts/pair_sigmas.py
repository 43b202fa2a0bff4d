#!/usr/bin/env python3
"""Device mismatch sigmas from the pair benches in benches/pairs, as a table.

The error budget (python3 -m budget run) runs the same decks at the macro's own currents.
"""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from budget import pairs  # noqa: E402
from budget.table import markdown  # noqa: E402
from budget.values import BudgetInputError  # noqa: E402

UNITS = {"_dvbe": (1e3, "mV"), "_dvg": (1e3, "mV"), "_rel": (100, "%"), "_ohm": (1, "ohm")}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=20, help="run seeds 1 to this number")
    parser.add_argument("--out", default=str(ROOT / "build" / "budget" / "pair_sigmas"))
    args = parser.parse_args()
    try:
        sigmas = pairs.pair_sigmas(pairs.run_pairs(Path(args.out), range(1, args.seeds + 1)))
    except BudgetInputError as error:
        print(error, file=sys.stderr)
        return 1

    rows = []
    for name, value in sigmas.items():
        scale, unit = next(UNITS[suffix] for suffix in UNITS if name.endswith(suffix))
        if name.endswith("_ohm"):
            rows.append([name, f"{value:.2f} {unit} (mean)", ""])
        else:
            rows.append([name, f"{value * scale:.4f} {unit}", f"{value / math.sqrt(2) * scale:.4f} {unit}"])
    print(f"Pair mismatch, 27 C, typical, mismatch libraries, seeds 1 to {args.seeds}, deck currents")
    print()
    print(markdown(["figure", "sigma of the difference", "sigma of one side"], rows))
    print()
    print(f"npn13G2 unit V_BE sigma, pooled over 1, 8 and 32 units: {pairs.unit_vbe_sigma(sigmas) * 1e3:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
