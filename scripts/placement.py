#!/usr/bin/env python3
"""Centroids of the matched device groups of a drawn leaf, read from its GDS.

The units come from what is drawn: every instance of the kit's npn13G2 cell,
every instance of a generated MOS cell, and every poly resistor body
(PolyRes): rppd, or rsil where RES covers the body. Each unit's terminals are
traced through the conductors (GatPoly, Cont, Metal1 to TopMetal1 and their
vias) to the nets that the top cell's labels name:

- npn13G2: C, B and E where the kit cell's own text (TEXT, 63/0) puts them;
- MOS: the gate poly, and each Metal1 strip over Activ (source or drain);
- rppd and rsil: the GatPoly head at each end of the body.

A unit whose terminals all sit on one net is a dummy. The groups follow from
the nets that the terminals reach, named by the top cell's labels, as each
leaf's rules below state. Every other unit must fall in exactly one group.

Each group's centroid (the mean of its units' positions: an npn13G2's
emitter, a MOS unit's gate, a resistor body's centre) is compared with the
centre of its frame: the array (every unit of the kind in the leaf, dummies
included) or the row (those at the group's own height), taken as the midpoint
of the outermost units.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.gds import GdsError, load_top  # noqa: E402

# um: two steps of the 5 nm grid. The smallest slip in the core, one Q2 unit
# exchanged with its Q1 neighbour, moves Q2's centroid by 6.3 um / 256 = 25 nm.
TOLERANCE_UM = 0.01

# IHP SG13G2 layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
POLYRES = (128, 0)
# rsil's body is PolyRes under RES, with no pSD
RES = (24, 0)
KIT_TEXT = (63, 0)
CONTACT = (6, 0)
# conductors from the bottom up, each with the cut to the next
STACK = [
    ("gatpoly", GATPOLY, "cont", CONTACT),
    ("metal1", (8, 0), "via1", (19, 0)),
    ("metal2", (10, 0), "via2", (29, 0)),
    ("metal3", (30, 0), "via3", (49, 0)),
    ("metal4", (50, 0), "via4", (66, 0)),
    ("metal5", (67, 0), "topvia1", (125, 0)),
    ("topmetal1", (126, 0), None, None),
]
LABEL_DATATYPE = 25
METALS = [name for name, _, _, _ in STACK if name.startswith(("metal", "topmetal"))]

NPN_CELL = "npn13G2"
NPN_TERMINALS = ("C", "B", "E")
MOS_CELL = re.compile(r"^sg13_(hv|lv)_[np]mos")


class PlacementError(Exception):
    pass


@dataclass(eq=False)
class Unit:
    kind: str  # npn, mos, resistor (rppd) or rsil
    x: float  # um
    y: float
    terminals: dict  # name to net id; a MOS unit has gate, sd0, sd1
    group: str = ""

    @property
    def nets(self):
        return set(self.terminals.values())

    @property
    def dummy(self):
        return len(self.nets) == 1

    def sd(self):
        return {net for name, net in self.terminals.items() if name.startswith("sd")}

    def where(self):
        return f"{self.kind} unit at ({self.x:.3f}, {self.y:.3f}) um"


@dataclass
class Leaf:
    """Units of one drawn cell and the names of its labelled nets."""

    name: str
    units: list
    ports: dict  # label to net id
    groups: dict = field(default_factory=dict)  # group name to its units

    def port(self, label):
        if label not in self.ports:
            raise PlacementError(f"{self.name}: no label {label} in the top cell")
        return self.ports[label]

    def net_name(self, net):
        names = [label for label, found in self.ports.items() if found == net]
        return names[0] if names else f"net {net}"


# ---------------------------------------------------------------------------
# reading the GDS
# ---------------------------------------------------------------------------

def _layer(layout, spec):
    return layout.layer(spec[0], spec[1])


def _inside_point(polygon):
    """A point inside a polygon (dbu): its box's centre, which a device's rectangles hold."""
    centre = polygon.bbox().center()
    if not polygon.inside(centre):
        raise PlacementError(f"no point inside the shape at {polygon.bbox()} to trace from")
    return centre


def _text_point(shape):
    """A text's position as a point: text_pos is a vector, which a transformation does not move."""
    return db.Point(shape.text_pos.x, shape.text_pos.y)


