"""K_I study: the budget, a Monte Carlo and the noise at three fold ratios, outside sign-off.

Each K_I is a variant of the netlists with the I_b mirror resized in vref_bias (MD and RD), so
I_b = (1 + K_I)·I_C while the amplifier keeps its devices. Every leaf runs from its schematic.
"""

import time
from pathlib import Path

from budget import measure, pairs, runs, table, terms, variants
from budget.values import BudgetInputError, write_values

NETLISTS = Path(__file__).resolve().parent.parent / "build" / "netlist"
FOLDS = (0.125, 0.25, 0.5)
SHARE_GROUPS = ("mirror", "cascodes", "sources")


def fold_netlists(base, fold):
    netlists = base.copy()
    ratio = (1 + fold) * base.count("vref_core", r"XQ1\[") / base.count("vref_core", r"XQ3\[")
    netlists.bias_ratio(ratio)
    return netlists, ratio


def study_one(base, fold, folder, samples, seeds):
    netlists, ratio = fold_netlists(base, fold)
    point = measure.sensitivities(netlists, folder / "sensitivity")
    write_values(folder / "sensitivities.txt", point, [f"K_I {fold}: operating point and sensitivities"])
    sigmas = pairs.pair_sigmas(pairs.run_pairs(folder / "pairs", range(1, seeds + 1), pairs.operating_currents(point)))
    write_values(folder / "sigmas.txt", sigmas, [f"K_I {fold}: pair benches at this K_I's currents, seeds 1 to {seeds}"])
    budget = terms.build_terms(sigmas, point)

    # the replica draw, in its own sigmas, that empties the fold (linear in Q3's offset)
    replica = terms.replica_sigma(sigmas["npn_8_32_dvbe"], sigmas["npn_32_dvbe"])
    if point["fold_q3_gain"] <= 0:
        raise BudgetInputError(f"K_I {fold}: the fold current does not rise with Q3's current")
    empty = point["imc_a"] / point["ic_a"] / point["fold_q3_gain"] / replica

    config = variants.write_variant(folder / "variant", netlists, f"K_I {fold}: I_b mirror {ratio:g}:1")
    monte_carlo = measure.run_monte_carlo(config, folder / "monte_carlo", samples, schematic=True)
    shares = measure.shares(netlists, folder / "shares", SHARE_GROUPS, samples)
    runs.signoff_sim(config, ["noise", "loop"], folder / "noise_loop", samples=0, schematic=True)
    noise = runs.run_figures(folder / "noise_loop", "noise", "tt", ["vn_1k_nv"])["vn_1k_nv"]
    margin = runs.run_figures(folder / "noise_loop", "loop", "tt", ["pm_deg"])["pm_deg"]
    return {"fold": fold, "ratio": ratio, "point": point, "sigmas": sigmas, "terms": budget,
            "monte_carlo": monte_carlo, "shares": shares, "noise": noise, "margin": margin,
            "replica_sigma_v": replica, "replica_empty": empty}


def group_sigma(budget, group):
    return terms.rss(term.sigma_v for term in budget if term.group == group)


def study_rows(results):
    """Numbers of each K_I (3 sigma at VREF in volts); the fixed-δ mirror term keeps K_I = 0.25's spread."""
    if not results:
        raise BudgetInputError("K_I study: no result")
    reference = next((result for result in results if result["fold"] == 0.25), None)
    if reference is None:
        raise BudgetInputError("K_I study: no run at K_I = 0.25 to hold the mirror spread fixed")
    fixed_delta = reference["sigmas"]["mirror_di_rel"]
    rows = []
    for result in results:
        point = result["point"]
        k_i = point["imc_a"] / point["ic_a"]
        shares = result["shares"]
        rows.append({
            "fold": result["fold"], "ratio": result["ratio"], "k_i": k_i, "imc_a": point["imc_a"], "ib_a": point["ib_a"],
            "delta_mirror": result["sigmas"]["mirror_di_rel"],
            "mirror_fixed": 3 * terms.mirror_term(k_i, fixed_delta, abs(point["collector_gain"])),
            "mirror_budget": 3 * group_sigma(result["terms"], "mirror"),
            "mirror_measured": 3e-3 * shares["mirror_sigma_mv"],
            "cascodes_budget": 3 * group_sigma(result["terms"], "cascodes"),
            "cascodes_measured": 3e-3 * shares["cascodes_sigma_mv"],
            "sources_budget": 3 * group_sigma(result["terms"], "sources"),
            "sources_measured": 3e-3 * shares["sources_sigma_mv"],
            "total_budget": 3 * terms.rss(term.sigma_v for term in result["terms"]),
            "monte_carlo": 3e-3 * result["monte_carlo"]["sigma_mv"], "mean_mv": result["monte_carlo"]["mean_mv"],
            "noise": result["noise"], "margin": result["margin"], "replica_sigma_v": result["replica_sigma_v"],
            "replica_empty": result["replica_empty"],
        })
    return rows


