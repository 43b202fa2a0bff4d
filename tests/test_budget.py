"""Error budget: its formulas, its inputs and the netlist copies it simulates."""

import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from budget import measure, pairs, table, terms, variants  # noqa: E402
from budget.values import BudgetInputError, parse_values, read_values  # noqa: E402

CASES = ROOT / "tests" / "cases"
GOOD_SIGMAS = CASES / "budget_sigmas_good.txt"
GOOD_POINT = CASES / "budget_sensitivities_good.txt"
GOOD_PROCESS = CASES / "budget_process_good.txt"
GOOD_MONTE_CARLO = CASES / "budget_monte_carlo_good.txt"


def good_inputs():
    return (read_values(GOOD_SIGMAS, terms.SIGMA_NAMES, positive=True), read_values(GOOD_POINT, terms.POINT_NAMES))


def term_named(budget, start):
    (term,) = [term for term in budget if term.name.startswith(start)]
    return term


# resistor term

def test_resistor_term_is_v_ptat_times_ratio_error():
    # 0.6 V of PTAT voltage, R_PTAT/R1 off by 0.1 %, divider gain 1.15
    assert terms.resistor_term(0.6, 0.001, 1.15) == pytest.approx(0.69e-3, rel=1e-9)
    assert terms.resistor_term(0.6, 0.001, 1.0) == pytest.approx(0.6e-3, rel=1e-9)


def test_ratio_spread_of_single_units():
    # one unit each of R1 and R2a, no ladder spread: R_PTAT/R1 spreads by root 2 of a unit
    spread = terms.ratio_spread(0.01, 0.0, r1_units=1, r2a_units=1, ladder_units=1, core_ohm=300.0, ladder_ohm=1e-9)
    assert spread == pytest.approx(0.01 * math.sqrt(2), rel=1e-6)


def test_resistor_term_in_the_budget():
    sigmas, point = good_inputs()
    unit = 0.0115 / math.sqrt(2)
    ladder = 0.0031 / math.sqrt(2)
    r2a, lad = 25 * 295, 33 * 28
    ptat = r2a + lad
    delta = math.sqrt(unit ** 2 / 9 + (r2a / ptat) ** 2 * unit ** 2 / 25 + (lad / ptat) ** 2 * ladder ** 2 / 33)
    term = term_named(terms.build_terms(sigmas, point), "R1 against R_PTAT")
    # VREF/VBG is 1.2 and V_PTAT 0.4 V in the case
    assert term.sigma_v == pytest.approx(1.2 * 0.4 * delta, rel=1e-9)
    assert term.sigma_v == pytest.approx(1.475e-3, rel=2e-3)


# mirror term

def test_mirror_term_halves_with_k_i():
    full = terms.mirror_term(0.25, 0.01, 0.5)
    half = terms.mirror_term(0.125, 0.01, 0.5)
    assert full == pytest.approx(1.25e-3, rel=1e-9)
    assert half == pytest.approx(0.625e-3, rel=1e-9)


def test_mirror_term_in_the_budget_halves_with_the_fold_current():
    sigmas, point = good_inputs()
    full = term_named(terms.build_terms(sigmas, point), "mirror").sigma_v
    point["imc_a"] = point["imc_a"] / 2
    half = term_named(terms.build_terms(sigmas, point), "mirror").sigma_v
    # K_I 0.25, delta 0.2 %, S_F 0.5 V
    assert full == pytest.approx(0.25e-3, rel=1e-9)
    assert half == pytest.approx(0.125e-3, rel=1e-9)


# other terms with known answers

def test_divider_term():
    # 3 and 20 units of 1 %: ratio 1 % x sqrt(1/3 + 1/20), times 1.2 V x 3/23
    expected = 1.2 * 3 / 23 * 0.01 * math.sqrt(1 / 3 + 1 / 20)
    assert terms.divider_term(1.2, 3, 20, 0.01) == pytest.approx(expected, rel=1e-9)


def test_replica_takes_its_own_spread():
    assert terms.replica_sigma(math.sqrt(1.25e-6), math.sqrt(0.5e-6)) == pytest.approx(1e-3, rel=1e-9)
    with pytest.raises(BudgetInputError):
        terms.replica_sigma(0.4e-3, 1e-3)