def _device_instances(layout, cell, trans, found):
    """Instances of device cells under `cell`, with their transformations to the top."""
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        for each in instance.cell_inst.each_cplx_trans():
            placed = trans * each
            if child.name == NPN_CELL:
                found.append(("npn", child, placed))
            elif MOS_CELL.match(child.name):
                found.append(("mos", child, placed))
            else:
                _device_instances(layout, child, placed, found)


def read_leaf(path):
    """Units, terminal nets and port labels of the one top cell in a GDS file."""
    path = Path(path)
    try:
        layout, top = load_top(path)
    except GdsError as error:
        raise PlacementError(f"{path}: {error} (make layout builds it)") from None
    dbu = layout.dbu

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for name, conductor, cut_name, cut in STACK:
        regions[name] = extractor.make_layer(_layer(layout, conductor), name)
        extractor.connect(regions[name])
        if cut_name:
            regions[cut_name] = extractor.make_layer(_layer(layout, cut), cut_name)
            extractor.connect(regions[cut_name])
    for (lower, _, cut, _), (upper, _, _, _) in zip(STACK, STACK[1:]):
        extractor.connect(regions[lower], regions[cut])
        extractor.connect(regions[cut], regions[upper])
    extractor.extract_netlist()

    def probe(layer_names, point):
        """Net id of the first listed conductor found at a point (dbu), else None."""
        for name in layer_names:
            net = extractor.probe_net(regions[name], point)
            if net is not None:
                return net.cluster_id
        return None

    # port labels: texts of the top cell on a conductor's label datatype
    ports = {}
    for name, conductor, _, _ in STACK:
        if name == "gatpoly":
            continue
        text_layer = layout.find_layer(conductor[0], LABEL_DATATYPE)
        if text_layer is None:
            continue
        for shape in top.shapes(text_layer).each():
            if not shape.is_text():
                continue
            label = shape.text_string
            net = probe([name], _text_point(shape))
            if net is None:
                raise PlacementError(f"{path}: label {label} lies on no {name}")
            if label in ports and ports[label] != net:
                raise PlacementError(f"{path}: label {label} names two nets")
            ports[label] = net
    if not ports:
        raise PlacementError(f"{path}: the top cell has no port labels")
    named = {}
    for label, net in ports.items():
        if net in named:
            raise PlacementError(f"{path}: labels {named[net]} and {label} are one net")
        named[net] = label

    units = []
    devices = []
    _device_instances(layout, top, db.ICplxTrans(), devices)
    text_layer = layout.find_layer(*KIT_TEXT)
    for kind, cell, trans in devices:
        if kind == "npn":
            terminals = {}
            points = {}
            if text_layer is not None:
                for shapes in cell.begin_shapes_rec(text_layer).each():
                    shape = shapes.shape()
                    if shape.is_text() and shape.text_string in NPN_TERMINALS:
                        point = (trans * shapes.trans()) * _text_point(shape)
                        points[shape.text_string] = point
                        terminals[shape.text_string] = probe(METALS, point)
            missing = [name for name in NPN_TERMINALS if terminals.get(name) is None]
            if missing:
                where = trans * db.Point(0, 0)
                raise PlacementError(f"{path}: npn13G2 at {where.x * dbu:.3f}, {where.y * dbu:.3f} um: "
                                     f"terminal {', '.join(missing)} reaches no conductor")
            emitter = points["E"]
            units.append(Unit("npn", emitter.x * dbu, emitter.y * dbu, terminals))
        else:
            gates = db.Region(cell.begin_shapes_rec(_layer(layout, GATPOLY))).merged()
            active = db.Region(cell.begin_shapes_rec(_layer(layout, ACTIV)))
            strips = db.Region(cell.begin_shapes_rec(_layer(layout, STACK[1][1]))).merged()
            strips = strips.interacting(active).not_interacting(gates)
            if gates.count() != 1 or strips.count() != 2:
                raise PlacementError(f"{path}: MOS cell {cell.name}: {gates.count()} gates and {strips.count()} "
                                     "source or drain strips; one finger with two strips is read")
            gate = list(gates.each())[0].transformed(trans)
            terminals = {"gate": probe(["gatpoly"], _inside_point(gate))}
            for index, strip in enumerate(strips.each()):
                terminals[f"sd{index}"] = probe(["metal1"], _inside_point(strip.transformed(trans)))
            centre = gate.bbox().center()
            if any(net is None for net in terminals.values()):
                raise PlacementError(f"{path}: MOS unit at {centre.x * dbu:.3f}, {centre.y * dbu:.3f} um: "
                                     "a terminal reaches no conductor")
            units.append(Unit("mos", centre.x * dbu, centre.y * dbu, terminals))

    heads = db.Region(top.begin_shapes_rec(_layer(layout, GATPOLY))).merged()
    rsil_marker = db.Region(top.begin_shapes_rec(_layer(layout, RES))).merged()
    for body in db.Region(top.begin_shapes_rec(_layer(layout, POLYRES))).merged().each():
        kind = "rsil" if rsil_marker.interacting(db.Region(body)).count() else "resistor"
        model = "rsil" if kind == "rsil" else "rppd"
        ends = heads.interacting(db.Region(body).sized(1))
        centre = body.bbox().center()
        where = f"{centre.x * dbu:.3f}, {centre.y * dbu:.3f} um"
        if ends.count() != 2:
            raise PlacementError(f"{path}: {model} body at {where}: {ends.count()} heads, not two")
        terminals = {f"head{index}": probe(["gatpoly"], _inside_point(head)) for index, head in enumerate(ends.each())}
        units.append(Unit(kind, centre.x * dbu, centre.y * dbu, terminals))

    if not units:
        raise PlacementError(f"{path}: no device units found")
    return Leaf(top.name, units, ports)


