#!/usr/bin/env python3
"""Own check for row untrimmed_3sigma: 3 sigma of the untrimmed VREF about its mean.

Reads the vref bench's mismatch runs at tt from a finished sign-off run (or a
signoff sim folder) and judges the spread against the row's 25 mV. Stands in
while the sign-off statistic judges mean +- 3 sigma of the absolute VREF
(see signoff/pending).
"""

import argparse
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = 40
LIMIT_MV = 25.0
FIGURE = re.compile(r"^vref_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


def read_samples(folder):
    values = []
    for sample in range(1, SAMPLES + 1):
        log = folder / f"tt_sample_{sample}" / "run.log"
        if not log.is_file():
            raise ValueError(f"missing {log}")
        found = FIGURE.findall(log.read_text())
        if len(found) != 1:
            raise ValueError(f"{log}: expected one vref_mv, found {len(found)}")
        values.append(float(found[0]))
    return values


def spread_mv(values):
    """3 sigma about the mean, sample deviation."""
    return 3 * statistics.stdev(values)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=ROOT / "build/signoff/lizard_vref/spec/vref", type=Path)
    arguments = parser.parse_args()
    try:
        values = read_samples(arguments.folder)
    except ValueError as error:
        print(f"untrimmed spread: {error}", file=sys.stderr)
        return 1
    spread = spread_mv(values)
    verdict = "met" if spread <= LIMIT_MV else "missed"
    print(f"untrimmed VREF over {len(values)} seeds at tt: mean {statistics.mean(values):.2f} mV, sigma {spread / 3:.2f} mV")
    print(f"untrimmed_3sigma_mv = {spread:.2f}  ({verdict}, at most {LIMIT_MV:g})")
    return 0 if verdict == "met" else 1


if __name__ == "__main__":
    sys.exit(main())
