"""The budget's simulations: sensitivities, process corners, the Monte Carlo and measured shares."""

import concurrent.futures
import math
import statistics
from pathlib import Path

from budget import runs, variants
from budget.terms import PROCESS_CORNERS
from budget.values import BudgetInputError

POINT_FIGURES = ("vref_v", "vbg_v", "ptat_v", "ib1_a", "ib2_a", "imc1_a", "imc2_a", "imn_a")

# Offsets in series with a pin, and currents drawn from a node, each run at +step and -step.
# The MOS offsets are larger because their sensitivities are small.
OFFSETS = {
    "q1_offset": ("vref_core", r"XQ1\[", 2, 1e-3),
    "q2_offset": ("vref_core", r"XQ2\[", 2, 1e-3),
    "q3_offset": ("vref_core", r"XQ3\[", 2, 1e-3),
    "cascode_offset": ("vref_amp", r"XMC1$", 2, 20e-3),
    "driver_offset": ("vref_out", r"XMN$", 2, 20e-3),
    "output_offset": ("vref_out", r"XMPD$", 2, 20e-3),
}
# about 1 % of I_C at F1 and of I_MC at EAO
CURRENTS = {
    "collector": ("vref_amp", "F1", 0.2e-6, "ic_a"),
    "mirror": ("vref_amp", "EAO", 0.05e-6, "imc_a"),
}
MID_CODE = 32


def structure(netlists):
    """Unit counts that the budget's formulas need, from the netlists."""
    counts = {
        "q1_units": netlists.count("vref_core", r"XQ1\["),
        "q2_units": netlists.count("vref_core", r"XQ2\["),
        "q3_units": netlists.count("vref_core", r"XQ3\["),
        "r1_units": netlists.count("vref_core", r"XR1\["),
        "r2a_units": netlists.count("vref_core", r"XR2A\["),
        # code c closes the switch at tap c, below ladder units 0 to c
        "ladder_units": MID_CODE + 1,
        "top_units": netlists.count("vref_out", r"XRT\["),
        "bottom_units": netlists.count("vref_out", r"XRB\["),
        "output_units": netlists.count("vref_out", r"XMP\["),
    }
    empty = [name for name, count in counts.items() if count == 0]
    if empty:
        raise BudgetInputError(f"netlists have no units for {', '.join(empty)}")
    if netlists.count("vref_trim", r"XR\d") < MID_CODE + 1:
        raise BudgetInputError("vref_trim has fewer ladder units than mid-code needs")
    return counts


def _point(out):
    figures = runs.run_figures(out, "point", "tt", POINT_FIGURES)
    ic = (figures["ib1_a"] - figures["imc1_a"] + figures["ib2_a"] - figures["imc2_a"]) / 2
    return {
        "vref_v": figures["vref_v"], "vbg_v": figures["vbg_v"], "ptat_v": figures["ptat_v"], "ic_a": ic,
        "ib_a": (figures["ib1_a"] + figures["ib2_a"]) / 2, "imc_a": (figures["imc1_a"] + figures["imc2_a"]) / 2,
        "imn_a": figures["imn_a"],
    }


def simulate_point(folder, case, netlists):
    """The point bench at tt on one variant: the operating point that _point gives."""
    config = variants.write_variant(folder / case, netlists, f"sensitivity case {case}")
    runs.signoff_sim(config, ["point"], folder / case / "out", samples=0, jobs=1, schematic=True)
    return _point(folder / case / "out")


def sensitivities(netlists, folder, jobs=2, simulate=simulate_point):
    """The nominal operating point and dVREF of every offset and current, by central differences.

    simulate(folder, case, netlists) gives a case's operating point; tests pass their own.
    """
    folder = Path(folder)
    cases = {"nominal": netlists.copy()}
    for name, (cell, pattern, pin, step) in OFFSETS.items():
        for sign, label in ((1, "plus"), (-1, "minus")):
            variant = netlists.copy()
            variant.series_source(cell, pattern, pin, name, sign * step)
            cases[f"{name}_{label}"] = variant
    for name, (cell, node, step, _) in CURRENTS.items():
        for sign, label in ((1, "plus"), (-1, "minus")):
            variant = netlists.copy()
            variant.current_sink(cell, node, name, sign * step)
            cases[f"{name}_{label}"] = variant

    def run(case):
        return case, simulate(folder, case, cases[case])

    # two signoff runs of one job each: two ngspice processes at most
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        points = dict(pool.map(run, cases))

    result = dict(points["nominal"])
    for name, (_, _, _, step) in OFFSETS.items():
        change = points[f"{name}_plus"]["vref_v"] - points[f"{name}_minus"]["vref_v"]
        result[f"{name}_gain"] = change / (2 * step)
    # Q3's offset moves I_b against I_C, so the fold current K_I·I_C with it
    plus, minus = points["q3_offset_plus"], points["q3_offset_minus"]
    result["fold_q3_gain"] = (plus["imc_a"] / plus["ic_a"] - minus["imc_a"] / minus["ic_a"]) / (2 * OFFSETS["q3_offset"][3])
    for name, (_, _, step, reference) in CURRENTS.items():
        change = points[f"{name}_plus"]["vref_v"] - points[f"{name}_minus"]["vref_v"]
        result[f"{name}_gain"] = change / (2 * step / result[reference])
    bad = [name for name, value in result.items() if not math.isfinite(value)]
    if bad:
        raise BudgetInputError(f"sensitivities: {', '.join(bad)} not finite")
    result.update(structure(netlists))
    return result


def process(netlists, folder):
    """VREF at codes 0, 32 and 63 at tt and at each trim-condition corner, nominal devices."""
    folder = Path(folder)
    config = variants.write_variant(folder, netlists, "process corners at the trim's supply and temperature")
    runs.signoff_sim(config, ["range"], folder / "out", corners=",".join(PROCESS_CORNERS), samples=0,
                     schematic=True)
    result = {}
    for corner in PROCESS_CORNERS:
        names = [f"vref_code{code}_mv" for code in (0, 32, 63)]
        figures = runs.run_figures(folder / "out", "range", corner, names)
        for code in (0, 32, 63):
            result[f"{corner}_code{code}_mv"] = figures[f"vref_code{code}_mv"]
    return result


def monte_carlo(out, samples):
    """Per-seed VREF of a vref-bench Monte Carlo at tt, its mean and sigma (mV)."""
    values = runs.seed_figures(out, "vref", "tt", "vref_mv", samples)
    result = {f"seed_{seed}_vref_mv": value for seed, value in enumerate(values, start=1)}
    result["mean_mv"] = statistics.fmean(values)
    result["sigma_mv"] = statistics.stdev(values)
    return result


def run_monte_carlo(config, out, samples, schematic=False):
    runs.signoff_sim(config, ["vref"], out, samples=samples, schematic=schematic)
    return monte_carlo(out, samples)


def shares(netlists, folder, groups, samples):
    """VREF sigma over the seeds with mismatch on one group of devices only."""
    folder = Path(folder)
    result = {}
    for group in groups:
        variant = netlists.copy()
        if variants.GROUPS[group] is None:
            variant.mismatch_without(variants.group_patterns([name for name, patterns in variants.GROUPS.items()
                                                              if patterns is not None]))
        else:
            variant.mismatch_only(variants.GROUPS[group])
        config = variants.write_variant(folder / group, variant, f"mismatch on group {group} only")
        found = run_monte_carlo(config, folder / group / "out", samples, schematic=True)
        result[f"{group}_sigma_mv"] = found["sigma_mv"]
        result[f"{group}_mean_mv"] = found["mean_mv"]
    return result
