"""Noise bench, after each run: each block's share of the output noise at 1 kHz, and within
each block the share of each device group.

Sign-off simulates vref_core and vref_amp from their extracted netlists, where devices are
X0, X1, ... on anonymous nets, so their groups come from each device's model and the nets of
its terminals, by the same rules for the schematic and the extracted form. Every other block
groups its devices by instance name.
"""

import dataclasses
import math
import os
import re
import sys
from pathlib import Path

RAW_NAME = "noise_contributions.raw"
TOTAL = "onoise_spectrum"
PREFIX = "onoise_"

# signoff writes the netlist that it simulated beside the raw file
CELLS_NAME = "cells.spice"
TOP_CELL = "lizard_vref"
TOP_FILE = Path(__file__).resolve().parents[1] / "cells" / "lizard_vref.spice"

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


# Kit devices: the names of their subcircuit's pins, in order. A body pin takes no part in
# the dummy rule, since a dummy's body sits on its well or substrate like any other device's.
KIT_PINS = {
    "npn13g2": ("collector", "base", "emitter", "body"),
    "rppd": ("end", "end", "body"),
    "rsil": ("end", "end", "body"),
    "rhigh": ("end", "end", "body"),
    "sg13_hv_nmos": ("drain", "gate", "source", "body"),
    "sg13_hv_pmos": ("drain", "gate", "source", "body"),
    "sg13_lv_nmos": ("drain", "gate", "source", "body"),
    "sg13_lv_pmos": ("drain", "gate", "source", "body"),
    "cap_cmim": ("end", "end"),
}
NMOS = ("sg13_hv_nmos", "sg13_lv_nmos")
PMOS = ("sg13_hv_pmos", "sg13_lv_pmos")

# the elements that an extraction adds for its wiring: Rw, Rtie, Rlabel, Rfloat, Cw
WIRING = "wiring"
DUMMIES = "dummies"

# The 1/f sources by name. PSP writes its own '_flicker' twice, the first always 0, and a
# table keeps the first of a repeated name, so a PSP device's 1/f is its total less every
# other source.
FLICKER_SOURCES = ("body 1/f noise", "1overf", "1overfbe", "1overfbep")
PSP_FLICKER = "flicker"


@dataclasses.dataclass(frozen=True)
class Device:
    """One element of a subcircuit; names, model and nets in lower case, as ngspice writes them."""

    name: str
    model: str
    nets: tuple

    def pins(self):
        """{pin name: nets}, for a kit device."""
        names = KIT_PINS.get(self.model)
        if names is None or len(names) != len(self.nets):
            raise NoiseReadError(f"{self.name}: {len(self.nets)} terminals on {self.model}, whose pins are {names}")
        found = {}
        for name, net in zip(names, self.nets):
            found.setdefault(name, []).append(net)
        return found

    def ends(self):
        """The nets of every terminal but the body."""
        if self.model in ("r", "c", "l"):
            return tuple(self.nets)
        return tuple(net for pin, nets in self.pins().items() if pin != "body" for net in nets)


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: tuple
    devices: dict


def logical_lines(text):
    """SPICE lines with their '+' continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NoiseReadError("a continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element(line):
    """A Device from one element line: two nets for R, C and L, else every word between
    the name and the model."""
    words = [word.lower() for word in line.split() if "=" not in word and word.lower() != "params:"]
    name = words[0]
    if name[0] in "rcl":
        if len(words) < 3:
            raise NoiseReadError(f"unreadable element {line!r}")
        return Device(name, name[0], tuple(words[1:3]))
    if len(words) < 3:
        raise NoiseReadError(f"unreadable element {line!r}")
    return Device(name, words[-1], tuple(words[1:-1]))


def read_cells(text):
    """{subcircuit name: Subcircuit} of a netlist, names in lower case."""
    cells = {}
    inside = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise NoiseReadError(f".subckt {words[1:2]} inside .subckt {inside.name}")
            if len(words) < 2:
                raise NoiseReadError("a .subckt without a name")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word.lower())
            inside = Subcircuit(words[1].lower(), tuple(ports), {})
        elif keyword == ".ends":
            if inside is None:
                raise NoiseReadError(".ends outside a .subckt")
            cells[inside.name] = inside
            inside = None
        elif inside is not None and not keyword.startswith("."):
            device = element(line)
            if device.name in inside.devices:
                raise NoiseReadError(f"{inside.name}: {device.name} twice")
            inside.devices[device.name] = device
    if inside is not None:
        raise NoiseReadError(f".subckt {inside.name} without .ends")
    return cells


def chain(devices, start, ports, stop=()):
    """The devices reached from net start through nets that are neither ports nor in stop."""
    found, seen, nets = [], {start}, [start]
    while nets:
        net = nets.pop()
        for device in devices:
            if device in found or net not in device.ends():
                continue
            found.append(device)
            for other in device.ends():
                if other not in seen and other not in ports and other not in stop:
                    seen.add(other)
                    nets.append(other)
    return found


def port(cell, name):
    if name not in cell.ports:
        raise NoiseReadError(f"{cell.name} has no port {name.upper()}")
    return name


def common_groups(cell):
    """Wiring and dummies, and the devices left for the cell's own rules."""
    groups, left = {}, []
    for device in cell.devices.values():
        if device.model in ("r", "c"):
            groups[device.name] = WIRING
        elif device.model in KIT_PINS and len(set(device.ends())) == 1:
            groups[device.name] = DUMMIES
        else:
            left.append(device)
    return groups, left