def test_unit_vbe_sigma_pools_the_groups():
    # every group at a unit spread of 2 mV per instance
    sigmas = {f"npn_{count}_dvbe": 2e-3 * math.sqrt(2) / math.sqrt(count) for count in (1, 8, 32)}
    assert pairs.unit_vbe_sigma(sigmas) == pytest.approx(2e-3, rel=1e-9)


def test_total_is_rss():
    assert terms.rss([3e-3, 4e-3]) == pytest.approx(5e-3)


def test_trim_needs_follow_the_offset_sign():
    process = read_values(GOOD_PROCESS)
    rows = {row["corner"]: row for row in terms.trim_rows(process, 0.018, package=0.008)}
    # hbt_bcs sits 10 mV low: it needs 36 mV up and 16 mV down
    assert rows["hbt_bcs"]["need_up"] == pytest.approx(0.036)
    assert rows["hbt_bcs"]["need_down"] == pytest.approx(0.016)
    # hbt_wcs sits 7 mV high: the other way round
    assert rows["hbt_wcs"]["need_up"] == pytest.approx(0.019)
    assert rows["hbt_wcs"]["need_down"] == pytest.approx(0.033)
    assert rows["tt"]["have_up"] == pytest.approx(0.047)
    assert rows["tt"]["have_down"] == pytest.approx(0.048)
    assert rows["hbt_bcs"]["margin"] == pytest.approx(0.011)


def test_process_term_is_half_the_res_span():
    process = read_values(GOOD_PROCESS)
    term = terms.process_term(process)
    assert 3 * term.sigma_v == pytest.approx(3e-3)
    assert not term.in_rss


# garbled inputs

@pytest.mark.parametrize("case, message", [
    ("garbled", "not 'name = value'"),
    ("missing", "missing mirror_di_rel"),
    ("nan", "not finite"),
    ("negative", "not above zero"),
])
def test_bad_sigma_file_raises(case, message):
    with pytest.raises(BudgetInputError, match=message):
        read_values(CASES / f"budget_sigmas_{case}.txt", terms.SIGMA_NAMES, positive=True)


