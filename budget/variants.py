"""Modified copies of the leaf netlists, each with a signoff configuration that simulates them.

Variants live under build/budget/ and are made from build/netlist/ by text edits, each of
which must find its target; cells/ and the product's configuration are only read.
"""

import re
import tomllib
from pathlib import Path

from budget.values import BudgetInputError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("vref_core", "vref_bias", "vref_amp", "vref_out", "vref_startup", "vref_trim", "vref_trimdec", "vref_offset", "vref_offsetdec")
KIT_DEVICES = ("npn13G2", "rppd", "sg13_hv_nmos", "sg13_hv_pmos")
PRODUCT_CONFIG = ROOT / "signoff" / "lizard_vref.toml"
LIMITS = "signoff/lizard_vref.limits.toml"

# own benches of the budget, beside the product's that a variant may run
BUDGET_BENCHES = {
    "point": {"deck": "budget/decks/point.sp"},
    "range": {"deck": "budget/decks/range.sp"},
}

# Corners at the trim's supply and temperature: each kind of process spread alone, then together.
TRIM_CORNERS = {
    "res_wcs": {"process": "tt", "res": "wcs"},
    "res_bcs": {"process": "tt", "res": "bcs"},
    "hbt_wcs": {"process": "tt", "hbt": "wcs"},
    "hbt_bcs": {"process": "tt", "hbt": "bcs"},
    "mos_ss": {"process": "ss"},
    "mos_ff": {"process": "ff"},
    "slow_trim": {"process": "ss", "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "fast_trim": {"process": "ff", "res": "bcs", "cap": "bcs", "hbt": "bcs"},
}
TRIM_SUPPLY = 3.3
TRIM_TEMP = 27

# Device groups for the measured shares: each keeps its mismatch, every other device has mm_ok=0.
GROUPS = {
    "q1_q2": {"vref_core": [r"XQ1\[", r"XQ2\["]},
    "q3": {"vref_core": [r"XQ3\["]},
    "core_resistors": {"vref_core": [r"XR1\[", r"XR2A\["], "vref_trim": [r"XR\d"]},
    "divider": {"vref_out": [r"XRT\[", r"XRB\["]},
    "sources": {"vref_amp": [r"XRS1\[", r"XRS2\[", r"XMB1$", r"XMB2$"]},
    "cascodes": {"vref_amp": [r"XMC1$", r"XMC2$"]},
    "mirror": {"vref_amp": [r"XMM1$", r"XMM2$"]},
    # every device outside the groups above
    "rest": None,
}


class Netlists:
    """The seven leaf netlists as text, edited in place."""

    def __init__(self, texts):
        missing = [cell for cell in CELLS if cell not in texts]
        if missing:
            raise BudgetInputError(f"netlists lack {', '.join(missing)}")
        self.texts = dict(texts)

    @classmethod
    def read(cls, folder):
        texts = {}
        for cell in CELLS:
            path = Path(folder) / f"{cell}.spice"
            if not path.is_file():
                raise BudgetInputError(f"missing netlist {path}")
            texts[cell] = path.read_text()
        return cls(texts)

    def copy(self):
        return Netlists(self.texts)

    def instances(self, cell, pattern):
        """Lines of the cell whose instance name matches the pattern."""
        found = []
        for line in self.texts[cell].splitlines():
            tokens = line.split()
            if tokens and tokens[0][0] in "XxMmQqRr" and re.match(pattern, tokens[0]):
                found.append(line)
        return found

    def count(self, cell, pattern):
        return len(self.instances(cell, pattern))

    def _replace_lines(self, cell, pattern, change):
        lines = self.texts[cell].splitlines()
        changed = 0
        for index, line in enumerate(lines):
            tokens = line.split()
            if tokens and re.match(pattern, tokens[0]):
                lines[index] = change(line)
                changed += 1
        if not changed:
            raise BudgetInputError(f"{cell}: no instance matches {pattern}")
        self.texts[cell] = "\n".join(lines) + "\n"
        return changed

    def _add_before_ends(self, cell, text):
        body = self.texts[cell]
        position = body.rfind("\n.ends")
        if position < 0:
            raise BudgetInputError(f"{cell}: no .ends")
        self.texts[cell] = body[:position] + "\n" + text + body[position:]

    def series_source(self, cell, pattern, pin, name, value):
        """A voltage source of the value in series with one pin of the matching instances.

        The pin's node N becomes budget_NAME at these instances, with V(budget_NAME) = V(N) + value.
        """
        node = None

        def change(line):
            nonlocal node
            tokens = line.split()
            if node not in (None, tokens[pin]):
                raise BudgetInputError(f"{cell}: {pattern} pin {pin} is on more than one node")
            node = tokens[pin]
            tokens[pin] = f"budget_{name}"
            return " ".join(tokens)

        self._replace_lines(cell, pattern, change)
        self._add_before_ends(cell, f"Vbudget_{name} budget_{name} {node} {value:.9g}")

    def current_sink(self, cell, node, name, value):
        """A current of the value drawn from the node to AVSS."""
        if not re.search(rf"\s{re.escape(node)}(\s|$)", self.texts[cell]):
            raise BudgetInputError(f"{cell}: no node {node}")
        self._add_before_ends(cell, f"Ibudget_{name} {node} AVSS {value:.9g}")

    def bias_ratio(self, ratio):
        """Sets the I_b mirror to ratio:1 by sizing the diode MD and its degeneration RD.

        MB1/MB2 and RS1/RS2 keep their sizes, so the amplifier is unchanged.
        """
        now = self.mirror_ratio()
        scale = now / ratio

        def diode(line):
            width = _size(line, "w")
            area = _size(line, "as") / width
            rim = _size(line, "ps") / 2 - width
            new = width * scale
            line = _set_size(line, "w", new, "u")
            for key in ("as", "ad"):
                line = _set_size(line, key, new * area, "p")
            for key in ("ps", "pd"):
                line = _set_size(line, key, 2 * (new + rim), "u")
            return line

        self._replace_lines("vref_bias", r"XMD$", diode)
        self._replace_lines("vref_bias", r"XRD$", lambda line: _set_size(line, "l", _size(line, "l") / scale, ""))

    def mirror_ratio(self):
        """MB's width over MD's, checked against RD's squares over RS's."""
        (source,) = self.instances("vref_amp", r"XMB1$")
        (diode,) = self.instances("vref_bias", r"XMD$")
        (resistor,) = self.instances("vref_bias", r"XRD$")
        units = self.instances("vref_amp", r"XRS1\[")
        if not units:
            raise BudgetInputError("vref_amp: no RS1 units")
        ratio = _size(source, "w") / _size(diode, "w")
        source_squares = sum(_size(unit, "l") / _size(unit, "w") for unit in units)
        diode_squares = _size(resistor, "l") / _size(resistor, "w")
        if abs(diode_squares / source_squares - ratio) > 1e-3 * ratio:
            raise BudgetInputError(f"I_b mirror: MB/MD is {ratio:.4g} but RD/RS is {diode_squares / source_squares:.4g}")
        return ratio

    def mismatch_only(self, keep):
        """mm_ok=0 on every kit device but those that keep names ({cell: [patterns]})."""
        self._mismatch_off(lambda cell, name: not _matches(keep, cell, name))

    def mismatch_without(self, drop):
        """mm_ok=0 on the kit devices that drop names, mismatch kept on every other."""
        self._mismatch_off(lambda cell, name: _matches(drop, cell, name))

    def _mismatch_off(self, off):
        for cell in CELLS:
            lines = self.texts[cell].splitlines()
            for index, line in enumerate(lines):
                tokens = line.split()
                if not tokens or tokens[0][0] not in "Xx":
                    continue
                model = _model(tokens)
                if model not in KIT_DEVICES:
                    continue
                if not off(cell, tokens[0]):
                    continue
                if re.search(r"\bmm_ok=", line):
                    lines[index] = re.sub(r"\bmm_ok=\S+", "mm_ok=0", line)
                else:
                    lines[index] = line + " mm_ok=0"
            self.texts[cell] = "\n".join(lines) + "\n"

    def write(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for cell, text in self.texts.items():
            (folder / f"{cell}.spice").write_text(text)


def _matches(patterns, cell, name):
    return any(re.match(pattern, name) for pattern in patterns.get(cell, []))


def group_patterns(groups):
    """The patterns of several groups, merged by cell."""
    merged = {}
    for group in groups:
        for cell, patterns in GROUPS[group].items():
            merged.setdefault(cell, []).extend(patterns)
    return merged


def _model(tokens):
    before = [token for token in tokens[1:] if "=" not in token]
    return before[-1] if before else ""


SCALE = {"": 1.0, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def _size(line, key):
    match = re.search(rf"\s{key}=([-+0-9.eE]+)([pnumk]?)(?=\s|$)", line)
    if not match:
        raise BudgetInputError(f"no {key}= in {line!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def _set_size(line, key, value, unit):
    text = f"{value / SCALE[unit]:.8g}{unit}" if unit else f"{value:.8g}"
    new, count = re.subn(rf"(\s{key}=)[-+0-9.eE]+[pnumk]?(?=\s|$)", lambda match: match.group(1) + text, line)
    if count != 1:
        raise BudgetInputError(f"{key}= found {count} times in {line!r}")
    return new


def product_benches(names):
    """The product's bench entries by name, as signoff/lizard_vref.toml gives them."""
    config = tomllib.loads(PRODUCT_CONFIG.read_text())
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    missing = [name for name in names if name not in benches]
    if missing:
        raise BudgetInputError(f"{PRODUCT_CONFIG} has no bench {', '.join(missing)}")
    return [benches[name] for name in names]


def _toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    raise BudgetInputError(f"cannot write {value!r} to TOML")


def write_variant(folder, netlists, title):
    """Writes the netlists and a configuration that simulates them, all at schematic level.

    The configuration includes the locked limits, adds the trim-condition corners, and lists the
    product's vref, noise and loop benches and the budget's own. It has no layout, so every leaf,
    drawn or not, is simulated from the variant's netlists.
    """
    folder = Path(folder)
    netlists.write(folder / "netlist")
    schematic = (folder / "netlist").resolve().relative_to(ROOT).as_posix() + "/{cell}.spice"
    lines = [
        f"# {title}",
        "# written by python3 -m budget: a copy of the leaf netlists, simulated at schematic level",
        f'include = "{LIMITS}"',
        "",
        "[models]",
        'no_liberty = "a variant of the reference macro for the error budget"',
        "",
        "[library]",
        "cells = [" + ", ".join(f'"{cell}"' for cell in CELLS) + "]",
        f'schematic = "{schematic}"',
    ]
    for name, corner in TRIM_CORNERS.items():
        lines += ["", "[[corner]]", f'name = "{name}"']
        lines += [f'process = "{corner["process"]}"', f"vdd = {TRIM_SUPPLY}", f"temp = {TRIM_TEMP}"]
        lines += [f'{key} = "{corner[key]}"' for key in ("res", "cap", "hbt") if key in corner]
    benches = product_benches(["vref", "noise", "loop"])
    benches += [{"name": name, **entry} for name, entry in BUDGET_BENCHES.items()]
    for bench in benches:
        lines += ["", "[[bench]]"]
        lines += [f"{key} = {_toml_value(value)}" for key, value in bench.items()]
    config = folder / "config.toml"
    config.write_text("\n".join(lines) + "\n")
    return config
