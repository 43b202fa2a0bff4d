"""The own measure of LU.b and the wide-metal spacing, on layouts drawn here."""

import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import kit_rules  # noqa: E402

# GDS layers from the kit's layer table, written out here so that the script's own are tested
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
TOPMETAL2 = (134, 0)
METAL = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}

KIT_LAYERS = {
    "Activ.drawing": ACTIV,
    "GatPoly.drawing": GATPOLY,
    "Cont.drawing": CONT,
    "nSD.block": NSD_BLOCK,
    "pSD.drawing": PSD,
    "IND.drawing": IND,
    "NWell.drawing": NWELL,
    "PWell.block": PWELL_BLOCK,
    "DigiSub.drawing": (60, 0),
    "Metal1.drawing": METAL["M1"],
    "Metal2.drawing": METAL["M2"],
    "Metal3.drawing": METAL["M3"],
    "Metal4.drawing": METAL["M4"],
    "Metal5.drawing": METAL["M5"],
    "TopMetal2.drawing": TOPMETAL2,
}
LAYER_TABLE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


@pytest.mark.skipif(not LAYER_TABLE.is_file(), reason="no kit layer table under PDK_ROOT")
def test_layers_match_the_kit_table():
    table = {}
    for entry in re.finditer(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", LAYER_TABLE.read_text()):
        table[entry.group(1)] = (int(entry.group(2)), int(entry.group(3)))
    for name, layer in KIT_LAYERS.items():
        assert table[name] == layer, name
    script = {
        "Activ.drawing": kit_rules.ACTIV,
        "Cont.drawing": kit_rules.CONT,
        "nSD.block": kit_rules.NSD_BLOCK,
        "pSD.drawing": kit_rules.PSD,
        "IND.drawing": kit_rules.IND,
        "NWell.drawing": kit_rules.NWELL,
        "PWell.block": kit_rules.PWELL_BLOCK,
        "DigiSub.drawing": kit_rules.DIGISUB,
    }
    script.update({f"Metal{name[1]}.drawing": layer for name, layer, _ in kit_rules.WIDE_METAL[:-1]})
    script["TopMetal2.drawing"] = kit_rules.WIDE_METAL[-1][1]
    for name, layer in script.items():
        assert table[name] == layer, name


def draw(path, boxes, cell_name="TOP"):
    """Write a GDS of (layer, (left, bottom, right, top) in um) boxes."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def check(path, capsys, cell_name=None):
    clean = kit_rules.check_file(str(path), cell_name)
    return clean, capsys.readouterr().out


# LU.b

def tie(left=0.0, bottom=0.0, contact=True):
    """pSD-PWell tie, 1 um square, one contact."""
    boxes = [
        (ACTIV, (left, bottom, left + 1, bottom + 1)),
        (PSD, (left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2)),
    ]
    if contact:
        boxes.append((CONT, (left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58)))
    return boxes


def n_plus_beside_tie(distance):
    """N+ bar whose far edge is the given distance right of the tie's edge."""
    return [(ACTIV, (3.0, 0.0, 1.0 + distance, 1.0))]


def largest_distance(out):
    return float(re.search(r"largest N\+ to tie distance ([0-9.]+) um", out).group(1))


@pytest.mark.parametrize("distance, clean", [(19.9, True), (20.1, False)])
def test_latchup_along_an_axis(tmp_path, capsys, distance, clean):
    gds = draw(tmp_path / "lu.gds", tie() + n_plus_beside_tie(distance))
    result, out = check(gds, capsys)
    assert result is clean, out
    assert abs(largest_distance(out) - distance) <= 0.01, out


# 2.8125 and 42.1875 degrees lie halfway between two corners of the reach polygon
@pytest.mark.parametrize("angle", [2.8125, 42.1875, 45.0])
@pytest.mark.parametrize("distance, clean", [(19.9, True), (20.1, False)])
def test_latchup_off_the_axes(tmp_path, capsys, angle, distance, clean):
    far_x = 1.0 + distance * math.cos(math.radians(angle))
    far_y = 1.0 + distance * math.sin(math.radians(angle))
    n_plus = [(ACTIV, (far_x - 0.4, far_y - 0.4, far_x, far_y))]
    result, out = check(draw(tmp_path / "lu.gds", tie() + n_plus), capsys)
    assert result is clean, out


def test_latchup_tie_needs_a_contact(tmp_path, capsys):
    gds = draw(tmp_path / "lu.gds", tie(contact=False) + n_plus_beside_tie(5.0))
    result, out = check(gds, capsys)
    assert result is False
    assert "no substrate tie" in out


def test_latchup_pactiv_in_nwell_is_no_tie(tmp_path, capsys):
    nwell = [(NWELL, (-1.5, -1.5, 2.5, 2.5))]
    gds = draw(tmp_path / "lu.gds", tie() + nwell + n_plus_beside_tie(5.0))
    result, out = check(gds, capsys)
    assert result is False
    assert "no substrate tie" in out


@pytest.mark.parametrize("cover", [NWELL, PWELL_BLOCK, NSD_BLOCK, PSD])
def test_latchup_far_activ_that_is_not_n_plus_in_pwell(tmp_path, capsys, cover):
    far = [(ACTIV, (40.0, 0.0, 41.0, 1.0)), (cover, (38.5, -1.5, 42.5, 2.5))]
    gds = draw(tmp_path / "lu.gds", tie() + n_plus_beside_tie(19.9) + far)
    result, out = check(gds, capsys)
    assert result is True, out


def test_latchup_far_n_plus_next_to_a_well(tmp_path, capsys):
    far = [(ACTIV, (40.0, 0.0, 41.0, 1.0)), (NWELL, (42.0, -1.5, 46.0, 2.5))]
    gds = draw(tmp_path / "lu.gds", tie() + n_plus_beside_tie(19.9) + far)
    result, out = check(gds, capsys)
    assert result is False, out


@pytest.mark.parametrize("distance, clean", [(19.9, True), (20.1, False)])
def test_latchup_under_digisub(tmp_path, capsys, distance, clean):
    digisub = [(KIT_LAYERS["DigiSub.drawing"], (-2.0, -2.0, 25.0, 3.0))]
    gds = draw(tmp_path / "lu.gds", tie() + n_plus_beside_tie(distance) + digisub)
    result, out = check(gds, capsys)
    assert result is clean, out


def test_latchup_second_tie_covers_the_far_end(tmp_path, capsys):
    gds = draw(tmp_path / "lu.gds", tie() + tie(left=30.0) + n_plus_beside_tie(25.0))
    result, out = check(gds, capsys)
    assert result is True, out


# Wide-metal spacing

def lines(layer, wide, space, run, narrow=0.2, length=None, inductor=False):
    """A wide line and a narrow one beside it, parallel over run um, centred on it."""
    length = length or run + 4.0
    bottom = (length - run) / 2
    boxes = [
        (layer, (0.0, 0.0, wide, length)),
        (layer, (wide + space, bottom, wide + space + narrow, bottom + run)),
    ]
    if inductor:
        boxes.append((IND, (-1.0, -1.0, wide + space + narrow + 1.0, length + 1.0)))
    return boxes


# (metal, wide-line width limit, least space)
SPACE_E = [("M1", 0.3, 0.22)] + [(name, 0.39, 0.24) for name in ("M2", "M3", "M4", "M5")]


@pytest.mark.parametrize("metal, width, space", SPACE_E)
@pytest.mark.parametrize(
    "margin, run, clean",
    [
        (-0.01, 2.0, False),
        (+0.01, 2.0, True),
        (-0.01, 1.01, False),
        (-0.01, 1.0, True),
        (-0.01, 0.99, True),
    ],
)
def test_wide_space(tmp_path, capsys, metal, width, space, margin, run, clean):
    gds = draw(tmp_path / "metal.gds", lines(METAL[metal], 1.0, space + margin, run))
    result, out = check(gds, capsys)
    assert result is clean, out
    if not clean:
        assert f"{metal}.e space {space + margin:.3f} um" in out, out


@pytest.mark.parametrize("metal, width, space", SPACE_E)
@pytest.mark.parametrize("extra, clean", [(0.0, True), (0.01, False)])
def test_wide_space_needs_a_wider_line(tmp_path, capsys, metal, width, space, extra, clean):
    gds = draw(tmp_path / "metal.gds", lines(METAL[metal], width + extra, space - 0.01, 2.0))
    result, out = check(gds, capsys)
    assert result is clean, out


@pytest.mark.parametrize("metal", ["M1", "M2", "M3", "M4", "M5"])
@pytest.mark.parametrize(
    "wide, space, run, clean",
    [
        (10.5, 0.59, 11.0, False),
        (10.5, 0.61, 11.0, True),
        (10.5, 0.59, 10.0, True),
        (10.5, 0.59, 9.99, True),
        (10.0, 0.59, 11.0, True),
    ],
)
def test_ten_micron_space(tmp_path, capsys, metal, wide, space, run, clean):
    gds = draw(tmp_path / "metal.gds", lines(METAL[metal], wide, space, run))
    result, out = check(gds, capsys)
    assert result is clean, out
    if not clean:
        assert f"{metal}.f space 0.590 um" in out, out


@pytest.mark.parametrize(
    "wide, space, run, inductor, clean",
    [
        (6.0, 4.9, 51.0, False, False),
        (6.0, 5.1, 51.0, False, True),
        (6.0, 4.9, 50.0, False, True),
        (6.0, 4.9, 49.9, False, True),
        (5.0, 4.9, 51.0, False, True),
        (6.0, 4.9, 51.0, True, True),
    ],
)
def test_topmetal2_space(tmp_path, capsys, wide, space, run, inductor, clean):
    boxes = lines(TOPMETAL2, wide, space, run, narrow=2.0, inductor=inductor)
    result, out = check(draw(tmp_path / "topmetal2.gds", boxes), capsys)
    assert result is clean, out
    if not clean:
        assert "TM2.bR space 4.900 um" in out, out


def test_wide_line_in_a_child_cell(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    child = layout.create_cell("WIDE")
    child.shapes(layout.layer(*METAL["M2"])).insert(db.DBox(0.0, 0.0, 1.0, 6.0))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(10.0, 0.0))))
    top.shapes(layout.layer(*METAL["M2"])).insert(db.DBox(11.23, 1.0, 11.43, 5.0))
    gds = tmp_path / "child.gds"
    layout.write(str(gds))
    result, out = check(gds, capsys)
    assert result is False
    assert "M2.e space 0.230 um" in out


