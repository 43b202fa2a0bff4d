"""The loop bench wires the blocks as cells/lizard_vref.spice does, but for its one break."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP_LEVEL = ROOT / "cells" / "lizard_vref.spice"
LOOP = ROOT / "benches" / "loop.sp"

# the bench's own names for the top level's ports, and its break at EAO
PORTS = {"AVSS": "0", "AVDD": "AVDD", "VREF": "VREF"}
BREAK = ("xout", "EAO", "EAOB")


def statements(text):
    """SPICE lines with their continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def block_instances(lines):
    """Instances of the macro's blocks: name to nodes and subcircuit."""
    found = {}
    for line in lines:
        words = line.split()
        if words[0].lower().startswith("x") and words[-1].startswith("vref_"):
            found[words[0]] = (words[1:-1], words[-1])
    return found


def top_level():
    lines = statements(TOP_LEVEL.read_text())
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt lizard_vref"))
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends") and index > start)
    return block_instances(lines[start + 1 : end])


def bench_name(node):
    bit = re.fullmatch(r"(TRIM|OFFSET)\[(\d)\]", node)
    if bit:
        return f"{bit.group(1)}{bit.group(2)}"
    return PORTS.get(node, node)


def test_loop_bench_has_every_block_of_the_top_level():
    assert set(block_instances(statements(LOOP.read_text()))) == set(top_level())


def test_loop_bench_wiring_matches_the_top_level():
    bench = block_instances(statements(LOOP.read_text()))
    for name, (nodes, cell) in top_level().items():
        expected = [bench_name(node) for node in nodes]
        if name == BREAK[0]:
            assert expected.count(BREAK[1]) == 1
            expected[expected.index(BREAK[1])] = BREAK[2]
        assert bench[name] == (expected, cell), f"{name} in {LOOP.name} differs from {TOP_LEVEL.name}"


def test_top_level_has_the_nine_blocks():
    assert len(top_level()) == 9