def finish(cell, groups, left, named):
    """Fail on any device that no rule claims, or any named group that claims none."""
    unclaimed = [device.name for device in left if device.name not in groups]
    if unclaimed:
        raise NoiseReadError(f"{cell.name}: no rule claims {', '.join(unclaimed)}")
    empty = [name for name in named if name not in groups.values()]
    if empty:
        raise NoiseReadError(f"{cell.name}: no device found for {', '.join(empty)}")
    return groups


CORE_GROUPS = ("R1", "R2A", "RSIL", "Q1", "Q2", "Q3")
AMP_GROUPS = ("MB1", "MB2", "RS1", "RS2", "MC1", "MC2", "MM1", "MM2", "CC")


def core_groups(cell):
    """vref_core: R1 in Q2's emitter, R2A from E to RSIL, RSIL, Q1, Q2, Q3."""
    groups, left = common_groups(cell)
    collectors = {port(cell, "c1"): "Q1", port(cell, "c2"): "Q2", port(cell, "c3"): "Q3"}
    for device in left:
        if device.model == "npn13g2" and device.pins()["collector"][0] in collectors:
            groups[device.name] = collectors[device.pins()["collector"][0]]
        elif device.model == "rsil":
            groups[device.name] = "RSIL"
    emitters = {device.pins()["emitter"][0] for device in left if groups.get(device.name) == "Q2"}
    if len(emitters) != 1 or emitters & set(cell.ports):
        raise NoiseReadError(f"{cell.name}: Q2's emitters on {sorted(emitters)}, not one inner net")
    resistors = [device for device in left if device.model == "rppd"]
    for device in chain(resistors, emitters.pop(), cell.ports):
        groups[device.name] = "R1"
    # R2A runs from port E to the rsil chain
    rsil = {net for device in left if groups.get(device.name) == "RSIL" for net in device.ends()}
    free = [device for device in resistors if device.name not in groups]
    reached = False
    for device in chain(free, port(cell, "e"), cell.ports, rsil):
        groups[device.name] = "R2A"
        reached |= bool(rsil & set(device.ends()))
    if not reached:
        raise NoiseReadError(f"{cell.name}: the rppd chain from E does not reach the rsil chain")
    return finish(cell, groups, left, CORE_GROUPS)


def side(device, pins, nets):
    """'1' or '2' by which of the two nets one of the pins sits on."""
    found = {nets[net] for pin in pins for net in device.pins()[pin] if net in nets}
    if len(found) != 1:
        raise NoiseReadError(f"{device.name}: on {sorted(found)} of {sorted(nets)}")
    return found.pop()


