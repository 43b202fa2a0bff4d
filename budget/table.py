"""The budget's table, beside the Monte Carlo, and its CSV for the datasheet."""

import csv
import io
import math

from budget import terms as budget_terms
from budget.variants import GROUPS
from budget.values import BudgetInputError


def markdown(header, rows):
    table = [header] + rows
    widths = [max(len(row[column]) for row in table) for column in range(len(header))]
    lines = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |" for row in table]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


def group_predictions(terms):
    groups = {}
    for term in terms:
        if term.group and term.in_rss:
            groups.setdefault(term.group, []).append(term.sigma_v)
    order = [group for group in GROUPS if group in groups]
    return {group: budget_terms.rss(groups[group]) for group in order}


def compose(sigmas, point, process, monte_carlo, shares=None, seeds=20, samples=40):
    """Text and CSV rows of the budget; shares may be None when they were not run."""
    terms = budget_terms.build_terms(sigmas, point)
    budget_terms.check_process(process)
    budget_terms.check_inputs(monte_carlo, ("mean_mv", "sigma_mv"), "Monte Carlo")
    if monte_carlo["sigma_mv"] <= 0:
        raise BudgetInputError(f"Monte Carlo: sigma {monte_carlo['sigma_mv']!r} is not above zero")
    absolute = budget_terms.process_term(process)
    total = budget_terms.rss(term.sigma_v for term in terms)
    mc_sigma = monte_carlo["sigma_mv"] / 1e3
    mc_shift = monte_carlo["mean_mv"] / 1e3 - process["tt_code32_mv"] / 1e3

    rows = []
    csv_rows = []
    for term in terms + [absolute]:
        three = 3 * term.sigma_v
        # the process term moves every seed alike, so the Monte Carlo's spread has no part of it
        ratio = f"{term.sigma_v / mc_sigma:.3f}" if term in terms else ""
        rows.append([term.kind, term.name, term.device_sigma, term.sensitivity, term.source,
                     f"{term.sigma_v * 1e3:.3f}", f"{three * 1e3:.2f}", ratio])
        csv_rows.append({"kind": term.kind, "term": term.name, "sigma_mv": f"{term.sigma_v * 1e3:.4f}",
                         "three_sigma_mv": f"{three * 1e3:.3f}", "source": term.source, "group": term.group,
                         "ratio_to_monte_carlo": ratio})
    rows.append(["total", "RSS of the mismatch terms", "", "", "budget", f"{total * 1e3:.3f}", f"{3 * total * 1e3:.2f}",
                 f"{total / mc_sigma:.3f}"])
    rows.append(["total", f"Monte Carlo, vref bench, {samples} seeds", "", "", "signoff sim, tt",
                 f"{mc_sigma * 1e3:.3f}", f"{3 * mc_sigma * 1e3:.2f}", "1.000"])
    csv_rows.append({"kind": "total", "term": "RSS of the mismatch terms", "sigma_mv": f"{total * 1e3:.4f}",
                     "three_sigma_mv": f"{3 * total * 1e3:.3f}", "source": "budget",
                     "ratio_to_monte_carlo": f"{total / mc_sigma:.3f}"})
    csv_rows.append({"kind": "total", "term": f"Monte Carlo, vref bench, {samples} seeds",
                     "sigma_mv": f"{mc_sigma * 1e3:.4f}", "three_sigma_mv": f"{3 * mc_sigma * 1e3:.3f}",
                     "source": "signoff sim, tt"})

    text = [
        "lizard-vref error budget at tt, 3.3 V, 27 C, mid-code",
        "",
        f"Device sigmas from the pair benches (seeds 1 to {seeds}, mismatch libraries); each term's sigma at VREF,",
        f"and its ratio to the sigma of the {samples}-seed Monte Carlo.",
        "",
        markdown(["Kind", "Term", "Device sigma", "Sensitivity", "From", "sigma mV", "3 sigma mV", "Term/MC"], rows),
    ]

    if shares is not None:
        predicted = group_predictions(terms)
        share_rows = []
        measured_variance = 0.0
        for group in predicted:
            key = f"{group}_sigma_mv"
            if key not in shares:
                continue
            budget_terms.check_inputs(shares, [key], "measured shares", positive=True)
            measured_variance += shares[key] ** 2
            share_rows.append([group, f"{predicted[group] * 1e3:.3f}", f"{shares[key]:.3f}",
                               f"{shares[key] / (predicted[group] * 1e3):.2f}"])
            for row in csv_rows:
                if row.get("group") == group:
                    row["measured_group_sigma_mv"] = f"{shares[key]:.4f}"
        if not share_rows:
            raise BudgetInputError("measured shares: no group of the budget")
        share_rows.append(["all groups, RSS", f"{total * 1e3:.3f}", f"{math.sqrt(measured_variance):.3f}",
                           f"{math.sqrt(measured_variance) / (total * 1e3):.2f}"])
        text += [
            "",
            f"Measured shares: the vref bench over the same {samples} seeds with mismatch on one group of",
            "devices only (mm_ok=0 on every other), all leaves from their schematics.",
            "",
            markdown(["Group", "Budget sigma mV", "Measured sigma mV", "Measured/budget"], share_rows),
        ]

    trim_rows = budget_terms.trim_rows(process, 3 * total, mc_shift)
    worst_up = max(trim_rows, key=lambda row: row["need_up"])
    worst_down = max(trim_rows, key=lambda row: row["need_down"])
    tight = min(trim_rows, key=lambda row: row["margin"])
    text += [
        "",
        f"Trim range at 27 C and 3.3 V. A part's centre is the corner's mid-code VREF plus the Monte Carlo's mean",
        f"shift ({mc_shift * 1e3:+.2f} mV); the trim must reach the mismatch 3 sigma of the budget"
        f" ({3 * total * 1e3:.1f} mV) and the package shift that OFFSET leaves to it (±{budget_terms.PACKAGE_OFFSET_V * 1e3:.0f} mV) beyond it,",
        "and the ladder's reach is VREF at codes 63 and 0 against code 32 at that corner.",
        "",
        markdown(["Corner", "Centre - 1.200 V, mV", "Need up mV", "Ladder up mV", "Need down mV", "Ladder down mV",
                  "Margin mV"],
                 [[row["corner"], f"{row['offset'] * 1e3:+.2f}", f"{row['need_up'] * 1e3:.1f}",
                   f"{row['have_up'] * 1e3:.1f}", f"{row['need_down'] * 1e3:.1f}", f"{row['have_down'] * 1e3:.1f}",
                   f"{row['margin'] * 1e3:+.1f}"] for row in trim_rows]),
        "",
        f"Needed: up {worst_up['need_up'] * 1e3:.1f} mV ({worst_up['corner']}), down {worst_down['need_down'] * 1e3:.1f} mV"
        f" ({worst_down['corner']}); the ladder reaches up {process['tt_code63_mv'] - process['tt_code32_mv']:.1f} and"
        f" down {process['tt_code32_mv'] - process['tt_code0_mv']:.1f} mV at tt; least margin"
        f" {tight['margin'] * 1e3:+.1f} mV ({tight['corner']}).",
    ]

    k_i = point["imc_a"] / point["ic_a"]
    half = sigmas["mirror_half_di_rel"] / sigmas["mirror_di_rel"]
    text += [
        "",
        "Notes",
        f"- The resistor absolute tolerance is a process term: it moves every part alike, so it is left out of the"
        f" RSS and enters the trim range through the corners' mid-code offsets (res corners alone:"
        f" {process['res_wcs_code32_mv'] - process['tt_code32_mv']:+.2f} and"
        f" {process['res_bcs_code32_mv'] - process['tt_code32_mv']:+.2f} mV).",
        f"- The resistor term is V_PTAT·δ_RR alone. R1 also sets I_C, so Q1's V_BE falls by n·V_T·δR1 as well;"
        f" that adds {100 * budget_terms.r1_vbe_excess(sigmas, point, budget_terms.THERMAL_VOLTAGE):.1f} % to the"
        f" term and is left out.",
        f"- S_F = {abs(point['collector_gain']):.3f} V per unit relative collector current error (current drawn"
        f" at F1). The mirror term is K_I·δ_mirror·S_F with K_I = I_MC/I_C = {k_i:.3f} at the operating point;"
        f" current drawn at EAO gives {abs(point['mirror_gain']):.4f} V per unit mirror error, against"
        f" K_I·S_F = {k_i * abs(point['collector_gain']):.4f} V.",
        f"- The mirror term halves with K_I in the formula at a fixed δ_mirror, while in the circuit δ_mirror itself"
        f" rises at the lower current: the mirror pair gives {sigmas['mirror_di_rel'] * 100:.3f} % at"
        f" {point['imc_a'] * 1e6:.2f} uA and {sigmas['mirror_half_di_rel'] * 100:.3f} % at half of it, so half of"
        f" K_I leaves {half / 2:.2f} of the term, not 0.50 (make ki_study measures it).",
        "- The bias mirror (MD, RD against MB, RS) and the replica cascode move both I_b sources alike: they change"
        " K_I, not the balance of the collectors, and have no term; their share is in group rest.",
    ]
    return "\n".join(text) + "\n", csv_rows


