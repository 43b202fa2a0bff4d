#!/usr/bin/env python3
"""Records too long for CI, from the Verilog-A model at each corner.

Trim yield: virtual parts whose untrimmed VREF is offset by a draw from the
error budget's sigma are trimmed by the production procedure at 27 C and 3.3 V
for a package shift of -8, 0 or +7 mV: OFFSET takes the shift, and TRIM trims
the die to 1.200 V less it. A die passes when it ends within +-1.0 mV of that
target. Packaging then adds the shift and its random part, 4 or 8 mV (3 sigma,
"Voltage Shift in Plastic-Packaged Bandgap References", section III.C), and
the record gives the share of packaged parts within +-1.0 mV of 1.200 V.
Noise: the model's output noise from 0.1 to 10 Hz.

The model's parameters are those that the model bench fitted at each corner
in a sign-off run (spec/model/CORNER/lizard_vref_fit.model).
"""

import argparse
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.noise_shares import NoiseReadError, read_raw  # noqa: E402
from budget.table import read_csv  # noqa: E402
from budget.values import BudgetInputError  # noqa: E402
from tools.trim_procedure import READ_CODES, TARGET, TOLERANCE, TrimError, compute_code, offset_code  # noqa: E402

CORNERS = ("tt", "slow", "fast")
SHIFTS_MV = (-8.0, 0.0, 7.0)
# random part of the package shift, 3 sigma
PACKAGE_RANDOM_3SIGMA_MV = (4.0, 8.0)
TESTER_TEMP = 27
TESTER_SUPPLY = 3.3
OSDI = ROOT / "build" / "model" / "lizard_vref.osdi"
BAND = (0.1, 10.0)
# peak to peak of Gaussian noise, taken as 6.6 sigma
PEAK_TO_PEAK = 6.6
ASSUMPTIONS = (
    "Trim yield assumes: a part's mismatch moves its VREF alone, normal with the budget's sigma;",
    "its trim step, slope and curvature are those of the corner's model card; the tester reads VREF exactly.",
    "The model is linear in the code, so a part lands within half a step whenever its code stays within 0 to 63:",
    "the yield tests the trim range alone, not a step error, a reading error or a non-linear ladder.",
    "The package's random part is normal and independent of the die; the shift's own TC is not in these figures.",
)


class RecordError(Exception):
    pass


def read_card(path):
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.startswith(".model ")]
    except OSError as error:
        raise RecordError(f"{path}: {error}") from None
    if len(lines) != 1 or " lizard_vref " not in lines[0]:
        raise RecordError(f"{path}: no single .model card of lizard_vref")
    return lines[0]


def budget_sigma_mv(path):
    """The sigma (mV) of the error budget's RSS of its mismatch terms, from its CSV."""
    try:
        _, (sigma, _), _ = read_csv(path)
    except BudgetInputError as error:
        raise RecordError(str(error)) from None
    return sigma


def read_rawfile(path, signed=False):
    """{vector: value} of a one-point ASCII rawfile."""
    try:
        return read_raw(Path(path).read_text(), signed)
    except (OSError, ValueError, NoiseReadError) as error:
        raise RecordError(f"{path}: {error}") from None


