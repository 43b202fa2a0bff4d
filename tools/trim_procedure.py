"""Production trim of lizard-vref at 27 C and 3.3 V."""

import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

TARGET = 1.200
TOLERANCE = 1.0e-3
CODES = 64
READ_CODES = (16, 48)

# package shift: OFFSET moves VREF by 1 mV a code, code 8 at 0 mV
OFFSET_CODES = 16
OFFSET_ZERO_CODE = 8
OFFSET_STEP_MV = 1.0
SHIFT_RANGE_MV = (-8.0, 7.0)

# an operating point that falls back to a transient op is not settled DC
LOG_FAILURES = re.compile(r"\berror\b|timestep too small|no convergence|transient op", re.IGNORECASE)
LOG_SINGULAR = re.compile(r"singular", re.IGNORECASE)
LOG_RECOVERED = re.compile(r"stepping completed", re.IGNORECASE)


class TrimError(Exception):
    pass


class SimulationError(Exception):
    pass


@dataclass
class TrimResult:
    code: int
    step: float
    vref: float
    readings: dict = field(default_factory=dict)
    offset: int = OFFSET_ZERO_CODE
    target: float = TARGET


def offset_code(shift_mv):
    """OFFSET code for a package shift of shift_mv: the code whose step is nearest -shift_mv.

    A shift of -8 mV needs +8 mV, one code past the top; that last millivolt
    falls to the PTAT trim.
    """
    low, high = SHIFT_RANGE_MV
    if not low <= shift_mv <= high:
        raise TrimError(f"package shift {shift_mv:g} mV is outside {low:g} to {high:+g} mV")
    code = OFFSET_ZERO_CODE + math.floor(-shift_mv / OFFSET_STEP_MV + 0.5)
    return min(max(code, 0), OFFSET_CODES - 1)


def compute_code(code_a, vref_a, code_b, vref_b, target=TARGET, codes=CODES):
    if code_a == code_b:
        raise TrimError(f"both readings are at code {code_a}")
    step = (vref_b - vref_a) / (code_b - code_a)

    # VREF must rise with the code, and nan fails here too
    if not step > 0:
        raise TrimError(f"VREF does not rise with the code (step {step * 1e3:.4f} mV)")

    exact = code_a + (target - vref_a) / step
    code = math.floor(exact + 0.5)
    return step, min(max(code, 0), codes - 1)


def trim(read_vref, target=TARGET, tolerance=TOLERANCE, read_codes=READ_CODES, codes=CODES):
    code_a, code_b = read_codes
    readings = {code_a: read_vref(code_a), code_b: read_vref(code_b)}
    step, code = compute_code(code_a, readings[code_a], code_b, readings[code_b], target, codes)

    # set and verify
    vref = read_vref(code)
    error = vref - target
    if not abs(error) <= tolerance:
        raise TrimError(
            f"code {code} gives VREF {vref:.6f} V, {error * 1e3:+.3f} mV from target, "
            f"limit {tolerance * 1e3:.3f} mV"
        )
    return TrimResult(code=code, step=step, vref=vref, readings=readings)


def trim_for_package(read_vref, shift_mv=0.0, tolerance=TOLERANCE, read_codes=READ_CODES, codes=CODES):
    """Set OFFSET for the package shift, then trim TRIM to 1.200 V less the shift.

    read_vref(code, offset) reads VREF at TRIM code and OFFSET offset.
    """
    offset = offset_code(shift_mv)
    target = TARGET - shift_mv * 1e-3
    result = trim(lambda code: read_vref(code, offset), target, tolerance, read_codes, codes)
    result.offset = offset
    result.target = target
    return result


def parse_vref(text, name="vref_v"):
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if not found:
        raise SimulationError(f"no {name} in the simulator output")
    if len(found) > 1:
        raise SimulationError(f"{name} appears {len(found)} times in the simulator output")
    try:
        value = float(found[0])
    except ValueError:
        raise SimulationError(f"{name} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise SimulationError(f"{name} is {found[0]}")
    return value


def check_log(text):
    # The first Newton attempt of an operating point can meet a singular matrix that
    # gmin or source stepping then gets past, with the same answer to 1 nV. Such a
    # warning only fails the run when no stepping method completes after it.
    singular = None
    for line in text.splitlines():
        if LOG_FAILURES.search(line):
            raise SimulationError(f"simulator reported: {line.strip()}")
        if LOG_SINGULAR.search(line):
            singular = line.strip()
        elif LOG_RECOVERED.search(line):
            singular = None
    if singular:
        raise SimulationError(f"simulator reported: {singular}, and no stepping method completed after it")


def run_ngspice(deck_path, cwd, program="ngspice", timeout=1800):
    deck_path = Path(deck_path)
    try:
        completed = subprocess.run(
            [program, "-b", str(deck_path)],
            cwd=cwd,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck_path.name} ran longer than {timeout} s") from None
    except OSError as error:
        raise SimulationError(f"cannot run {program}: {error}") from None
    log = completed.stdout + completed.stderr
    Path(cwd, deck_path.stem + ".log").write_text(log)

    if completed.returncode != 0:
        raise SimulationError(f"{program} exited with code {completed.returncode} on {deck_path.name}")
    check_log(log)
    return log
