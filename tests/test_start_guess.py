"""The committed start guesses are what their generator types out."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import make_start_guess  # noqa: E402


def test_committed_guesses_match_the_generator():
    for path, text in make_start_guess.outputs().items():
        assert path.read_text() == text, f"{path.name} is stale: run make guess"


def test_guess_covers_every_select_line():
    text = make_start_guess.outputs()[make_start_guess.ROOT / "benches" / "start_guess.spice"]
    for k in (0, 31, 63):
        assert f".nodeset v(xbench.xdut.sel[{k}])=" in text
    assert "v(xbench.xdut.pt)" not in text.lower()
