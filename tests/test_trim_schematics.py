"""The committed trim schematics are what their generator types out."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "scripts" / "make_trim_schematics.py"
CELLS = ("vref_trim.sch", "vref_trimdec.sch", "vref_offset.sch", "vref_offsetdec.sch")


def test_committed_trim_schematics_match_the_generator(tmp_path):
    subprocess.run([sys.executable, str(GENERATOR), str(tmp_path)], check=True)
    for name in CELLS:
        fresh = (tmp_path / name).read_text()
        assert fresh, f"the generator wrote an empty {name}"
        assert (ROOT / "cells" / name).read_text() == fresh, f"cells/{name} is stale: run make schematics"


def test_generator_writes_only_the_trim_and_offset_cells(tmp_path):
    subprocess.run([sys.executable, str(GENERATOR), str(tmp_path)], check=True)
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(CELLS)