# ---------------------------------------------------------------------------
# groups
# ---------------------------------------------------------------------------

def port(label):
    return lambda leaf: leaf.port(label)


def npn(collector):
    """npn13G2 units whose collector reaches a net."""
    def select(leaf, units):
        net = collector(leaf)
        return [unit for unit in units if unit.kind == "npn" and unit.terminals["C"] == net]
    return select


def mos(gate, sd):
    """MOS units with this gate net and these source and drain nets."""
    def select(leaf, units):
        gate_net = gate(leaf)
        sd_nets = {each(leaf) for each in sd}
        return [unit for unit in units
                if unit.kind == "mos" and unit.terminals["gate"] == gate_net and unit.sd() == sd_nets]
    return select


RESISTORS = ("resistor", "rsil")


def chain(start, end, kind="resistor"):
    """Resistor units of one kind in series from one net to another, through nets that no other device
    reaches. The chain may hold units of either kind, and units in parallel (all from one net to one
    other) as one step; those of the kind asked for are returned."""
    def select(leaf, units):
        here, goal = start(leaf), end(leaf)
        resistors = [unit for unit in units if unit.kind in RESISTORS and not unit.dummy]
        path = []
        while here != goal:
            steps = [unit for unit in resistors if here in unit.nets and unit not in path]
            after = {net for unit in steps for net in unit.nets - {here}}
            if len(after) != 1:
                raise PlacementError(f"{leaf.name}: the resistor chain from {leaf.net_name(start(leaf))} "
                                     f"to {leaf.net_name(goal)} {'ends' if not steps else 'branches'} "
                                     f"at {leaf.net_name(here)}")
            path.extend(steps)
            (here,) = after
        if not path:
            raise PlacementError(f"{leaf.name}: the resistor chain starts at its end")
        return [unit for unit in path if unit.kind == kind]
    return select


@dataclass
class Rule:
    group: str
    kind: str
    frame: str  # array or row
    select: object  # (leaf, units) -> units
    units: int  # as drawn; a different count fails


CORE = [
    Rule("Q1", "npn", "array", npn(port("C1")), 32),
    Rule("Q2", "npn", "array", npn(port("C2")), 256),
    Rule("Q3", "npn", "array", npn(port("C3")), 8),
    # R1 runs from Q2's emitters (E2) to E; from PT, the rsil segment runs
    # to RS, R2a's tail unit R2T to net R2T and its series units to E
    Rule("R1", "resistor", "row", chain(port("E2"), port("E")), 9),
    Rule("R2a", "resistor", "row", chain(port("PT"), port("E")), 22),
    Rule("RSIL", "rsil", "row", chain(port("PT"), port("E"), "rsil"), 12),
]

# DM, S1 and S2 are inner nets, labelled in the layout for this measure
AMP = [
    Rule("MB1", "mos", "row", mos(port("IBP"), [port("F1"), port("S1")]), 8),
    Rule("MB2", "mos", "row", mos(port("IBP"), [port("F2"), port("S2")]), 8),
    Rule("MC1", "mos", "row", mos(port("VCP"), [port("F1"), port("EAO")]), 4),
    Rule("MC2", "mos", "row", mos(port("VCP"), [port("F2"), port("DM")]), 4),
    Rule("MM1", "mos", "row", mos(port("DM"), [port("EAO"), port("AVSS")]), 4),
    Rule("MM2", "mos", "row", mos(port("DM"), [port("DM"), port("AVSS")]), 4),
    Rule("RS1", "resistor", "row", chain(port("S1"), port("AVDD")), 6),
    Rule("RS2", "resistor", "row", chain(port("S2"), port("AVDD")), 6),
]

