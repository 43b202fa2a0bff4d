"""Files of "name = value" lines, as the budget's steps write and read them."""

import math
import re
from pathlib import Path

NAME = re.compile(r"^[a-z][a-z0-9_]*$")
# ngspice prints figures as "name = value"; a print of a vector adds nothing else on the line
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$", re.MULTILINE)


class BudgetInputError(Exception):
    """A budget input that is missing, garbled or out of range."""


def parse_values(text, source="input"):
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        name, equals, value = stripped.partition("=")
        name = name.strip()
        value = value.strip()
        if not equals or not NAME.match(name) or not value:
            raise BudgetInputError(f"{source} line {number}: not 'name = value': {line!r}")
        try:
            number_value = float(value)
        except ValueError:
            raise BudgetInputError(f"{source} line {number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(number_value):
            raise BudgetInputError(f"{source} line {number}: {name} is not finite: {value!r}")
        if name in values:
            raise BudgetInputError(f"{source} line {number}: {name} given twice")
        values[name] = number_value
    return values


def read_values(path, required=(), positive=False):
    path = Path(path)
    if not path.is_file():
        raise BudgetInputError(f"missing file {path}")
    values = parse_values(path.read_text(), str(path))
    missing = [name for name in required if name not in values]
    if missing:
        raise BudgetInputError(f"{path}: missing {', '.join(missing)}")
    if positive:
        bad = [name for name, value in values.items() if value <= 0]
        if bad:
            raise BudgetInputError(f"{path}: not above zero: {', '.join(bad)}")
    return values


def write_values(path, values, comments):
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{name} = {value:.10g}" for name, value in values.items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def log_figures(text, names, source):
    """The named figures from a simulator log; each must be there once, finite."""
    found = {}
    for name, value in FIGURE_LINE.findall(text):
        if name not in names:
            continue
        if name in found:
            raise BudgetInputError(f"{source}: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BudgetInputError(f"{source}: {name} is not a number: {value!r}") from None
        if not math.isfinite(found[name]):
            raise BudgetInputError(f"{source}: {name} is not finite: {value!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BudgetInputError(f"{source}: no {', '.join(missing)}")
    return found
