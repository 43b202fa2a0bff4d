#!/usr/bin/env python3
"""The project's own extraction of a drawn cell, made from signoff's.

signoff's extracted netlist keeps the shorted dummy npn13G2 units and writes
every npn13G2 with nx only, so the kit's default selft=1 comes back. Both slow
every operating point into gmin stepping. This drops each npn13G2 whose
terminals all sit on the ground net, gives every other one selft=0, as the
schematic does, and keeps every other line (all of Magic's capacitance) as it
is.
"""

import argparse
import re
import sys
from pathlib import Path

MODEL = "npn13g2"
# collector, base, emitter, substrate
NPN_TERMINALS = 4
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)[a-z]*$", re.IGNORECASE)


class ExtractError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ExtractError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def logical_lines(text):
    """SPICE lines with their '+' continuations joined, as (line number, text)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise ExtractError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def npn_line(tokens, ground):
    """None for a shorted dummy, else the device with selft=0."""
    words = [token for token in tokens if "=" not in token]
    parameters = [token for token in tokens if "=" in token]
    if len(words) != NPN_TERMINALS + 2:
        raise ExtractError(f"{tokens[0]}: an npn13G2 needs {NPN_TERMINALS} terminals, found {len(words) - 2}")
    terminals = words[1:-1]
    if all(node.lower() == ground.lower() for node in terminals):
        return None
    parameters = [token for token in parameters if token.split("=")[0].lower() != "selft"]
    return " ".join(words + parameters + ["selft=0"])


def convert(text, cell, ground="AVSS"):
    """Return (netlist, figures) for the own extraction of one subcircuit."""
    if not text.strip():
        raise ExtractError("empty netlist")
    out = []
    figures = {"npn_kept": 0, "npn_dropped": 0, "capacitors": 0, "capacitance_f": 0.0}
    inside = False
    seen = False
    ports = []
    for number, line in logical_lines(text):
        tokens = line.split()
        if not tokens or line.startswith("*"):
            out.append(line)
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if inside:
                raise ExtractError(f"line {number}: .subckt inside .subckt")
            if len(tokens) < 2 or tokens[1] != cell:
                raise ExtractError(f"line {number}: subcircuit {' '.join(tokens[1:2]) or '(no name)'}, not {cell}")
            if seen:
                raise ExtractError(f"line {number}: {cell} defined twice")
            inside = seen = True
            ports = tokens[2:]
            out.append(line)
            continue
        if keyword == ".ends":
            if not inside:
                raise ExtractError(f"line {number}: .ends with no .subckt")
            inside = False
            out.append(line)
            continue
        if keyword.startswith("."):
            out.append(line)
            continue
        if not inside:
            raise ExtractError(f"line {number}: device outside the subcircuit: {tokens[0]}")
        if keyword.startswith("x") and len(tokens) > 1 and MODEL in (token.lower() for token in tokens if "=" not in token):
            if [token for token in tokens if "=" not in token][-1].lower() != MODEL:
                raise ExtractError(f"line {number}: {tokens[0]}: npn13G2 is not the last word before the parameters")
            device = npn_line(tokens, ground)
            if device is None:
                figures["npn_dropped"] += 1
            else:
                figures["npn_kept"] += 1
                out.append(device)
            continue
        if keyword.startswith("c"):
            if len(tokens) < 4:
                raise ExtractError(f"line {number}: capacitor {tokens[0]} without two nodes and a value")
            figures["capacitors"] += 1
            figures["capacitance_f"] += spice_number(tokens[3])
        out.append(line)

    if not seen:
        raise ExtractError(f"no subcircuit {cell}")
    if inside:
        raise ExtractError(f"{cell} has no .ends")
    if ground not in ports:
        raise ExtractError(f"{cell} has no port {ground}")
    if figures["npn_kept"] == 0:
        raise ExtractError(f"{cell} has no npn13G2 left to simulate")
    return "\n".join(out) + "\n", figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path, help="signoff's extracted netlist (build/extracted/CELL.spice)")
    parser.add_argument("target", type=Path, help="where to write the own extraction")
    parser.add_argument("--cell", help="subcircuit (default: the source file's name)")
    parser.add_argument("--ground", default="AVSS", help="the net that dummies are shorted to")
    arguments = parser.parse_args()

    cell = arguments.cell or arguments.source.stem
    try:
        text = arguments.source.read_text()
        netlist, figures = convert(text, cell, arguments.ground)
    except (OSError, UnicodeDecodeError, ExtractError) as error:
        print(f"{arguments.source}: {error}", file=sys.stderr)
        return 1

    header = (f"* {cell}: own extraction, generated by scripts/own_extract.py from {arguments.source}\n"
              f"* shorted npn13G2 dummies dropped: {figures['npn_dropped']}; npn13G2 given selft=0: {figures['npn_kept']}\n")
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text(header + netlist)
    print(f"{arguments.target}: {figures['npn_kept']} npn13G2 kept with selft=0, {figures['npn_dropped']} shorted dropped, "
          f"{figures['capacitors']} capacitors, {figures['capacitance_f'] * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
