"""Runs one of the project's own decks at a corner, outside sign-off."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.bench_deck import write_spiceinit  # noqa: E402

CELLS = ("vref_core", "vref_bias", "vref_amp", "vref_out", "vref_startup", "vref_trim", "vref_trimdec", "vref_offset", "vref_offsetdec")

# process, supply, temperature, res/cap/hbt, as in signoff/corners.toml
CORNERS = {
    "tt": ("tt", 3.3, 27, "typ"),
    "slow": ("ss", 3.0, -20, "wcs"),
    "fast": ("ff", 3.6, 85, "bcs"),
}


def header(corner, seed=None, temp=None, vdd=None):
    process, supply, temperature, passive = CORNERS[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    suffix = "_mismatch" if seed is not None else ""
    passive_res = "res_typ" if passive == "typ" else f"res_{passive}"
    passive_cap = "cap_typ" if passive == "typ" else f"cap_{passive}"
    passive_hbt = "hbt_typ" if passive == "typ" else f"hbt_{passive}"
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {models}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {models}/cornerRES.lib {passive_res}{suffix}",
        f".lib {models}/cornerCAP.lib {passive_cap}{suffix}",
        f".lib {models}/cornerHBT.lib {passive_hbt}{suffix}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".option seed={seed if seed is not None else 1}",
        f".temp {temp if temp is not None else temperature}",
        f".param vdd={vdd if vdd is not None else supply}",
    ]
    lines += [f".include {ROOT / 'build' / 'netlist' / cell}.spice" for cell in CELLS]
    return "\n".join(lines) + "\n"


def run_command(args, folder):
    # a command bench, given the environment that sign-off gives it
    process, supply, temperature, passive = CORNERS[args.corner]
    (folder / "header.spice").write_text(header(args.corner, args.seed, args.temp, args.vdd).split(".include")[0])
    cells = "".join((ROOT / "build" / "netlist" / f"{cell}.spice").read_text() for cell in CELLS)
    (folder / "cells.spice").write_text(cells)
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=args.corner, SIGNOFF_PROCESS=process,
                       SIGNOFF_VDD=str(args.vdd if args.vdd is not None else supply),
                       SIGNOFF_TEMP=str(args.temp if args.temp is not None else temperature),
                       SIGNOFF_SEED="" if args.seed is None else str(args.seed))
    run = subprocess.run(args.command, shell=True, cwd=ROOT, env=environment)
    return run.returncode


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", help="a deck, or a name for the run folder with --command")
    parser.add_argument("--command", help="run this command bench instead of a deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--seed", type=int)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args()

    deck = Path(args.deck).resolve()
    folder = ROOT / "build" / "own" / f"{deck.stem}_{args.corner}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    write_spiceinit(folder)
    if args.command:
        return run_command(args, folder)
    with open(folder / ".spiceinit", "a") as spiceinit:
        spiceinit.write(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    (folder / "header.spice").write_text(header(args.corner, args.seed, args.temp, args.vdd))

    # the deck's first line is its title; the header follows it
    lines = deck.read_text().splitlines()
    text = "\n".join([lines[0], ".include header.spice", *lines[1:]]) + "\n"
    (folder / "deck.sp").write_text(text)

    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    for line in log.splitlines():
        if " = " in line and not line.startswith("OSDI"):
            print(line.strip())
    failed = run.returncode != 0 or "rror" in log
    if failed:
        print(f"{deck.name} at {args.corner}: ngspice failed, see {folder / 'run.log'}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
