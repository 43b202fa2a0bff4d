"""Decks and simulator runs shared by the trim and drift benches."""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from tools.trim_procedure import (OFFSET_CODES, OFFSET_ZERO_CODE, SimulationError, parse_vref, run_ngspice,
                                  trim_for_package)

ROOT = Path(__file__).resolve().parents[1]
TOP_LEVEL = ROOT / "cells" / "lizard_vref.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"
START_GUESS = ROOT / "benches" / "start_guess.spice"

TESTER_TEMP = 27
TESTER_SUPPLY = 3.3
NOMINAL_VREF = 1.200
TRIM_BITS = 6
# the specification's junction temperatures, in the drift and model benches' steps
SWEEP_TEMPERATURES = list(range(-20, 86, 5))

# VREF bends with AVDD by tens of uV near the ends of the supply range, so the DC
# supply gain is the tangent at the operating point, from an AC run far below every pole.
SUPPLY_GAIN_HZ = 0.01

OSDI_MODELS = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

@dataclass
class BenchSetup:
    header: Path
    netlist: Path
    directory: Path
    corner: str
    supply: float
    seed: str

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError("environment lacks " + ", ".join(missing))
        try:
            supply = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise SimulationError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None

        setup = cls(
            header=Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
            directory=Path(os.environ["SIGNOFF_DIR"]).resolve(),
            corner=os.environ.get("SIGNOFF_CORNER", ""),
            supply=supply,
            seed=os.environ.get("SIGNOFF_SEED", ""),
        )
        for path in (setup.header, setup.netlist, TOP_LEVEL, FIXTURE, START_GUESS):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        setup.directory.mkdir(parents=True, exist_ok=True)
        write_spiceinit(setup.directory)
        return setup

    def describe(self):
        seed = f"seed {self.seed}" if self.seed else "no mismatch"
        return f"corner {self.corner or 'unnamed'}, {seed}, supply {self.supply:g} V"


def report(figures, bench, error=None):
    """Print each figure as "name = value" for signoff, then the failure, if any, on stderr.

    Returns the bench's exit status: a failed bench still prints what it measured first.
    """
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if error is None:
        return 0
    print(f"{bench} failed: {error}", file=sys.stderr)
    return 1


def write_spiceinit(directory):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / model}.osdi" for model in OSDI_MODELS]
    Path(directory, ".spiceinit").write_text("\n".join(lines) + "\n")