def compose(results, samples, seeds):
    rows = study_rows(results)
    first = [[f"{row['fold']:g}", f"{row['k_i']:.3f}", f"{row['imc_a'] * 1e6:.2f}", f"{row['delta_mirror'] * 100:.3f}",
              f"{row['mirror_fixed'] * 1e3:.3f}", f"{row['mirror_budget'] * 1e3:.3f}", f"{row['mirror_measured'] * 1e3:.3f}",
              f"{row['cascodes_budget'] * 1e3:.4f}", f"{row['cascodes_measured'] * 1e3:.4f}",
              f"{row['sources_budget'] * 1e3:.3f}", f"{row['sources_measured'] * 1e3:.3f}"] for row in rows]
    second = [[f"{row['fold']:g}", f"{row['ratio']:g}:1", f"{row['ib_a'] * 1e6:.2f}", f"{row['total_budget'] * 1e3:.2f}",
               f"{row['monte_carlo'] * 1e3:.2f}", f"{row['mean_mv']:.2f}", f"{row['noise']:.1f}", f"{row['margin']:.1f}",
               f"{row['replica_empty']:.1f}"] for row in rows]
    by_fold = {row["fold"]: row for row in rows}
    notes = []
    if 0.125 in by_fold:
        low, nominal = by_fold[0.125], by_fold[0.25]
        notes.append(
            f"- From K_I = 0.25 to 0.125 the mirror term falls to {low['mirror_fixed'] / nominal['mirror_fixed']:.2f}"
            f" of its value at a fixed δ_mirror, to {low['mirror_budget'] / nominal['mirror_budget']:.2f} in the budget"
            f" with the pair's own δ_mirror at the lower current, and to"
            f" {low['mirror_measured'] / nominal['mirror_measured']:.2f} in the measured shares.")
    notes.append(
        "- 'Fold empties at' is the replica draw, in sigmas of Q3's own V_BE spread"
        f" ({by_fold[0.25]['replica_sigma_v'] * 1e3:.3f} mV at K_I = 0.25), that takes I_MC to zero: K_I over"
        " dK_I/dV_BE3 from the ±1 mV offset runs, a linear estimate. Beyond it the cascodes cut off and the"
        " amplifier no longer balances the collectors.")
    text = [
        "lizard-vref K_I study at tt, 3.3 V, 27 C, mid-code, every leaf from its schematic (--schematic)",
        "",
        "Each K_I is a copy of the netlists under build/budget/ki_*/ with the I_b mirror (MD width, RD length in",
        "vref_bias) set to (1 + K_I)·4:1; the amplifier's devices are unchanged. 3 sigma at VREF in mV; the",
        f"measured columns are the vref bench over {samples} seeds with mismatch on that group only. Pair benches at",
        f"each K_I's currents, seeds 1 to {seeds}. 'Fixed δ' keeps the mirror spread of K_I = 0.25 and scales K_I alone.",
        "",
        table.markdown(["K_I set", "K_I at op", "I_MC uA", "δ_mirror %", "Mirror fixed δ", "Mirror budget",
                        "Mirror measured", "Cascodes budget", "Cascodes measured", "I_b sources budget",
                        "I_b sources measured"], first),
        "",
        table.markdown(["K_I set", "I_b mirror", "I_b uA", "Budget RSS 3σ", f"Monte Carlo 3σ ({samples})",
                        "MC mean mV", "Noise 1 kHz nV/rtHz", "Phase margin deg", "Fold empties at, σ"], second),
        "",
        "Notes",
        *notes,
    ]
    return "\n".join(text) + "\n"


def run(out, samples=40, seeds=200):
    started = time.monotonic()
    base = variants.Netlists.read(NETLISTS)
    results = []
    for fold in FOLDS:
        folder = out / f"ki_{fold:g}"
        results.append(study_one(base, fold, folder, samples, seeds))
    text = compose(results, samples, seeds)
    text += f"\nRun: python3 -m budget ki-study (make ki_study), {time.monotonic() - started:.0f} s.\n"
    out.mkdir(parents=True, exist_ok=True)
    (out / "ki_study.txt").write_text(text)
    print(text, end="")
    return 0