def run_deck(folder, name, card, body):
    if not OSDI.is_file():
        raise RecordError(f"missing {OSDI} (make model)")
    deck = folder / f"{name}.spice"
    deck.write_text("\n".join([f"* lizard-vref model record {name}", ".control", f"pre_osdi {OSDI}", ".endc",
                               card, *body, ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    log = (done.stdout + done.stderr).lower()
    if done.returncode != 0 or "error" in log or "too many" in log or "no such" in log:
        raise RecordError(f"ngspice failed on {deck}; see {name}.log")


def model_reads(folder, name, card, codes, errors, offset):
    """VREF of each virtual part at its TRIM code and the OFFSET code, 27 C and 3.3 V."""
    body = [f".temp {TESTER_TEMP}", f"vsupply avdd 0 {TESTER_SUPPLY}"]
    for index, (code, error) in enumerate(zip(codes, errors)):
        body.append(f"npart{index} avdd 0 part{index} lizard_vref_fit code={int(code)} offset={offset} "
                    f"shift={error:.9g}")
    # write takes few vectors by name: write all, and pick the parts' nodes
    body += [".control", "set filetype=ascii", "op", f"write {name}.raw all", ".endc"]
    run_deck(folder, name, card, body)
    # the model's inner states sit near zero and may be slightly negative
    found = read_rawfile(folder / f"{name}.raw", signed=True)
    try:
        return numpy.array([found[f"v(part{index})"] for index in range(len(codes))])
    except KeyError as error:
        raise RecordError(f"{name}.raw lacks {error}") from None


def trim_parts(folder, corner, card, errors, shift_mv):
    """OFFSET code, TRIM codes and final die VREF of every part after the production trim on the model."""
    low, high = READ_CODES
    parts = len(errors)
    try:
        offset = offset_code(shift_mv)
    except TrimError as error:
        raise RecordError(str(error)) from None
    target = TARGET - shift_mv * 1e-3
    readings = model_reads(folder, f"{corner}_read", card, [low] * parts + [high] * parts,
                           numpy.concatenate([errors, errors]), offset)
    codes = []
    for index in range(parts):
        try:
            _, code = compute_code(low, readings[index], high, readings[parts + index], target)
        except TrimError as error:
            raise RecordError(f"{corner} part {index}: {error}") from None
        codes.append(code)
    final = model_reads(folder, f"{corner}_verify", card, codes, errors, offset)
    return offset, target, numpy.array(codes), final


def band_noise(folder, corner, card):
    """rms output noise (V) of the model from 0.1 to 10 Hz."""
    body = [f".temp {TESTER_TEMP}", f"vsupply avdd 0 dc {TESTER_SUPPLY} ac 1",
            "nmodel avdd 0 vref lizard_vref_fit code=32",
            ".control", "set filetype=ascii", f"noise v(vref) vsupply dec 100 {BAND[0]:g} {BAND[1]:g}",
            "setplot noise2", f"write {corner}_noise.raw onoise_total", ".endc"]
    run_deck(folder, f"{corner}_noise", card, body)
    found = read_rawfile(folder / f"{corner}_noise.raw")
    if "v(onoise_total)" not in found:
        raise RecordError(f"{corner}_noise.raw lacks onoise_total")
    return found["v(onoise_total)"]


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--run", default="build/signoff/lizard_vref", help="sign-off run folder")
    parser.add_argument("--budget", default="build/budget/budget.csv", help="the error budget's CSV")
    parser.add_argument("--parts", type=int, default=10000, help="virtual parts a corner and shift")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default="build/model_records")
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        sigma = budget_sigma_mv(args.budget)
        rows = []
        noise = {}
        for corner in CORNERS:
            card = read_card(Path(args.run) / "spec" / "model" / corner / "lizard_vref_fit.model")
            generator = numpy.random.default_rng([args.seed, CORNERS.index(corner)])
            mismatch = generator.normal(0.0, sigma * 1e-3, args.parts)
            # one draw of the package's random part for every part, scaled to each 3 sigma
            package = generator.normal(0.0, 1.0, args.parts)
            for shift in SHIFTS_MV:
                offset, target, codes, final = trim_parts(
                    out, f"{corner}_shift{shift:+.0f}".replace("+", "p").replace("-", "m"), card, mismatch, shift)
                error = final - target
                passed = numpy.abs(error) <= TOLERANCE
                ends = (codes == 0) | (codes == 63)
                row = {
                    "corner": corner, "shift_mv": shift, "offset_code": offset, "parts": args.parts,
                    "yield_pct": 100 * passed.mean(),
                    "at_range_end": int(ends.sum()),
                    "worst_error_mv": 1e3 * error[numpy.argmax(numpy.abs(error))],
                    "code_min": int(codes.min()), "code_max": int(codes.max()),
                }
                for spread in PACKAGE_RANDOM_3SIGMA_MV:
                    packaged = final + shift * 1e-3 + package * spread / 3 * 1e-3
                    row[f"packaged_{spread:.0f}mv_pct"] = 100 * (numpy.abs(packaged - TARGET) <= TOLERANCE).mean()
                rows.append(row)
            noise[corner] = band_noise(out, corner, card)
    except RecordError as error:
        print(f"model records failed: {error}", file=sys.stderr)
        return 1

    lines = [
        f"Model records from the model cards of {args.run} (spec/model/CORNER), "
        f"mismatch sigma {sigma:.3f} mV from {args.budget}, {args.parts} parts a case, seed {args.seed}",
        "",
        *ASSUMPTIONS,
        "",
        "| Corner | Package shift | OFFSET | Parts | Die within +-1.0 mV | Codes used | At a range end | Worst die error "
        + "".join(f"| Packaged within +-1.0 mV, random {spread:.0f} mV 3 sigma " for spread in PACKAGE_RANDOM_3SIGMA_MV)
        + "|",
        "|---|---|---|---|---|---|---|---|" + "---|" * len(PACKAGE_RANDOM_3SIGMA_MV),
    ]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['shift_mv']:+.0f} mV | {row['offset_code']} | {row['parts']} | "
                     f"{row['yield_pct']:.2f} % | {row['code_min']} to {row['code_max']} | {row['at_range_end']} | "
                     f"{row['worst_error_mv']:+.3f} mV "
                     + "".join(f"| {row[f'packaged_{spread:.0f}mv_pct']:.1f} % " for spread in PACKAGE_RANDOM_3SIGMA_MV)
                     + "|")
    lines += ["", f"| Corner | Output noise {BAND[0]:g} to {BAND[1]:g} Hz, rms | peak to peak ({PEAK_TO_PEAK} sigma) |",
              "|---|---|---|"]
    for corner in CORNERS:
        lines.append(f"| {corner} | {1e6 * noise[corner]:.2f} uV | {PEAK_TO_PEAK * 1e6 * noise[corner]:.1f} uV |")
    text = "\n".join(lines) + "\n"
    (out / "records.txt").write_text(text)
    with open(out / "trim_yield.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    with open(out / "band_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "noise_rms_uv"])
        for corner in CORNERS:
            writer.writerow([corner, f"{1e6 * noise[corner]:.4f}"])
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