def write_deck(setup, name, code, supply, control, temperature=TESTER_TEMP, klu=True, supply_ac=False,
               offset=OFFSET_ZERO_CODE, options=()):
    # The header carries the corner's .temp and vdd. A later .temp wins in ngspice
    # (.options temp does not), and the supply and trim levels are written as numbers
    # rather than {vdd}, so the tester's 27 C and 3.3 V hold at every corner.
    if not 0 <= code < 2**TRIM_BITS:
        raise ValueError(f"trim code {code} out of range")
    if not 0 <= offset < OFFSET_CODES:
        raise ValueError(f"offset code {offset} out of range")
    lines = [
        f"* lizard-vref {name}",
        f".include {setup.header}",
        f".temp {temperature}",
        f".include {setup.netlist}",
        f".include {TOP_LEVEL}",
        *(["* KLU solves the whole macro about five times faster than the default sparse solver.",
           ".option klu"] if klu else ["* no KLU: it breaks .noise"]),
        "* VREF is judged to 0.1 mV, so Newton must settle well below the default 1e-3.",
        ".option reltol=1e-5",
        *options,
        f".include {FIXTURE}",
        "",
        "* start guess of the operating point; a sweep sets its temperature with alterparam and reset",
        f".param guess_code={code} guess_offset={offset} guess_supply={supply} guess_temp={temperature}",
        f".include {START_GUESS}",
        "",
        f"vsupply supply 0 dc {supply} ac 1" if supply_ac else f"vsupply supply 0 {supply}",
        f"xbench supply vref vref_fixture code={code} supply={supply} offset={offset}",
        "",
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    path = setup.directory / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def check_temperatures(log, expected):
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if found != [float(value) for value in expected]:
        raise SimulationError(f"analyses ran at {found} C, expected {list(expected)} C")


def simulate(setup, name, code, supply, control, temperature=TESTER_TEMP, klu=True, supply_ac=False,
             offset=OFFSET_ZERO_CODE, options=()):
    deck = write_deck(setup, name, code, supply, control, temperature, klu, supply_ac, offset, options)
    return run_ngspice(deck, setup.directory)


def read_vref(setup, name, code, supply, temperature=TESTER_TEMP, offset=OFFSET_ZERO_CODE):
    log = simulate(setup, name, code, supply, ["op", "let vref_v = v(vref)", "print vref_v"], temperature,
                   offset=offset)
    check_temperatures(log, [temperature])
    return parse_vref(log)


def sweep_temperature(setup, name, code, supply, temperatures, nodes=("vref",), supply_gain=False,
                      offset=OFFSET_ZERO_CODE):
    """{node: [V at each temperature]} of nodes of the macro (vref, or xbench.xdut.NAME).

    With supply_gain, also "supply_gain": AVDD to VREF (V/V) at each operating
    point, from an AC run at SUPPLY_GAIN_HZ.
    """
    # Each temperature gets its own operating point, solved from the start guess
    # at that temperature in one run. A .dc temp sweep starts each point from its
    # neighbour's solution and stops within the default reltol, which moved VREF
    # by up to 70 uV and made it depend on the sweep direction.
    control = []
    for index, temperature in enumerate(temperatures):
        control += [
            f"alterparam guess_temp={temperature}",
            "reset",
            f"option temp={temperature}",
            "op",
        ]
        for position, node in enumerate(nodes):
            control += [f"let node{position}_{index} = v({node})", f"print node{position}_{index}"]
        if supply_gain:
            control += [f"ac lin 1 {SUPPLY_GAIN_HZ:g} {SUPPLY_GAIN_HZ:g}", f"let gain_{index} = real(v(vref))",
                        f"print gain_{index}"]
    log = simulate(setup, name, code, supply, control, supply_ac=supply_gain, offset=offset)
    # the AC run reports its temperature too
    check_temperatures(log, [temperature for temperature in temperatures for _ in range(1 + supply_gain)])
    found = {node: [parse_vref(log, f"node{position}_{index}") for index in range(len(temperatures))]
             for position, node in enumerate(nodes)}
    if supply_gain:
        found["supply_gain"] = [parse_vref(log, f"gain_{index}") for index in range(len(temperatures))]
    return found


def trim_on_tester(setup, shift_mv=0.0):
    # Every read is a separate run of the same netlist in which only the trim
    # sources change, so each run draws the same mismatch from the header's seed.
    # The reads are numbered, so that a verifying read at code 16 or 48 keeps its own log.
    reads = []

    def read_at_tester(code, offset):
        reads.append(code)
        return read_vref(setup, f"trim_read{len(reads)}_code{code}", code, TESTER_SUPPLY, offset=offset)

    return trim_for_package(read_at_tester, shift_mv)


def drift_terms(values, temperatures, nominal=NOMINAL_VREF):
    """Linear (ppm/C) and quadratic (ppm/C2) terms of VREF over the box, about its centre.

    About the centre, a pure bow has no linear term, so the linear term is the
    tilt that no curvature correction removes.
    """
    if len(values) != len(temperatures) or len(values) < 3:
        raise ValueError("need one VREF per temperature, at three temperatures or more")
    centre = (max(temperatures) + min(temperatures)) / 2
    quadratic, linear, _ = numpy.polyfit(numpy.asarray(temperatures, dtype=float) - centre, values, 2)
    return float(linear) / nominal * 1e6, float(quadratic) / nominal * 1e6


def box_drift_ppm(values, temperatures, nominal=NOMINAL_VREF):
    if len(values) != len(temperatures) or len(values) < 2:
        raise ValueError("need one VREF per temperature, at two temperatures or more")
    span = max(temperatures) - min(temperatures)
    if not span > 0:
        raise ValueError("temperatures span no range")
    return (max(values) - min(values)) / (nominal * span) * 1e6