def amp_groups(cell):
    """vref_amp: MB1/MB2, RS1/RS2, MC1/MC2, MM1/MM2, CC."""
    groups, left = common_groups(cell)
    folds = {port(cell, "f1"): "1", port(cell, "f2"): "2"}
    gates = {port(cell, "ibp"): "MB", port(cell, "vcp"): "MC"}
    diffusion = ("drain", "source")
    for device in left:
        if device.model in PMOS and device.pins()["gate"][0] in gates:
            groups[device.name] = gates[device.pins()["gate"][0]] + side(device, diffusion, folds)
        elif device.model == "cap_cmim":
            groups[device.name] = "CC"
    # the mirror's diode: an nmos whose gate is one of its own diffusions
    mirror = [device for device in left if device.model in NMOS]
    diodes = {device.pins()["gate"][0] for device in mirror
              if device.pins()["gate"][0] in device.pins()["drain"] + device.pins()["source"]}
    if len(diodes) != 1:
        raise NoiseReadError(f"{cell.name}: diode-connected nmos on {sorted(diodes)}, not one net")
    diode = diodes.pop()
    outputs = {port(cell, "eao"): "1", diode: "2"}
    for device in mirror:
        if device.pins()["gate"][0] == diode:
            groups[device.name] = "MM" + side(device, diffusion, outputs)
    # RS: the rppd chains from each MB's source to AVDD
    resistors = [device for device in left if device.model == "rppd"]
    for number in ("1", "2"):
        sources = {net for device in left if groups.get(device.name) == "MB" + number
                   for net in device.pins()["drain"] + device.pins()["source"] if net not in folds}
        if len(sources) != 1:
            raise NoiseReadError(f"{cell.name}: MB{number}'s sources on {sorted(sources)}, not one net")
        found = chain(resistors, sources.pop(), cell.ports)
        if not any(port(cell, "avdd") in device.ends() for device in found):
            raise NoiseReadError(f"{cell.name}: the rppd chain from MB{number}'s source does not reach AVDD")
        for device in found:
            groups[device.name] = "RS" + number
    return finish(cell, groups, left, AMP_GROUPS)


# Cells whose devices are grouped by rules, for their extracted form, and the groups that
# each form prints, so that the schematic's lines match the extraction's.
RULES = {
    "vref_core": (core_groups, (*CORE_GROUPS, DUMMIES, WIRING)),
    "vref_amp": (amp_groups, (*AMP_GROUPS, DUMMIES, WIRING)),
}


def name_group(name):
    """The instance name less its leading X and its numbers: xrt[2] -> RT.

    The generated trim schematics number their units in the name (xr12, xmswitch12), not
    as a bus, so every number goes; a name of a number only is an extraction's.
    """
    word = re.sub(r"\[\d+\]", "", name)
    word = re.sub(r"\d+", "", word[1:] if word[:1] == "x" else word)
    if not word.strip("_"):
        raise NoiseReadError(f"{name} says nothing of its device: its cell needs rules, as vref_core has")
    return word.upper()


def device_sources(table, totals):
    """{device: {source: V/rtHz}}: each source under the device whose name leads its own."""
    sources = {device: {} for device in totals}
    for name, value in table.items():
        if name in totals or not name.startswith(PREFIX) or name == TOTAL:
            continue
        parts = name.split("_")
        leads = ("_".join(parts[:cut]) for cut in range(1, len(parts)))
        device = next((lead for lead in leads if lead in totals), None)
        if device is not None:
            sources[device][name[len(device) + 1 :]] = value
    return sources


def flicker_power(device, total, sources):
    """The 1/f part of a device's power at the analysis frequency."""
    power = total**2
    if PSP_FLICKER in sources:
        rest = power - sum(value**2 for name, value in sources.items() if name != PSP_FLICKER)
        if rest < -SUM_TOLERANCE * power:
            raise NoiseReadError(f"{device}: its sources add up to more than its total")
        return max(rest, 0.0)
    if not any(name in FLICKER_SOURCES for name in sources):
        raise NoiseReadError(f"{device}: no 1/f source known among {sorted(sources)}")
    summed = sum(value**2 for value in sources.values())
    if power > 0 and abs(summed / power - 1) > SUM_TOLERANCE:
        raise NoiseReadError(f"{device}: its sources add up to {math.sqrt(summed):.4g} V/rtHz against {total:.4g}")
    return sum(value**2 for name, value in sources.items() if name in FLICKER_SOURCES)


def top_cell(cells):
    """The top level's subcircuit: from the simulated netlist, else the project's own file."""
    if TOP_CELL in cells:
        return cells[TOP_CELL]
    try:
        own = read_cells(TOP_FILE.read_text())
    except OSError as error:
        raise NoiseReadError(f"no {TOP_CELL} in the netlist, and {error}") from None
    if TOP_CELL not in own:
        raise NoiseReadError(f"no {TOP_CELL} in the netlist nor in {TOP_FILE}")
    return own[TOP_CELL]