# Files that cannot be checked

def test_missing_file(tmp_path, capsys):
    result, out = check(tmp_path / "missing.gds", capsys)
    assert result is False
    assert "no such file" in out


def test_zero_byte_file(tmp_path, capsys):
    gds = tmp_path / "zero.gds"
    gds.write_bytes(b"")
    result, out = check(gds, capsys)
    assert result is False
    assert "not a readable layout" in out


def test_random_bytes(tmp_path, capsys):
    gds = tmp_path / "random.gds"
    gds.write_bytes(random.Random(1).randbytes(4096))
    result, out = check(gds, capsys)
    assert result is False
    assert "not a readable layout" in out


def test_cut_short_gds(tmp_path, capsys):
    whole = draw(tmp_path / "whole.gds", lines(METAL["M1"], 1.0, 0.23, 2.0)).read_bytes()
    gds = tmp_path / "cut.gds"
    gds.write_bytes(whole[: len(whole) // 2])
    result, out = check(gds, capsys)
    assert result is False
    assert "not a readable layout" in out


def test_layout_without_cells(tmp_path, capsys):
    gds = tmp_path / "no_cell.gds"
    db.Layout().write(str(gds))
    result, out = check(gds, capsys)
    assert result is False
    assert "no top cell" in out


def test_empty_cell(tmp_path, capsys):
    result, out = check(draw(tmp_path / "empty.gds", []), capsys)
    assert result is False
    assert "cannot check" in out


def test_nothing_to_measure(tmp_path, capsys):
    result, out = check(draw(tmp_path / "poly.gds", [(GATPOLY, (0.0, 0.0, 1.0, 1.0))]), capsys)
    assert result is False
    assert "cannot check" in out


def test_several_top_cells_need_a_name(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, space in (("CLEAN", 0.23), ("TIGHT", 0.21)):
        cell = layout.create_cell(name)
        for layer, box in lines(METAL["M1"], 1.0, space, 2.0):
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    gds = tmp_path / "two.gds"
    layout.write(str(gds))
    assert check(gds, capsys)[0] is False
    assert check(gds, capsys, "CLEAN")[0] is True
    assert check(gds, capsys, "TIGHT")[0] is False
    result, out = check(gds, capsys, "OTHER")
    assert result is False
    assert "no cell OTHER" in out


# Command line

def run_script(*arguments):
    command = [sys.executable, str(SCRIPTS / "kit_rules.py"), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True).returncode


def test_command_line_exit_codes(tmp_path):
    clean = draw(tmp_path / "clean.gds", tie() + n_plus_beside_tie(19.9) + lines(METAL["M1"], 1.0, 0.23, 2.0))
    tight = draw(tmp_path / "tight.gds", lines(METAL["M1"], 1.0, 0.21, 2.0))
    assert run_script(clean) == 0
    assert run_script(tight) == 1
    assert run_script(clean, tight) == 1
    assert run_script(clean, tmp_path / "missing.gds") == 1
