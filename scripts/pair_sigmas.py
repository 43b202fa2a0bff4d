#!/usr/bin/env python3
"""Device mismatch sigmas from the pair benches in benches/pairs."""

import argparse
import concurrent.futures
import math
import os
import re
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PAIRS = ROOT / "benches" / "pairs"
DECKS = ["npn_pair.sp", "rppd_pair.sp", "mos_pair.sp"]

# npn13G2 forward emission coefficient (model nf)
NPN_NF = 1.018
TEMP_C = 27.0

# Core gain and the Q1 unit counts for the VREF estimate
CORE_GAIN = 8.1
Q1_COUNTS = [16, 32, 64]

RESULT_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)
ECHO_LINE = re.compile(r"^echo\s+(\w+)\s*=", re.MULTILINE)
PARAM_PAIR = re.compile(r"(\w+)=(\S+)")


def header_text(pdk, seed):
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    return (
        f".lib {models}/cornerMOSlv.lib mos_tt_mismatch\n"
        f".lib {models}/cornerMOShv.lib mos_tt_mismatch\n"
        f".lib {models}/cornerRES.lib res_typ_mismatch\n"
        f".lib {models}/cornerCAP.lib cap_typ_mismatch\n"
        f".lib {models}/cornerHBT.lib hbt_typ_mismatch\n"
        f".lib {models}/cornerDIO.lib dio_tt\n"
        f".include {models}/sg13g2_bondpad.lib\n"
        f".option seed={seed}\n"
        f".temp {TEMP_C:g}\n"
    )


def spiceinit_text(pdk):
    osdi = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    return "\n".join(lines) + "\n"


def run_one(deck, seed, folder, pdk):
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit_text(pdk))
    (folder / "header.spice").write_text(header_text(pdk, seed))
    text = (PAIRS / deck).read_text()
    (folder / deck).write_text(text)
    expected = ECHO_LINE.findall(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                              text=True, timeout=600)
    except subprocess.TimeoutExpired:
        return deck, seed, None, "timed out"
    found = {name: float(value) for name, value in RESULT_LINE.findall(done.stdout)}
    missing = [name for name in expected if name not in found or not math.isfinite(found[name])]
    if done.returncode != 0 or missing:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-15:])
        return deck, seed, None, f"exit {done.returncode}, missing {missing}\n{tail}"
    return deck, seed, found, ""


def deck_params(deck):
    params = {}
    for line in (PAIRS / deck).read_text().splitlines():
        if line.lower().startswith(".param"):
            params.update(PARAM_PAIR.findall(line))
    return params


def sigma(values):
    return statistics.stdev(values)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=20, help="run seeds 1 to this number")
    args = parser.parse_args()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    seeds = range(1, args.seeds + 1)

    results = {}
    failures = []
    with tempfile.TemporaryDirectory(prefix="pair_sigmas_") as scratch:
        jobs = [(deck, seed, Path(scratch) / Path(deck).stem / f"seed{seed}")
                for deck in DECKS for seed in seeds]
        # Two ngspice processes at most.
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            futures = [pool.submit(run_one, deck, seed, folder, pdk) for deck, seed, folder in jobs]
            for future in concurrent.futures.as_completed(futures):
                deck, seed, found, error = future.result()
                if error:
                    failures.append(f"{deck} seed {seed}: {error}")
                    continue
                for name, value in found.items():
                    results.setdefault(name, []).append(value)
    if failures:
        for failure in sorted(failures):
            print(failure, file=sys.stderr)
        return 1

    thermal_voltage = 8.617333e-5 * (TEMP_C + 273.15)
    mos = deck_params("mos_pair.sp")

    def mos_size(kind, index):
        letter = "p" if kind == "pmos" else "n"
        return f"W={mos[f'w{letter}{index}']} L={mos[f'l{letter}{index}']}"

    # name, device, size, quantity, scale to the printed unit, unit
    rows = []
    for count in (1, 8, 32):
        rows.append((f"npn_{count}_dvbe", "npn13G2", f"{count} unit{'s' if count > 1 else ''} a group",
                     "V_BE", 1e3, "mV"))
    rows += [
        ("rppd_core_rel", "rppd", "w=2u l=2u", "R", 100, "%"),
        ("rppd_ladder_rel", "rppd", "w=18u l=2u", "R", 100, "%"),
        ("rppd_narrow_rel", "rppd", "w=1u l=8u", "R", 100, "%"),
        ("rppd_degeneration_rel", "rppd", "20 kohm, 15 of w=2u l=10u", "R", 100, "%"),
    ]
    for kind, current in (("pmos", mos.get("ipmos", "")), ("nmos", mos.get("inmos", ""))):
        for index in (1, 2):
            rows.append((f"{kind}_{index}_dvg", f"sg13_hv_{kind}", mos_size(kind, index),
                         f"V_G at {current}A", 1e3, "mV"))
            rows.append((f"{kind}_{index}_di_rel", f"sg13_hv_{kind}", mos_size(kind, index),
                         "I_D at equal V_G", 100, "%"))

    print(f"Pair mismatch, 27 C, typical, mismatch libraries, seeds 1 to {args.seeds}")
    print()
    header = ("device", "size", "difference of", "sigma diff", "sigma instance", "unit Is spread")
    table = [header]
    unit_vbe_sigmas = []
    for name, device, size, quantity, scale, unit in rows:
        difference = sigma(results[name])
        instance = difference / math.sqrt(2)
        spread = ""
        if device == "npn13G2":
            count = int(name.split("_")[1])
            unit_vbe_sigmas.append(instance * math.sqrt(count))
            spread = f"{100 * instance * math.sqrt(count) / (NPN_NF * thermal_voltage):.2f} %"
        table.append((device, size, quantity, f"{difference * scale:.3f} {unit}",
                      f"{instance * scale:.3f} {unit}", spread))
    widths = [max(len(row[column]) for row in table) for column in range(len(header))]
    for position, row in enumerate(table):
        print("| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |")
        if position == 0:
            print("|" + "|".join("-" * (width + 2) for width in widths) + "|")

    # Pooled over the three group sizes; the area draw is the same in each.
    unit_vbe = math.sqrt(statistics.fmean(value ** 2 for value in unit_vbe_sigmas))
    print()
    print(f"npn13G2 unit V_BE sigma, pooled: {1e3 * unit_vbe:.3f} mV "
          f"(Is spread {100 * unit_vbe / (NPN_NF * thermal_voltage):.2f} % with nf = {NPN_NF})")
    print()
    print(f"npn term of VREF, 1.1 x unit sigma x sqrt((G+1.5)^2/N1 + (G+0.5)^2/(8 N1)), G = {CORE_GAIN}")
    print()
    print("| N1 | sigma VREF | 3 sigma VREF |")
    print("|----|------------|--------------|")
    for count in Q1_COUNTS:
        spread = 1.1 * unit_vbe * math.sqrt((CORE_GAIN + 1.5) ** 2 / count
                                            + (CORE_GAIN + 0.5) ** 2 / (8 * count))
        print(f"| {count:<2} | {1e3 * spread:.2f} mV    | {3e3 * spread:.2f} mV     |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