RULES = {"vref_core": CORE, "vref_amp": AMP}


def find_groups(leaf, rules):
    """Sort the leaf's units into the rules' groups; every unit that is no dummy must fall in one."""
    leaf.groups = {}
    active = [unit for unit in leaf.units if not unit.dummy]
    for rule in rules:
        found = rule.select(leaf, active)
        if not found:
            raise PlacementError(f"{leaf.name}: no unit of {rule.group}")
        for unit in found:
            if unit.group:
                raise PlacementError(f"{leaf.name}: {unit.where()} is in {unit.group} and {rule.group}")
            unit.group = rule.group
        if len(found) != rule.units:
            raise PlacementError(f"{leaf.name}: {rule.group} has {len(found)} units drawn, not {rule.units}")
        leaf.groups[rule.group] = found
    stray = [unit for unit in active if not unit.group]
    if stray:
        nets = ", ".join(sorted(leaf.net_name(net) for net in stray[0].nets))
        raise PlacementError(f"{leaf.name}: {len(stray)} units in no group, the first a {stray[0].where()} on {nets}")
    return leaf.groups


# ---------------------------------------------------------------------------
# centroids
# ---------------------------------------------------------------------------

def centroid(units):
    if not units:
        raise PlacementError("centroid of no units")
    return (sum(unit.x for unit in units) / len(units), sum(unit.y for unit in units) / len(units))


def frame_units(units, group, kind, frame, tolerance=TOLERANCE_UM):
    """The units whose centre the group is judged against: the kind's array, or the group's row of it."""
    same_kind = [unit for unit in units if unit.kind == kind]
    if frame == "array":
        return same_kind
    if frame != "row":
        raise PlacementError(f"unknown frame {frame}")
    heights = [unit.y for unit in group]
    if max(heights) - min(heights) > tolerance:
        raise PlacementError(f"{group[0].group or 'group'} spans {len({round(y, 3) for y in heights})} rows, not one")
    return [unit for unit in same_kind if abs(unit.y - heights[0]) <= tolerance]


def frame_centre(units):
    xs = [unit.x for unit in units]
    ys = [unit.y for unit in units]
    return ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)


def offsets(leaf, rules):
    """Per group: (units, dx, dy) of its centroid from its frame's centre, in um."""
    result = {}
    for rule in rules:
        group = leaf.groups[rule.group]
        centre = frame_centre(frame_units(leaf.units, group, rule.kind, rule.frame))
        x, y = centroid(group)
        result[rule.group] = (len(group), x - centre[0], y - centre[1])
    return result


def failures(found, tolerance=TOLERANCE_UM):
    """Groups whose centroid lies farther than the tolerance from the centre in either axis."""
    return [name for name, (_, dx, dy) in found.items() if max(abs(dx), abs(dy)) > tolerance]


def measure(path, rules=None):
    """(leaf, offsets) of a built GDS, with the rules of its top cell unless given."""
    leaf = read_leaf(path)
    if rules is None:
        if leaf.name not in RULES:
            raise PlacementError(f"{path}: no placement rules for cell {leaf.name}")
        rules = RULES[leaf.name]
    find_groups(leaf, rules)
    return leaf, offsets(leaf, rules)


def report(leaf, found, tolerance=TOLERANCE_UM):
    bad = set(failures(found, tolerance))
    lines = [f"{leaf.name}: centroid of each group from its frame's centre (tolerance {tolerance} um)",
             f"{'group':<6} {'units':>5} {'dx um':>9} {'dy um':>9}  verdict"]
    for name, (count, dx, dy) in found.items():
        dx, dy = round(dx, 4) + 0.0, round(dy, 4) + 0.0
        lines.append(f"{name:<6} {count:>5} {dx:>9.4f} {dy:>9.4f}  {'off centre' if name in bad else 'centred'}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", type=Path, help="built GDS, such as build/layout/vref_core.gds")
    arguments = parser.parse_args()
    status = 0
    for path in arguments.gds:
        try:
            leaf, found = measure(path)
        except PlacementError as error:
            print(f"placement: {error}", file=sys.stderr)
            status = 1
            continue
        print(report(leaf, found))
        if failures(found):
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