def csv_text(rows):
    # a group's measured sigma stands on each of its terms' rows
    columns = ["kind", "term", "sigma_mv", "three_sigma_mv", "source", "group", "measured_group_sigma_mv",
               "ratio_to_monte_carlo"]
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=columns, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({column: row.get(column, "") for column in columns})
    return buffer.getvalue()


def read_csv(path):
    """The budget's CSV: ([(kind, term, three_sigma_mv)] of the mismatch terms, the RSS total's
    (sigma_mv, three_sigma_mv), the Monte Carlo's (sigma_mv, three_sigma_mv)).

    The process term (resistor absolute tolerance) is left out, as the RSS leaves it out.
    """
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise BudgetInputError(f"{path}: {error}") from None
    terms, totals, monte_carlo = [], [], []
    for row in rows:
        try:
            kind, term = row["kind"], row["term"]
            sigma, three_sigma = float(row["sigma_mv"]), float(row["three_sigma_mv"])
        except (KeyError, TypeError, ValueError):
            raise BudgetInputError(f"{path}: unreadable row {row}") from None
        if not all(math.isfinite(value) and value >= 0 for value in (sigma, three_sigma)):
            raise BudgetInputError(f"{path}: {term} is {sigma} mV")
        if kind == "total" and term.startswith("RSS"):
            totals.append((sigma, three_sigma))
        elif kind == "total" and term.startswith("Monte Carlo"):
            monte_carlo.append((sigma, three_sigma))
        elif kind != "resistor absolute tolerance":
            terms.append((kind, term, three_sigma))
    if len(totals) != 1 or len(monte_carlo) != 1 or not terms:
        raise BudgetInputError(f"{path}: needs terms, one RSS total and one Monte Carlo row")
    if not totals[0][0] > 0:
        raise BudgetInputError(f"{path}: the RSS total is zero")
    return terms, totals[0], monte_carlo[0]