@pytest.mark.parametrize("case", ["garbled", "missing", "nan", "negative"])
def test_bad_sigma_file_fails_the_command(case):
    done = subprocess.run(
        [sys.executable, "-m", "budget", "table", "--sigmas", str(CASES / f"budget_sigmas_{case}.txt"),
         "--sensitivities", str(GOOD_POINT), "--process", str(GOOD_PROCESS), "--monte-carlo", str(GOOD_MONTE_CARLO)],
        cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "budget:" in done.stderr
    assert "RSS" not in done.stdout


def test_good_files_make_the_table():
    done = subprocess.run(
        [sys.executable, "-m", "budget", "table", "--sigmas", str(GOOD_SIGMAS), "--sensitivities", str(GOOD_POINT),
         "--process", str(GOOD_PROCESS), "--monte-carlo", str(GOOD_MONTE_CARLO)],
        cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "RSS of the mismatch terms" in done.stdout


def test_missing_file_raises(tmp_path):
    with pytest.raises(BudgetInputError, match="missing file"):
        read_values(tmp_path / "sigmas.txt")


def test_missing_term_in_the_budget_raises():
    sigmas, point = good_inputs()
    del point["collector_gain"]
    with pytest.raises(BudgetInputError, match="collector_gain"):
        terms.build_terms(sigmas, point)


def test_nan_in_the_budget_raises():
    sigmas, point = good_inputs()
    point["q1_offset_gain"] = math.nan
    with pytest.raises(BudgetInputError, match="q1_offset_gain"):
        terms.build_terms(sigmas, point)


def test_duplicate_name_raises():
    with pytest.raises(BudgetInputError, match="twice"):
        parse_values("a = 1\na = 2\n")


# run logs and pair decks

def write_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_monte_carlo_reads_every_seed(tmp_path):
    values = [1195.0, 1200.0, 1205.0]
    for seed, value in enumerate(values, start=1):
        write_log(tmp_path / "spec" / "vref" / f"tt_sample_{seed}", f"Circuit\nvref_mv = {value:.10e}\n")
    found = measure.monte_carlo(tmp_path, 3)
    assert found["sigma_mv"] == pytest.approx(statistics.stdev(values))
    assert found["sigma_mv"] == pytest.approx(5.0)
    assert found["mean_mv"] == pytest.approx(1200.0)


def test_monte_carlo_missing_seed_fails(tmp_path):
    write_log(tmp_path / "spec" / "vref" / "tt_sample_1", "vref_mv = 1.2e+03\n")
    with pytest.raises(BudgetInputError, match="missing run log"):
        measure.monte_carlo(tmp_path, 2)


@pytest.mark.parametrize("text, message", [
    ("vref_mv = nan\n", "not finite"),
    ("no figure here\n", "no vref_mv"),
    ("vref_mv = 1.2e+03\nvref_mv = 1.3e+03\n", "twice"),
    ("Circuit\n\nError: no such vector\nvref_mv = 1.2e+03\n", "Error: no such vector"),
])
def test_bad_run_log_fails(tmp_path, text, message):
    write_log(tmp_path / "spec" / "vref" / "tt_sample_1", text)
    with pytest.raises(BudgetInputError, match=message):
        measure.monte_carlo(tmp_path, 1)


def test_pair_sigmas_known_spread():
    found = pairs.pair_sigmas({"npn_1_dvbe": [1e-3, -1e-3, 3e-3], "rppd_core_ohm": [290.0, 300.0, 310.0]})
    assert found["npn_1_dvbe"] == pytest.approx(2e-3)
    assert found["rppd_core_ohm"] == pytest.approx(300.0)


def test_pair_deck_override_must_find_its_parameter():
    text = pairs.deck_text("mos_pair.sp", {"i_fold": "2.5e-06"})
    assert "i_fold=2.5e-06" in text
    with pytest.raises(BudgetInputError):
        pairs.deck_text("mos_pair.sp", {"i_nothing": "1u"})


# netlist copies

CORE = """.subckt vref_core VBG C1 C2 C3 E PT AVSS
XQ3[1] C3 VBG E AVSS npn13G2 Nx=1 selft=0
XQ3[0] C3 VBG E AVSS npn13G2 Nx=1 selft=0
.ends
"""
BIAS = """.subckt vref_bias AVDD AVSS VBG E IBP VCP C3
XMD IBP IBP SD AVDD sg13_hv_pmos w=16u l=4u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XRD AVDD SD AVSS rppd w=0.5e-6 l=240e-6 m=1 b=0
.ends
"""
AMP = """.subckt vref_amp AVDD AVSS IBP VCP F1 F2 EAO
XRS1[1] AVDD S1_series[0] AVSS rppd w=2.5e-6 l=40e-6 m=1 b=0
XRS1[0] S1_series[0] S1 AVSS rppd w=2.5e-6 l=40e-6 m=1 b=0
XMB1 F1 IBP S1 AVDD sg13_hv_pmos w=80u l=4u ng=1 m=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XMC1 EAO VCP F1 F1 sg13_hv_pmos w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCC[0] EAO AVSS cap_cmim w=60e-6 l=60e-6 m=1
.ends
"""


def small_netlists():
    texts = {cell: f".subckt {cell} A\n.ends\n" for cell in variants.CELLS}
    texts["vref_core"] = CORE
    texts["vref_bias"] = BIAS
    texts["vref_amp"] = AMP
    return variants.Netlists(texts)


def test_bias_ratio_resizes_the_diode_only():
    netlists = small_netlists()
    # RS1 here is 2 x 16 squares and RD 480: 15 against MB/MD of 5, so the check refuses it
    with pytest.raises(BudgetInputError, match="RD/RS"):
        netlists.mirror_ratio()
    netlists.texts["vref_bias"] = BIAS.replace("l=240e-6", "l=80e-6")
    assert netlists.mirror_ratio() == pytest.approx(5.0)
    netlists.bias_ratio(6.0)
    assert netlists.mirror_ratio() == pytest.approx(6.0)
    (diode,) = netlists.instances("vref_bias", r"XMD$")
    assert " w=13.333333u " in diode and " as=4.5333333p " in diode and " ps=27.346667u " in diode
    (resistor,) = netlists.instances("vref_bias", r"XRD$")
    assert " l=9.6e-05 " in resistor
    assert netlists.texts["vref_amp"] == AMP


def test_series_source_moves_one_pin():
    netlists = small_netlists()
    netlists.series_source("vref_core", r"XQ3\[", 2, "q3_offset", 1e-3)
    lines = netlists.texts["vref_core"].splitlines()
    assert all(line.split()[2] == "budget_q3_offset" for line in lines if line.startswith("XQ3["))
    assert "Vbudget_q3_offset budget_q3_offset VBG 0.001" in lines
    assert lines[-1] == ".ends"


def test_current_sink_needs_its_node():
    netlists = small_netlists()
    netlists.current_sink("vref_amp", "F1", "collector", 2e-7)
    assert "Ibudget_collector F1 AVSS 2e-07" in netlists.texts["vref_amp"]
    with pytest.raises(BudgetInputError, match="no node"):
        netlists.current_sink("vref_amp", "F9", "collector", 2e-7)


def test_mismatch_only_keeps_one_group():
    netlists = small_netlists()
    netlists.mismatch_only({"vref_amp": [r"XMC1$"]})
    amp = netlists.texts["vref_amp"]
    assert "XMC1 EAO VCP F1 F1 sg13_hv_pmos w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u\n" in amp
    assert amp.count("mm_ok=0") == 3
    # capacitors are left alone: they do not move the operating point
    assert "cap_cmim w=60e-6 l=60e-6 m=1\n" in amp
    assert netlists.texts["vref_bias"].count("mm_ok=0") == 2
    assert netlists.texts["vref_core"].count("mm_ok=0") == 2


def test_ki_study_rows():
    from budget import ki_study

    sigmas, point = good_inputs()
    results = []
    for fold, spread in ((0.125, 0.003), (0.25, 0.002)):
        folded = dict(point, imc_a=fold * point["ic_a"])
        case = dict(sigmas, mirror_di_rel=spread)
        results.append({"fold": fold, "ratio": 4 * (1 + fold), "point": folded, "sigmas": case,
                         "terms": terms.build_terms(case, folded), "monte_carlo": {"sigma_mv": 5.0, "mean_mv": 1199.0},
                         "shares": {"mirror_sigma_mv": 0.1, "cascodes_sigma_mv": 0.01, "sources_sigma_mv": 0.2},
                         "noise": 100.0, "margin": 60.0, "replica_sigma_v": 1e-3, "replica_empty": 40 * fold})
    low, nominal = ki_study.study_rows(results)
    # at a fixed spread the term halves; with the circuit's own spread it falls to 0.75
    assert low["mirror_fixed"] == pytest.approx(nominal["mirror_fixed"] / 2)
    assert nominal["mirror_budget"] == pytest.approx(3 * 0.25 * 0.002 * 0.5)
    assert low["mirror_budget"] == pytest.approx(3 * 0.125 * 0.003 * 0.5)
    assert low["mirror_measured"] == pytest.approx(0.3e-3)
    text = ki_study.compose(results, 40, 200)
    assert "falls to 0.50 of its value at a fixed δ_mirror, to 0.75 in the budget" in text
    with pytest.raises(BudgetInputError):
        ki_study.study_rows(results[:1])


# the pair benches hold the schematics' devices

PAIR_DEVICES = [
    # schematic, instance, pair deck, how the deck writes that size
    ("vref_amp", "MB1", "mos_pair.sp", "w={w} l={l}"),
    ("vref_amp", "MC1", "mos_pair.sp", "w={w} l={l}"),
    ("vref_amp", "MM1", "mos_pair.sp", "w={w} l={l}"),
    ("vref_out", "MN", "mos_pair.sp", "w={w} l={l}"),
    ("vref_out", "MPD", "mos_pair.sp", "w={w} l={l}"),
    ("vref_amp", r"RS1\[5:0\]", "mos_pair.sp", "rppd w={w} l={l}"),
    ("vref_amp", r"RS1\[5:0\]", "rppd_pair.sp", "rppd w={w} l={l}"),
    ("vref_core", r"R1\[0:8\]", "rppd_pair.sp", "rppd w={w} l={l}"),
    ("vref_trim", "R0", "rppd_pair.sp", "rppd w={w} l={l}"),
    ("vref_out", r"RT\[0:2\]", "rppd_pair.sp", "rppd w={w} l={l}"),
]


def schematic_size(cell, name):
    text = (ROOT / "cells" / f"{cell}.sch").read_text()
    match = re.search(rf"name={name} (?:l=(\S+) w=(\S+)|w=(\S+) l=(\S+))", text)
    assert match, f"{name} not in {cell}.sch"
    length, width = (match.group(1), match.group(2)) if match.group(1) else (match.group(4), match.group(3))
    return width, length


@pytest.mark.parametrize("cell, name, deck, form", PAIR_DEVICES)
def test_pair_bench_sizes_are_the_schematics(cell, name, deck, form):
    width, length = schematic_size(cell, name)
    assert form.format(w=width, l=length) in (ROOT / "benches" / "pairs" / deck).read_text()


def test_degeneration_pair_has_the_schematics_unit_count():
    text = (ROOT / "cells" / "vref_amp.sch").read_text()
    units = int(re.search(r"name=RS1\[(\d+):0\]", text).group(1)) + 1
    width, length = schematic_size("vref_amp", r"RS1\[5:0\]")
    deck = (ROOT / "benches" / "pairs" / "mos_pair.sp").read_text()
    unit = re.escape(f"rppd w={width} l={length}")
    assert len(re.findall(rf"^XRS\d+ .* {unit}", deck, re.MULTILINE)) == units


def test_npn_pairs_have_the_replica_and_q1_groups():
    core = (ROOT / "cells" / "vref_core.sch").read_text()
    replica = int(re.search(r"name=Q3\[(\d+):0\]", core).group(1)) + 1
    q1 = int(re.search(r"name=Q1\[(\d+):0\]", core).group(1)) + 1
    deck = (ROOT / "benches" / "pairs" / "npn_pair.sp").read_text()
    assert f"XQ3R q3r 0 npn_group{replica}" in deck
    assert f"XQ3C q3c 0 npn_group{q1}" in deck
    assert all("selft=0" in line for line in deck.splitlines() if line.startswith("X") and " npn13G2 " in line)


def test_r1_vbe_excess_when_r1_alone_spreads():
    sigmas, point = good_inputs()
    # R2a so long that R1 holds the whole spread: the excess is V_T/V_PTAT
    point = dict(point, r2a_units=1e12, ptat_v=0.26)
    assert terms.r1_vbe_excess(sigmas, point, 0.026) == pytest.approx(0.1, rel=1e-6)


def test_csv_reads_back_what_the_budget_writes(tmp_path):
    from budget.table import csv_text, read_csv

    rows = [
        {"kind": "V_BE mismatch", "term": "Q1 against Q2", "sigma_mv": "5.8", "three_sigma_mv": "17.4"},
        {"kind": "resistor absolute tolerance", "term": "all rppd", "sigma_mv": "0.9", "three_sigma_mv": "2.7"},
        {"kind": "total", "term": "RSS of the mismatch terms", "sigma_mv": "6.3", "three_sigma_mv": "18.9"},
        {"kind": "total", "term": "Monte Carlo, vref bench, 40 seeds", "sigma_mv": "5.6", "three_sigma_mv": "16.8"},
    ]
    path = tmp_path / "budget.csv"
    path.write_text(csv_text(rows))
    terms, total, monte_carlo = read_csv(path)
    # the process term stays out, as it does of the RSS
    assert terms == [("V_BE mismatch", "Q1 against Q2", 17.4)]
    assert total == (6.3, 18.9) and monte_carlo == (5.6, 16.8)
    path.write_text(csv_text(rows[:2] + rows[3:]))
    with pytest.raises(BudgetInputError):
        read_csv(path)


# sensitivities by central differences

LINEAR_GAINS = {
    "q1_offset": 1.9, "q2_offset": -1.7, "q3_offset": 0.52, "cascode_offset": 0.031,
    "driver_offset": -0.0042, "output_offset": 0.0007, "collector": -0.52, "mirror": 0.13,
}
# I_MC/I_C rises by this fraction per volt of Q3 offset
FOLD_SLOPE = 3.0
NOMINAL_IC = 20e-6
NOMINAL_IMC = 5e-6


def applied_values(netlists):
    """Each budget source's value as the variant netlists carry it."""
    found = {}
    for text in netlists.texts.values():
        for line in text.splitlines():
            match = re.match(r"^[VI]budget_(\w+)\s+\S+\s+\S+\s+(\S+)$", line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def linear_response(gains, curvature=0.0):
    """A fake point bench: VREF linear in each applied offset and relative current, plus an even
    term that central differences cancel."""
    def simulate(folder, case, netlists):
        values = applied_values(netlists)
        vref = 1.2
        for name, value in values.items():
            if name in measure.CURRENTS:
                reference = NOMINAL_IC if measure.CURRENTS[name][3] == "ic_a" else NOMINAL_IMC
                relative = value / reference
            else:
                relative = value
            vref += gains[name] * relative + curvature * relative ** 2
        imc = NOMINAL_IMC * (1 + FOLD_SLOPE * values.get("q3_offset", 0.0))
        return {"vref_v": vref, "vbg_v": vref / 1.15, "ptat_v": 0.4, "ic_a": NOMINAL_IC,
                "ib_a": NOMINAL_IC + imc, "imc_a": imc, "imn_a": 10e-6}
    return simulate


def real_netlists():
    folder = ROOT / "build" / "netlist"
    if not (folder / "vref_core.spice").is_file():
        pytest.fail("build/netlist is missing: make netlist")
    return variants.Netlists.read(folder)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("jobs", [1, 4])
def test_sensitivities_recover_a_linear_response(tmp_path, sign, jobs):
    gains = {name: sign * gain for name, gain in LINEAR_GAINS.items()}
    point = measure.sensitivities(real_netlists(), tmp_path, jobs=jobs, simulate=linear_response(gains, 0.05))
    assert set(gains) == set(measure.OFFSETS) | set(measure.CURRENTS)
    for name, gain in gains.items():
        assert point[f"{name}_gain"] == pytest.approx(gain, rel=1e-6), name
    assert point["fold_q3_gain"] == pytest.approx(FOLD_SLOPE * NOMINAL_IMC / NOMINAL_IC, rel=1e-6)
    assert point["vref_v"] == pytest.approx(1.2, abs=1e-12)


def test_sensitivities_reject_a_failed_point(tmp_path):
    response = linear_response(LINEAR_GAINS)

    def broken(folder, case, netlists):
        point = response(folder, case, netlists)
        if case == "mirror_minus":
            point["vref_v"] = math.nan
        return point

    with pytest.raises(BudgetInputError, match="mirror_gain"):
        measure.sensitivities(real_netlists(), tmp_path, simulate=broken)


def test_each_term_is_printed_against_the_monte_carlo():
    sigmas, point = good_inputs()
    process = read_values(GOOD_PROCESS)
    monte_carlo = read_values(GOOD_MONTE_CARLO, ("mean_mv", "sigma_mv"))
    text, rows = table.compose(sigmas, point, process, monte_carlo)
    budget = terms.build_terms(sigmas, point)
    by_name = {row["term"]: row for row in rows}
    for term in budget:
        expected = term.sigma_v * 1e3 / monte_carlo["sigma_mv"]
        assert float(by_name[term.name]["ratio_to_monte_carlo"]) == pytest.approx(expected, abs=6e-4), term.name
    total = terms.rss(term.sigma_v for term in budget)
    assert float(by_name["RSS of the mismatch terms"]["ratio_to_monte_carlo"]) == pytest.approx(
        total * 1e3 / monte_carlo["sigma_mv"], abs=6e-4)
    # twice the Monte Carlo's sigma halves every ratio
    doubled = dict(monte_carlo, sigma_mv=2 * monte_carlo["sigma_mv"])
    _, halved = table.compose(sigmas, point, process, doubled)
    for row, half in zip(rows, halved):
        if row.get("ratio_to_monte_carlo") and row["kind"] != "total" or row["term"].startswith("RSS"):
            assert float(half["ratio_to_monte_carlo"]) == pytest.approx(float(row["ratio_to_monte_carlo"]) / 2, abs=6e-4)
    assert "Term/MC" in text
