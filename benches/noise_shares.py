"""Noise bench, after each run: each block's share of the output noise at 1 kHz."""

import math
import os
import sys
from pathlib import Path

RAW_NAME = "noise_contributions.raw"
TOTAL = "onoise_spectrum"
PREFIX = "onoise_"

# the bench's own parts (supply resistor, trim drive, buffer gates) count as one block
BENCH_BLOCK = "bench"

# Device densities add as powers; the shares must add up to the total within this.
SUM_TOLERANCE = 0.01


class NoiseReadError(Exception):
    pass


def read_raw(text, signed=False):
    """One-point ASCII raw file from ngspice's write: {vector name: value}.

    Noise powers are never negative; an operating point's voltages may be (signed=True).
    """
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        stop = lines.index("Values:")
    except (StopIteration, ValueError) as error:
        raise NoiseReadError(f"not an ngspice ASCII raw file ({error})") from None
    if points != 1:
        raise NoiseReadError(f"expected one frequency, found {points}")

    names = []
    for line in lines[start:stop]:
        fields = line.split("\t")
        if len(fields) != 4:
            raise NoiseReadError(f"unreadable variable line {line!r}")
        names.append(fields[2])
    values = [line.split("\t")[-1] for line in lines[stop + 1 :] if line.strip()]
    if len(names) != count or len(values) != count:
        raise NoiseReadError(f"{count} variables announced, {len(names)} named and {len(values)} given")

    table = {}
    for name, value in zip(names, values):
        number = float(value)
        if not math.isfinite(number) or (number < 0 and not signed):
            raise NoiseReadError(f"{name} is {value}")
        table.setdefault(name, number)
    return table


def device_totals(table):
    """Each device's own total; a generator is named as its device plus '_' and more."""
    devices = {name for name in table if name.startswith(PREFIX) and name != TOTAL}
    totals = {}
    for name in devices:
        parts = name.split("_")
        if not any("_".join(parts[:cut]) in devices for cut in range(1, len(parts))):
            totals[name] = table[name]
    return totals


def block_of(device):
    path = device[len(PREFIX) :].split(".")
    if len(path) > 3 and path[1] == "xbench" and path[2] == "xdut":
        return path[3]
    return BENCH_BLOCK


def block_shares(table):
    """{block: density in V/rtHz}, and the total, after checking that they add up."""
    if TOTAL not in table:
        raise NoiseReadError(f"no {TOTAL}")
    total = table[TOTAL]
    if total <= 0:
        raise NoiseReadError(f"{TOTAL} is {total}")

    power = {}
    for device, density in device_totals(table).items():
        block = block_of(device)
        power[block] = power.get(block, 0.0) + density**2
    if not power:
        raise NoiseReadError("no device contributions: the noise analysis needs its points-per-summary argument")
    summed = sum(power.values())
    if abs(summed / total**2 - 1) > SUM_TOLERANCE:
        raise NoiseReadError(f"the devices add up to {math.sqrt(summed):.4g} V/rtHz against {total:.4g}")
    return {block: math.sqrt(value) for block, value in power.items()}, total


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        shares, total = block_shares(read_raw((folder / RAW_NAME).read_text()))
    except (OSError, ValueError, NoiseReadError) as error:
        print(f"noise shares: {error}", file=sys.stderr)
        return 1

    print(f"noise shares at 1 kHz, of {1e9 * total:.1f} nV/rtHz in all:")
    for block, density in sorted(shares.items(), key=lambda item: -item[1]):
        print(f"  {block:8s} {1e9 * density:7.1f} nV/rtHz  {100 * (density / total) ** 2:5.1f} % of the power")
    return 0


if __name__ == "__main__":
    sys.exit(main())
