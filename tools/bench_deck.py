"""Decks and simulator runs shared by the trim and drift benches."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from tools.trim_procedure import SimulationError, parse_vref, run_ngspice, trim

ROOT = Path(__file__).resolve().parents[1]
TOP_LEVEL = ROOT / "cells" / "lizard_vref.spice"

TESTER_TEMP = 27
TESTER_SUPPLY = 3.3
NOMINAL_VREF = 1.200
TRIM_BITS = 6

OSDI_MODELS = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

# drain and source 0.34 um long, as the kit's own default
LOAD_DEVICE = "sg13_hv_nmos w=10u l=5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u"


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
        for path in (setup.header, setup.netlist, TOP_LEVEL):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        setup.directory.mkdir(parents=True, exist_ok=True)
        write_spiceinit(setup.directory)
        return setup

    def describe(self):
        seed = f"seed {self.seed}" if self.seed else "no mismatch"
        return f"corner {self.corner or 'unnamed'}, {seed}, supply {self.supply:g} V"


def write_spiceinit(directory):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / model}.osdi" for model in OSDI_MODELS]
    Path(directory, ".spiceinit").write_text("\n".join(lines) + "\n")


def fixture(code, supply):
    if not 0 <= code < 2**TRIM_BITS:
        raise ValueError(f"trim code {code} out of range")
    lines = [
        "* supply",
        f"Vsupply supply 0 {supply}",
        "Rsupply supply avdd 1",
        "Csupply avdd 0 1n",
        "",
        f"* trim code {code}",
    ]
    for bit in reversed(range(TRIM_BITS)):
        level = supply if code >> bit & 1 else 0
        lines.append(f"Vtrim{bit} trim_source{bit} 0 {level}")
        lines.append(f"Rtrim{bit} trim_source{bit} trim{bit} 1k")
    lines += [
        "",
        "* ADC reference buffer input pair",
        f"XLOAD1 0 vref 0 0 {LOAD_DEVICE}",
        f"XLOAD2 0 vref 0 0 {LOAD_DEVICE}",
        "",
        "XDUT avdd 0 trim5 trim4 trim3 trim2 trim1 trim0 vref lizard_vref",
    ]
    return lines


def write_deck(setup, name, code, supply, control, temperature=TESTER_TEMP, nodeset=()):
    # The header carries the corner's .temp and vdd. A later .temp wins in ngspice
    # (.options temp does not), and the supply and trim levels are written as numbers
    # rather than {vdd}, so the tester's 27 C and 3.3 V hold at every corner.
    lines = [
        f"* lizard-vref {name}",
        f".include {setup.header}",
        f".temp {temperature}",
        f".include {setup.netlist}",
        f".include {TOP_LEVEL}",
        "* KLU solves the whole macro about five times faster than the default sparse solver.",
        ".option klu",
        "",
        *fixture(code, supply),
        *nodeset,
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


def simulate(setup, name, code, supply, control, temperature=TESTER_TEMP):
    # The whole macro's operating point does not always converge from ngspice's own
    # start. Over 40 mismatch seeds one failed without a nodeset at VREF and another
    # failed with it, so the nodeset deck is tried when the plain one fails. Where
    # both converge they agree to within 1 nV.
    failures = []
    for suffix, nodeset in (("", ()), ("_nodeset", (f".nodeset v(vref)={NOMINAL_VREF}",))):
        deck = write_deck(setup, name + suffix, code, supply, control, temperature, nodeset)
        try:
            return run_ngspice(deck, setup.directory)
        except SimulationError as error:
            failures.append(f"{deck.name}: {error}")
    raise SimulationError("; ".join(failures))


def read_vref(setup, name, code, supply, temperature=TESTER_TEMP):
    log = simulate(setup, name, code, supply, ["op", "let vref_v = v(vref)", "print vref_v"], temperature)
    check_temperatures(log, [temperature])
    return parse_vref(log)


def trim_on_tester(setup):
    # Every read is a separate run of the same netlist in which only the trim
    # sources change, so each run draws the same mismatch from the header's seed.
    def read_at_tester(code):
        return read_vref(setup, f"trim_code{code}", code, TESTER_SUPPLY)

    return trim(read_at_tester)


def box_drift_ppm(values, temperatures, nominal=NOMINAL_VREF):
    if len(values) != len(temperatures) or len(values) < 2:
        raise ValueError("need one VREF per temperature, at two temperatures or more")
    span = max(temperatures) - min(temperatures)
    if not span > 0:
        raise ValueError("temperatures span no range")
    return (max(values) - min(values)) / (nominal * span) * 1e6