@dataclasses.dataclass
class Block:
    cell: str
    groups: dict
    names: tuple


def block_groups(cells):
    """{block instance: Block} for every block of the top level: its cell, {device: group}
    and the names of its groups."""
    blocks = {}
    for instance in top_cell(cells).devices.values():
        if instance.model not in cells:
            raise NoiseReadError(f"{instance.name}: no subcircuit {instance.model} in the netlist")
        cell = cells[instance.model]
        if cell.name in RULES:
            rule, names = RULES[cell.name]
            groups = rule(cell)
        else:
            groups = {name: name_group(name) for name in cell.devices}
            names = tuple(sorted(set(groups.values())))
        blocks[instance.name] = Block(cell.name, groups, names)
    return blocks


def device_of(device):
    """The device's instance within its block, or within the bench."""
    path = device[len(PREFIX) :].split(".")
    if block_of(device) == BENCH_BLOCK:
        return path[2] if len(path) > 2 and path[1] == "xbench" else path[1]
    if len(path) < 5:
        raise NoiseReadError(f"{device} is in no block")
    return path[4]


def group_shares(table, blocks):
    """{block: {group: (V/rtHz, 1/f part of its power)}}, after checking that each block's
    groups add up to the block. The bench's own parts group by name."""
    totals = device_totals(table)
    sources = device_sources(table, totals)
    power = {block: dict.fromkeys(found.names, 0.0) for block, found in blocks.items()}
    flicker = {block: dict.fromkeys(found.names, 0.0) for block, found in blocks.items()}
    for device, density in totals.items():
        block, instance = block_of(device), device_of(device)
        if block == BENCH_BLOCK:
            group = name_group(instance)
        elif block not in blocks:
            raise NoiseReadError(f"{device}: no block {block} in {TOP_CELL}")
        elif instance not in blocks[block].groups:
            raise NoiseReadError(f"{device}: no {instance} in {blocks[block].cell}")
        else:
            group = blocks[block].groups[instance]
        for sums, value in ((power, density**2), (flicker, flicker_power(device, density, sources[device]))):
            found = sums.setdefault(block, {})
            found[group] = found.get(group, 0.0) + value

    shares, _ = block_shares(table)
    for block, density in shares.items():
        summed = sum(power[block].values())
        if abs(summed - density**2) > SUM_TOLERANCE * density**2:
            raise NoiseReadError(f"{block}'s groups add up to {math.sqrt(summed):.4g} V/rtHz against {density:.4g}")
    return {block: {group: (math.sqrt(value), flicker[block][group] / value if value > 0 else 0.0)
                    for group, value in groups.items()}
            for block, groups in power.items()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = read_raw((folder / RAW_NAME).read_text())
        shares, total = block_shares(table)
    except (OSError, ValueError, NoiseReadError) as error:
        print(f"noise shares: {error}", file=sys.stderr)
        return 1

    print(f"noise shares at 1 kHz, of {1e9 * total:.1f} nV/rtHz in all:")
    for block, density in sorted(shares.items(), key=lambda item: -item[1]):
        print(f"  {block:8s} {1e9 * density:7.1f} nV/rtHz  {100 * (density / total) ** 2:5.1f} % of the power")

    try:
        blocks = block_groups(read_cells((folder / CELLS_NAME).read_text()))
        groups = group_shares(table, blocks)
    except (OSError, ValueError, NoiseReadError) as error:
        print(f"noise shares by device: {error}", file=sys.stderr)
        return 1

    print("device groups within each block, with the 1/f part of each group's power:")
    for block, density in sorted(shares.items(), key=lambda item: -item[1]):
        cell = blocks[block].cell if block in blocks else "the bench's own parts"
        print(f"  {block} ({cell}), {1e9 * density:.1f} nV/rtHz")
        for group, (value, fraction) in sorted(groups[block].items(), key=lambda item: (-item[1][0], item[0])):
            part = 100 * (value / density) ** 2 if density > 0 else 0.0
            print(f"    {group:14s} {1e9 * value:7.1f} nV/rtHz  {part:5.1f} % of the block  {100 * fraction:5.1f} % 1/f")
    return 0


if __name__ == "__main__":
    sys.exit(main())
