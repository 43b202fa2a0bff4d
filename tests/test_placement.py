"""Placement: each matched group's centroid at its array's or row's centre.

The measurement (scripts/placement.py) is tested first on small made-up layouts
with known centroids. The tests marked `layout` read the built GDS
(build/layout/vref_core.gds and vref_amp.gds, from `make layout`) and build a
copy of the core with a planted off-centre Q1 in Magic; `make placement` runs
them, and `make test` leaves them to it.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import placement  # noqa: E402
from placement import PlacementError, Rule, chain, npn, port  # noqa: E402

CASES = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "layout"
TOLERANCE = placement.TOLERANCE_UM

METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
GATPOLY, CONT, ACTIV, POLYRES, RES = (5, 0), (6, 0), (1, 0), (128, 0), (24, 0)
LABEL1, LABEL3 = (8, 25), (30, 25)


# ---------------------------------------------------------------------------
# made-up layouts: dbu 1 nm, sizes in um
# ---------------------------------------------------------------------------

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("made_up")

    def box(self, layer, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(self, layer, name, x, y, cell=None):
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(db.DText(name, x, y))

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def npn_cell(drawing):
    """A stand-in for the kit's npn13G2: C, E and B as Metal1 boxes with the kit's TEXT labels."""
    cell = drawing.layout.create_cell("npn13G2")
    for name, y in (("C", 1.0), ("E", 0.0), ("B", -1.0)):
        drawing.box(METAL1, -0.8, y - 0.2, 0.8, y + 0.2, cell)
        drawing.text((63, 0), name, 0.0, y, cell)
    return cell


# each collector net on its own Metal2 offset and Metal3 bus, so nets never touch
OFFSETS = {"CA": -0.6, "CB": 0.0, "CC": 0.6}


def npn_array(path, units, bus_y=40.0):
    """units: (x, y, net) with net a key of OFFSETS or 'dummy' (C, B and E joined)."""
    drawing = Drawing()
    cell = npn_cell(drawing)
    xs = [x for x, _, _ in units]
    for x, y, net in units:
        drawing.place(cell, x, y)
        if net == "dummy":
            drawing.box(METAL1, x - 0.1, y - 1.0, x + 0.1, y + 1.0)
            continue
        xo = x + OFFSETS[net]
        top = bus_y + 2 * list(OFFSETS).index(net)
        drawing.box(VIA1, xo - 0.1, y + 0.9, xo + 0.1, y + 1.1)
        drawing.box(METAL2, xo - 0.1, y + 0.85, xo + 0.1, top + 0.2)
        drawing.box(VIA2, xo - 0.1, top - 0.1, xo + 0.1, top + 0.1)
    for index, net in enumerate(OFFSETS):
        top = bus_y + 2 * index
        drawing.box(METAL3, min(xs) - 5, top - 0.3, max(xs) + 5, top + 0.3)
        drawing.text(LABEL3, net, min(xs) - 4, top)
    return drawing.write(path)


def square_array(nets):
    """3 x 3 units on a 10 um pitch, nets by row from the top."""
    return [(10.0 * column, 10.0 * (2 - row), nets[row][column]) for row in range(3) for column in range(3)]


# A at the four corners, B on the middle cross: both centred on (10, 10); a dummy at the centre
CENTRED = square_array([["CA", "CB", "CA"], ["CB", "dummy", "CB"], ["CA", "CB", "CA"]])
NPN_RULES = [Rule("A", "npn", "array", npn(port("CA")), 4), Rule("B", "npn", "array", npn(port("CB")), 4)]


def moved(units, index, dx, dy):
    x, y, net = units[index]
    return units[:index] + [(x + dx, y + dy, net)] + units[index + 1:]


def measured(path, rules):
    return placement.measure(path, rules)[1]


def test_centred_groups_pass(tmp_path):
    found = measured(npn_array(tmp_path / "a.gds", CENTRED), NPN_RULES)
    assert found["A"] == pytest.approx((4, 0.0, 0.0), abs=1e-6)
    assert found["B"] == pytest.approx((4, 0.0, 0.0), abs=1e-6)
    assert placement.failures(found) == []


def test_positions_are_the_emitters(tmp_path):
    leaf = placement.read_leaf(npn_array(tmp_path / "a.gds", CENTRED))
    assert sorted((unit.x, unit.y) for unit in leaf.units) == sorted((x, y) for x, y, _ in CENTRED)
    assert sum(unit.dummy for unit in leaf.units) == 1


# Each move keeps the outermost units, and so the array's centre, where they were.
@pytest.mark.parametrize("index, group, other, dx, dy", [
    (0, "A", "B", 2.0, 0.0),   # A's top-left corner 2 um in
    (0, "A", "B", 0.0, -2.0),  # the same corner 2 um down
    (1, "B", "A", 2.0, 0.0),   # B's top middle 2 um right
    (1, "B", "A", -2.0, 0.0),  # and 2 um left
])
def test_moved_unit_shifts_its_centroid_by_a_quarter(tmp_path, index, group, other, dx, dy):
    # one of four units moved moves the centroid by a quarter of the move, with its sign
    found = measured(npn_array(tmp_path / "a.gds", moved(CENTRED, index, dx, dy)), NPN_RULES)
    assert found[group] == pytest.approx((4, dx / 4, dy / 4), abs=1e-6)
    assert found[other] == pytest.approx((4, 0.0, 0.0), abs=1e-6)
    assert placement.failures(found) == [group]


def test_move_within_the_tolerance_passes_and_beyond_fails(tmp_path):
    inside = measured(npn_array(tmp_path / "a.gds", moved(CENTRED, 1, 0, -4 * TOLERANCE * 0.8)), NPN_RULES)
    assert inside["B"][2] == pytest.approx(-TOLERANCE * 0.8, abs=1e-6)
    assert placement.failures(inside) == []
    beyond = measured(npn_array(tmp_path / "b.gds", moved(CENTRED, 1, 0, -4 * TOLERANCE * 1.5)), NPN_RULES)
    assert beyond["B"][2] == pytest.approx(-TOLERANCE * 1.5, abs=1e-6)
    assert placement.failures(beyond) == ["B"]


def test_swapped_units_move_both_groups(tmp_path):
    # A's top-left corner and B's top middle exchanged: A moves 10 / 4 um right, B as far left
    units = square_array([["CB", "CA", "CA"], ["CB", "dummy", "CB"], ["CA", "CB", "CA"]])
    found = measured(npn_array(tmp_path / "a.gds", units), NPN_RULES)
    assert found["A"][1] == pytest.approx(2.5, abs=1e-6)
    assert found["B"][1] == pytest.approx(-2.5, abs=1e-6)
    assert sorted(placement.failures(found)) == ["A", "B"]


def test_rows_are_judged_apart(tmp_path):
    # C on the lower row alone, centred on it, while A and B fill the upper rows
    units = square_array([["CA", "CB", "CA"], ["CB", "CA", "CB"], ["CC", "dummy", "CC"]])
    rules = [Rule("C", "npn", "row", npn(port("CC")), 2)]
    leaf = placement.read_leaf(npn_array(tmp_path / "a.gds", units))
    with pytest.raises(PlacementError, match="units in no group"):
        placement.find_groups(leaf, rules)
    rules += [Rule("A", "npn", "row", npn(port("CA")), 3)]
    rules += [Rule("B", "npn", "array", npn(port("CB")), 3)]
    # A spans two rows, so a row can't be its frame
    with pytest.raises(PlacementError, match="spans 2 rows"):
        placement.measure(npn_array(tmp_path / "b.gds", units), rules)
    rules[1] = Rule("A", "npn", "array", npn(port("CA")), 3)
    found = measured(npn_array(tmp_path / "c.gds", units), rules)
    assert found["C"][1:] == pytest.approx((0.0, 0.0), abs=1e-6)
    # A has two units up top and one in the middle: its centroid lies 20/3 um above the centre
    assert found["A"][1:] == pytest.approx((0.0, 20 / 3), abs=1e-6)


# resistor row: 2 x 2 um bodies on PolyRes with GatPoly heads, chains joined in Metal1 (R)
# or Metal2 (S), the free ends on labelled Metal3 pads

def resistor_row(path, chains, dummies=(), pitch=3.0):
    """chains: name to (start label, end label, positions in pitch steps in chain order)."""
    drawing = Drawing()

    def body(k):
        x = k * pitch
        drawing.box(POLYRES, x - 1, -1, x + 1, 1)
        for sign in (1, -1):
            drawing.box(GATPOLY, x - 1, sign * 1.0, x + 1, sign * 1.4)
        return x

    def head(x, sign, level):
        """Metal pad on a head, up to the chain's level (1 or 2)."""
        y = sign * 1.2
        drawing.box(CONT, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        drawing.box(METAL1, x - 0.3, y - 0.15, x + 0.3, y + 0.15)
        if level == 2:
            drawing.box(VIA1, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            drawing.box(METAL2, x - 0.3, y - 0.15, x + 0.3, y + 0.15)

    for k in dummies:
        x = body(k)
        drawing.box(METAL1, x - 0.2, -1.4, x + 0.2, 1.4)
        drawing.box(CONT, x - 0.1, 1.1, x + 0.1, 1.3)
        drawing.box(CONT, x - 0.1, -1.3, x + 0.1, -1.1)
    for level, (name, (start, end, positions)) in enumerate(chains.items(), 1):
        layer = METAL1 if level == 1 else METAL2
        xs = [body(k) for k in positions]
        for index, x in enumerate(xs):
            for sign in (1, -1):
                head(x, sign, level)
        # join unit n to n + 1 at the bottom for even n, at the top for odd n, on the chain's own track
        for index in range(len(xs) - 1):
            sign = -1 if index % 2 == 0 else 1
            track = sign * (1.2 + 1.0 * level)
            for x in (xs[index], xs[index + 1]):
                drawing.box(layer, x - 0.15, sign * 1.2, x + 0.15, track)
            drawing.box(layer, xs[index] - 0.15, track - 0.15, xs[index + 1] + 0.15, track + 0.15)
        # free ends: the first unit's top head, the last one's other head, each to a labelled Metal3 pad
        last_sign = 1 if len(xs) % 2 == 0 else -1
        for label, x, sign in ((start, xs[0], 1), (end, xs[-1], last_sign)):
            y = sign * (4.0 + level)
            drawing.box(layer, x - 0.15, sign * 1.2, x + 0.15, y)
            if level == 1:
                drawing.box(VIA1, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                drawing.box(METAL2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
            drawing.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            drawing.box(METAL3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
            drawing.text(LABEL3, label, x, y)
    return drawing.write(path)


ROW_RULES = [Rule("R", "resistor", "row", chain(port("P"), port("Q")), 3),
             Rule("S", "resistor", "row", chain(port("U"), port("V")), 4)]


def test_resistor_chains_centred_pass(tmp_path):
    # R on -1, 0, 1; S on -3, -2 and 2, 3; dummies at -4 and 4
    path = resistor_row(tmp_path / "r.gds", {"R": ("P", "Q", [-1, 0, 1]), "S": ("U", "V", [-3, -2, 2, 3])}, (-4, 4))
    leaf, found = placement.measure(path, ROW_RULES)
    assert [round(unit.x / 3) for unit in leaf.groups["R"]] == [-1, 0, 1]
    assert [round(unit.x / 3) for unit in leaf.groups["S"]] == [-3, -2, 2, 3]
    assert found["R"][1:] == pytest.approx((0.0, 0.0), abs=1e-6)
    assert found["S"][1:] == pytest.approx((0.0, 0.0), abs=1e-6)
    assert placement.failures(found) == []


@pytest.mark.parametrize("r_positions, s_positions, bad, dx", [
    # R one 3 um pitch right: +3 um; S's inner right unit one pitch in: -3/4 um
    ([0, 1, 2], [-4, -3, 3, 4], "R", 3.0),
    ([-1, 0, 1], [-4, -3, 2, 4], "S", -0.75),
])
def test_resistor_chain_moved_fails(tmp_path, r_positions, s_positions, bad, dx):
    path = resistor_row(tmp_path / "r.gds", {"R": ("P", "Q", r_positions), "S": ("U", "V", s_positions)}, (-5, 5))
    found = measured(path, ROW_RULES)
    assert found[bad][1] == pytest.approx(dx, abs=1e-6)
    assert placement.failures(found) == [bad]


def test_resistor_chain_that_ends_short_fails(tmp_path):
    path = resistor_row(tmp_path / "r.gds", {"R": ("P", "Q", [-1, 0, 1]), "S": ("U", "V", [-3, -2, 2, 3])}, (-4, 4))
    rules = [Rule("R", "resistor", "row", chain(port("P"), port("V")), 3)]
    with pytest.raises(PlacementError, match="ends at"):
        placement.measure(path, rules)


# rppd and rsil in one chain: P, one rppd unit, an rppd pair in parallel, one rsil unit
# on a row of its own, Q; a dummy of each kind at each end of its row

def mixed_chain(path, rsil_x=0.0):
    drawing = Drawing()

    def body(x, y, rsil=False):
        drawing.box(POLYRES, x - 1, y - 1, x + 1, y + 1)
        if rsil:
            drawing.box(RES, x - 1, y - 1, x + 1, y + 1)
        for sign in (1, -1):
            drawing.box(GATPOLY, x - 1, y + sign * 1.0, x + 1, y + sign * 1.4)

    def pad(x, y):
        drawing.box(CONT, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        drawing.box(METAL1, x - 0.3, y - 0.15, x + 0.3, y + 0.15)

    for x, y, rsil in ((-6, 0, False), (6, 0, False), (-4, -10, True), (4, -10, True)):
        body(x, y, rsil)
        drawing.box(METAL1, x - 0.2, y - 1.4, x + 0.2, y + 1.4)
        for sign in (1, -1):
            drawing.box(CONT, x - 0.1, y + sign * 1.2 - 0.1, x + 0.1, y + sign * 1.2 + 0.1)
    for x in (-3, 0, 3):
        body(x, 0)
        for sign in (1, -1):
            pad(x, sign * 1.2)
    body(rsil_x, -10, rsil=True)
    for sign in (1, -1):
        pad(rsil_x, -10 + sign * 1.2)
    drawing.text(LABEL1, "P", -3, 1.2)
    # the first unit's bottom to both of the pair's bottoms; the pair's tops joined
    drawing.box(METAL1, -3.3, -1.35, 3.3, -1.05)
    drawing.box(METAL1, -0.3, 1.05, 3.3, 1.35)
    # the pair's top down on Metal2, across the bottom join, to the rsil unit's top
    drawing.box(VIA1, 2.9, 1.1, 3.1, 1.3)
    drawing.box(METAL2, 2.85, -7.65, 3.15, 1.35)
    drawing.box(VIA1, 2.9, -7.6, 3.1, -7.4)
    drawing.box(METAL1, rsil_x - 0.15, -7.65, 3.15, -7.35)
    drawing.box(METAL1, rsil_x - 0.15, -8.8, rsil_x + 0.15, -7.35)
    drawing.text(LABEL1, "Q", rsil_x, -11.2)
    return drawing.write(path)


MIXED_RULES = [Rule("R", "resistor", "row", chain(port("P"), port("Q")), 3),
               Rule("S", "rsil", "row", chain(port("P"), port("Q"), "rsil"), 1)]


def test_rsil_and_parallel_units_in_a_chain(tmp_path):
    leaf, found = placement.measure(mixed_chain(tmp_path / "m.gds"), MIXED_RULES)
    kinds = sorted((unit.kind, unit.x, unit.y) for unit in leaf.units)
    assert kinds == [("resistor", x, 0.0) for x in (-6, -3, 0, 3, 6)] + [("rsil", x, -10.0) for x in (-4, 0, 4)]
    assert sorted(unit.x for unit in leaf.groups["R"]) == [-3, 0, 3]
    assert [(unit.x, unit.y) for unit in leaf.groups["S"]] == [(0.0, -10.0)]
    assert placement.failures(found) == []


def test_rsil_row_judged_on_its_own(tmp_path):
    # the rsil unit 1 um right of its row's centre; the rppd row is unchanged
    found = measured(mixed_chain(tmp_path / "m.gds", rsil_x=1.0), MIXED_RULES)
    assert found["S"][1:] == pytest.approx((1.0, 0.0), abs=1e-6)
    assert found["R"][1:] == pytest.approx((0.0, 0.0), abs=1e-6)
    assert placement.failures(found) == ["S"]


# MOS: a generated cell's gate poly over Activ and one Metal1 strip a side

def test_mos_terminals_traced(tmp_path):
    drawing = Drawing()
    cell = drawing.layout.create_cell("sg13_hv_nmos_made_up")
    drawing.box(ACTIV, -2, -1, 2, 1, cell)
    drawing.box(GATPOLY, -0.5, -1.5, 0.5, 2.0, cell)
    drawing.box(CONT, -0.1, 1.6, 0.1, 1.8, cell)
    drawing.box(METAL1, -0.4, 1.5, 0.4, 1.9, cell)
    for x in (-1.5, 1.5):
        drawing.box(METAL1, x - 0.2, -0.8, x + 0.2, 0.8, cell)
    for x in (0.0, 10.0):
        drawing.place(cell, x, 0.0)
    # both gates on G (Metal3 over a via stack); left strips on D1 and D2, right strips on S
    for x in (0.0, 10.0):
        drawing.box(VIA1, x - 0.1, 1.6, x + 0.1, 1.8)
        drawing.box(METAL2, x - 0.2, 1.5, x + 0.2, 5.2)
        drawing.box(VIA2, x - 0.1, 5.0, x + 0.1, 5.2)
        drawing.box(VIA1, x + 1.4, -0.1, x + 1.6, 0.1)
        drawing.box(METAL2, x + 1.4, -6.2, x + 1.6, 0.1)
        drawing.box(VIA2, x + 1.4, -6.2, x + 1.6, -6.0)
    drawing.box(METAL3, -1, 4.8, 11, 5.4)
    drawing.text(LABEL3, "G", 5, 5.1)
    drawing.box(METAL3, -1, -6.4, 12, -5.8)
    drawing.text(LABEL3, "S", 5, -6.1)
    for x, label in ((0.0, "D1"), (10.0, "D2")):
        drawing.box(VIA1, x - 1.6, -0.1, x - 1.4, 0.1)
        drawing.box(METAL2, x - 1.6, -3.2, x - 1.4, 0.1)
        drawing.box(VIA2, x - 1.6, -3.2, x - 1.4, -3.0)
        drawing.box(METAL3, x - 1.8, -3.4, x - 1.2, -2.8)
        drawing.text(LABEL3, label, x - 1.5, -3.1)
    leaf = placement.read_leaf(drawing.write(tmp_path / "m.gds"))
    names = {(unit.x, unit.y): sorted(leaf.net_name(net) for net in unit.sd()) + [leaf.net_name(unit.terminals["gate"])]
             for unit in leaf.units}
    assert names == {(0.0, 0.25): ["D1", "S", "G"], (10.0, 0.25): ["D2", "S", "G"]}
    rules = [Rule("M1", "mos", "row", placement.mos(port("G"), [port("D1"), port("S")]), 1),
             Rule("M2", "mos", "row", placement.mos(port("G"), [port("D2"), port("S")]), 1)]
    found = placement.measure(drawing.write(tmp_path / "m2.gds"), rules)[1]
    # a row of two: each unit lies half the pitch from the row's centre, with its sign
    assert found["M1"][1] == pytest.approx(-5.0) and found["M2"][1] == pytest.approx(5.0)


# missing or garbled inputs

def test_missing_gds_fails(tmp_path):
    with pytest.raises(PlacementError, match="no such file"):
        placement.read_leaf(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a GDS file at all")
    with pytest.raises(PlacementError, match="not a readable layout"):
        placement.read_leaf(path)


def test_missing_label_fails(tmp_path):
    path = npn_array(tmp_path / "a.gds", CENTRED)
    with pytest.raises(PlacementError, match="no label CZ"):
        placement.measure(path, [Rule("Z", "npn", "array", npn(port("CZ")), 4)])


def test_wrong_unit_count_fails(tmp_path):
    path = npn_array(tmp_path / "a.gds", CENTRED)
    with pytest.raises(PlacementError, match="A has 4 units drawn, not 5"):
        placement.measure(path, [Rule("A", "npn", "array", npn(port("CA")), 5), NPN_RULES[1]])


def test_empty_group_fails(tmp_path):
    units = [(x, y, "CB" if net == "CA" else net) for x, y, net in CENTRED]
    with pytest.raises(PlacementError, match="no unit of A"):
        placement.measure(npn_array(tmp_path / "a.gds", units), NPN_RULES)


def test_layout_without_devices_fails(tmp_path):
    drawing = Drawing()
    drawing.box(METAL3, 0, 0, 1, 1)
    drawing.text(LABEL3, "CA", 0.5, 0.5)
    with pytest.raises(PlacementError, match="no device units"):
        placement.read_leaf(drawing.write(tmp_path / "a.gds"))


def test_unknown_top_cell_fails(tmp_path):
    with pytest.raises(PlacementError, match="no placement rules for cell made_up"):
        placement.measure(npn_array(tmp_path / "a.gds", CENTRED))


def test_command_fails_on_missing_gds(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "placement.py"), str(tmp_path / "none.gds")],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "no such file" in run.stderr


# ---------------------------------------------------------------------------
# the built leaves (make layout first)
# ---------------------------------------------------------------------------

UNITS = {
    "vref_core": {"Q1": 32, "Q2": 256, "Q3": 8, "R1": 9, "R2a": 22, "RSIL": 12},
    "vref_amp": {"MB1": 8, "MB2": 8, "MC1": 4, "MC2": 4, "MM1": 4, "MM2": 4, "RS1": 6, "RS2": 6},
}


@pytest.mark.layout
@pytest.mark.parametrize("cell", ["vref_core", "vref_amp"])
def test_built_leaf_groups_are_centred(cell):
    path = BUILT / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing: run make layout first"
    leaf, found = placement.measure(path)
    print(placement.report(leaf, found))
    assert {name: count for name, (count, _, _) in found.items()} == UNITS[cell]
    assert placement.failures(found) == []


@pytest.mark.layout
def test_core_dummies_ring_the_array():
    leaf = placement.read_leaf(BUILT / "vref_core.gds")
    npns = [unit for unit in leaf.units if unit.kind == "npn"]
    # 18 x 21 in all: a ring of 74 and eight beside Q3 on the centre row
    assert len(npns) == 378
    assert sum(unit.dummy for unit in npns) == 82
    assert all(leaf.net_name(net) == "AVSS" for unit in npns if unit.dummy for net in unit.nets)


@pytest.mark.layout
def test_planted_low_q1_fails(tmp_path):
    """A copy of the core's script with part of Q1 one row lower, built by Magic, fails on Q1 alone."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    rcfile = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    assert shutil.which("magic") and rcfile.is_file(), "Magic and the IHP kit are needed to build the copy"
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "vref_core.tcl", tmp_path / "layout" / "vref_core.tcl")
    patch = subprocess.run(["patch", "-p1", "-i", str(CASES / "placement_q1_low.patch")], cwd=tmp_path,
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    magic = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "layout/vref_core.tcl"],
                           cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                           env={**os.environ, "PDK_ROOT": pdk})
    built = tmp_path / "build" / "layout" / "vref_core_magic.gds"
    assert magic.returncode == 0 and built.is_file(), magic.stdout[-2000:]
    leaf, found = placement.measure(built)
    print(placement.report(leaf, found))
    assert {name: count for name, (count, _, _) in found.items()} == UNITS["vref_core"]
    # eight of 32 units one 6.71 um row down; Q2 takes the eight places they left
    assert found["Q1"][1:] == pytest.approx((0.0, -8 * 6.71 / 32), abs=1e-4)
    assert found["Q2"][1:] == pytest.approx((0.0, 8 * 6.71 / 256), abs=1e-4)
    assert placement.failures(found) == ["Q1", "Q2"]
