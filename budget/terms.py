"""The budget's terms: each source's sigma at VREF from a device sigma and a sensitivity."""

import math
from dataclasses import dataclass

from budget.pairs import unit_vbe_sigma
from budget.values import BudgetInputError

SIGMA_NAMES = (
    "npn_1_dvbe", "npn_8_dvbe", "npn_32_dvbe", "npn_8_32_dvbe",
    "rppd_core_rel", "rppd_ladder_rel", "rppd_divider_rel", "rppd_core_ohm", "rppd_ladder_ohm",
    "source_di_rel", "source_mos_di_rel", "source_rppd_di_rel",
    "cascode_dvg", "mirror_di_rel", "mirror_half_di_rel", "driver_dvg", "output_dvg",
)
POINT_NAMES = (
    "vref_v", "vbg_v", "ptat_v", "ic_a", "ib_a", "imc_a", "imn_a",
    "q1_offset_gain", "q2_offset_gain", "q3_offset_gain", "cascode_offset_gain", "driver_offset_gain",
    "output_offset_gain", "collector_gain", "mirror_gain",
    "q1_units", "q2_units", "q3_units", "r1_units", "r2a_units", "ladder_units", "top_units",
    "bottom_units", "output_units",
)
PROCESS_CORNERS = ("tt", "res_wcs", "res_bcs", "hbt_wcs", "hbt_bcs", "mos_ss", "mos_ff", "slow_trim", "fast_trim")
# the part of a package shift that OFFSET leaves to the PTAT trim: a shift of -8 mV
# needs one code past OFFSET's top, and any other shift leaves at most half a code
PACKAGE_OFFSET_V = 1e-3
# npn13G2 forward emission coefficient (model nf) times kT/q at 27 C
THERMAL_VOLTAGE = 1.018 * 8.617333e-5 * 300.15
TARGET_V = 1.200


@dataclass
class Term:
    kind: str
    name: str
    device_sigma: str
    sensitivity: str
    source: str
    sigma_v: float
    group: str = ""
    in_rss: bool = True


def resistor_term(v_ptat, delta_rr, divider_gain):
    """VREF shift of a relative error delta_rr in R_PTAT/R1: V_PTAT moves by V_PTAT·delta_rr."""
    return divider_gain * v_ptat * delta_rr


def mirror_term(k_i, delta_mirror, collector_gain):
    """VREF shift of a relative mirror error: the fold passes K_I·delta_mirror to the collectors."""
    return k_i * delta_mirror * collector_gain


def divider_term(vref, top_units, bottom_units, unit_sigma):
    """VREF shift of the divider's ratio error: VREF·R_top/(R_top + R_bot)·delta(R_top/R_bot)."""
    ratio_sigma = unit_sigma * math.sqrt(1 / top_units + 1 / bottom_units)
    return vref * top_units / (top_units + bottom_units) * ratio_sigma


def ratio_spread(core_sigma, ladder_sigma, r1_units, r2a_units, ladder_units, core_ohm, ladder_ohm):
    """Relative sigma of R_PTAT/R1, from per-instance unit sigmas; R_PTAT = R2a + the ladder's part."""
    r2a = r2a_units * core_ohm
    ladder = ladder_units * ladder_ohm
    ptat = r2a + ladder
    ptat_variance = (r2a / ptat) ** 2 * core_sigma ** 2 / r2a_units + (ladder / ptat) ** 2 * ladder_sigma ** 2 / ladder_units
    return math.sqrt(core_sigma ** 2 / r1_units + ptat_variance)


def replica_sigma(replica_pair, q1_pair):
    """Q3's own V_BE sigma: the 8-against-32 pair less the 32-unit group's part (its pair over root 2)."""
    variance = replica_pair ** 2 - q1_pair ** 2 / 2
    if variance <= 0:
        raise BudgetInputError(f"8-against-32 pair {replica_pair:.4g} V is within the 32-unit group's own spread")
    return math.sqrt(variance)


def r1_vbe_excess(sigmas, point, thermal_voltage):
    """How much R1's own V_BE change (I_C falls as R1 rises) adds to the resistor term, as a fraction."""
    core = sigmas["rppd_core_rel"] / math.sqrt(2)
    total = ratio_spread(core, sigmas["rppd_ladder_rel"] / math.sqrt(2), point["r1_units"], point["r2a_units"],
                         point["ladder_units"], sigmas["rppd_core_ohm"], sigmas["rppd_ladder_ohm"])
    share = core ** 2 / point["r1_units"] / total ** 2
    return math.sqrt(1 + share * ((1 + thermal_voltage / point["ptat_v"]) ** 2 - 1)) - 1


def rss(values):
    return math.sqrt(sum(value ** 2 for value in values))


def check_inputs(values, names, what, positive=False):
    missing = [name for name in names if name not in values]
    if missing:
        raise BudgetInputError(f"{what}: missing {', '.join(missing)}")
    for name in names:
        value = values[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BudgetInputError(f"{what}: {name} is not a finite number: {value!r}")
        if positive and value <= 0:
            raise BudgetInputError(f"{what}: {name} is not above zero: {value!r}")


def build_terms(sigmas, point):
    """Every mismatch term; sigmas are pair differences unless the name says otherwise."""
    check_inputs(sigmas, SIGMA_NAMES, "device sigmas", positive=True)
    check_inputs(point, POINT_NAMES, "sensitivities")
    units = ("q1_units", "q2_units", "q3_units", "r1_units", "r2a_units", "ladder_units", "top_units",
             "bottom_units", "output_units", "ic_a", "ib_a", "imc_a", "vref_v", "vbg_v", "ptat_v")
    check_inputs(point, units, "sensitivities", positive=True)
    root2 = math.sqrt(2)
    divider_gain = point["vref_v"] / point["vbg_v"]
    k_i = point["imc_a"] / point["ic_a"]
    source_ratio = point["ib_a"] / point["ic_a"]
    collector = abs(point["collector_gain"])
    terms = []

    # V_BE: independent draws of the Q1, Q2 and Q3 groups
    unit = unit_vbe_sigma(sigmas)
    q1 = unit / math.sqrt(point["q1_units"])
    q2 = unit / math.sqrt(point["q2_units"])
    terms.append(Term(
        "V_BE mismatch", f"Q1 ({point['q1_units']:.0f}) against Q2 ({point['q2_units']:.0f}), npn13G2 area",
        f"unit V_BE {unit * 1e3:.2f} mV",
        f"Q1 {abs(point['q1_offset_gain']):.2f}, Q2 {abs(point['q2_offset_gain']):.2f} V/V",
        "simulation: offset at the bases", rss([point["q1_offset_gain"] * q1, point["q2_offset_gain"] * q2]), "q1_q2"))
    # Q1's offset run moves Q1 against Q3 as well, so Q3 takes its own spread only.
    replica = replica_sigma(sigmas["npn_8_32_dvbe"], sigmas["npn_32_dvbe"])
    terms.append(Term(
        "V_BE mismatch", f"bias replica Q3 ({point['q3_units']:.0f} units)",
        f"V_BE {replica * 1e3:.3f} mV", f"{abs(point['q3_offset_gain']):.3f} V/V",
        "simulation: offset at Q3's bases", abs(point["q3_offset_gain"]) * replica, "q3"))

    # resistors
    delta_rr = ratio_spread(sigmas["rppd_core_rel"] / root2, sigmas["rppd_ladder_rel"] / root2, point["r1_units"],
                            point["r2a_units"], point["ladder_units"], sigmas["rppd_core_ohm"], sigmas["rppd_ladder_ohm"])
    terms.append(Term(
        "resistor mismatch", "R1 against R_PTAT (R2a and ladder)", f"R_PTAT/R1 {delta_rr * 100:.3f} %",
        f"V_PTAT {point['ptat_v']:.3f} V x {divider_gain:.3f}", "hand: V_PTAT·δ_RR·VREF/VBG",
        resistor_term(point["ptat_v"], delta_rr, divider_gain), "core_resistors"))
    divider_unit = sigmas["rppd_divider_rel"] / root2
    terms.append(Term(
        "resistor mismatch", f"divider R_top/R_bot ({point['top_units']:.0f}/{point['bottom_units']:.0f} units)",
        f"unit {divider_unit * 100:.3f} %",
        f"{point['vref_v'] * point['top_units'] / (point['top_units'] + point['bottom_units']):.3f} V",
        "hand: VREF·R_top/(R_top+R_bot)", divider_term(point["vref_v"], point["top_units"], point["bottom_units"],
                                                      divider_unit), "divider"))
    terms.append(Term(
        "resistor mismatch", "I_b degeneration RS1/RS2", f"I_b {sigmas['source_rppd_di_rel'] * 100:.3f} %",
        f"{collector:.3f} V x I_b/I_C {source_ratio:.3f}", "simulation: current at F1",
        collector * source_ratio * sigmas["source_rppd_di_rel"], "sources"))

    # transistors
    terms.append(Term(
        "transistor mismatch", "I_b sources MB1/MB2", f"I_b {sigmas['source_mos_di_rel'] * 100:.3f} %",
        f"{collector:.3f} V x I_b/I_C {source_ratio:.3f}", "simulation: current at F1",
        collector * source_ratio * sigmas["source_mos_di_rel"], "sources"))
    terms.append(Term(
        "transistor mismatch", "cascodes MC1/MC2", f"V_G {sigmas['cascode_dvg'] * 1e3:.3f} mV",
        f"{abs(point['cascode_offset_gain']):.4f} V/V", "simulation: offset at MC1's gate",
        abs(point["cascode_offset_gain"]) * sigmas["cascode_dvg"], "cascodes"))
    driver = sigmas["driver_dvg"] / root2
    terms.append(Term(
        "transistor mismatch", "driver MN", f"V_G {driver * 1e3:.3f} mV", f"{abs(point['driver_offset_gain']):.5f} V/V",
        "simulation: offset at MN's gate", abs(point["driver_offset_gain"]) * driver, "rest"))
    output = sigmas["output_dvg"] / root2 * math.sqrt(1 + 1 / point["output_units"])
    terms.append(Term(
        "transistor mismatch", f"output mirror MPD against MP ({point['output_units']:.0f})",
        f"V_G {output * 1e3:.3f} mV", f"{abs(point['output_offset_gain']):.5f} V/V",
        "simulation: offset at MPD's gate", abs(point["output_offset_gain"]) * output, "rest"))

    # folding
    terms.append(Term(
        "folding attenuation", f"mirror MM1/MM2 after K_I = {k_i:.3f}", f"I_D {sigmas['mirror_di_rel'] * 100:.3f} %",
        f"K_I x {collector:.3f} V", "hand: K_I·δ_mirror·S_F, S_F simulated",
        mirror_term(k_i, sigmas["mirror_di_rel"], collector), "mirror"))
    return terms


def process_term(process):
    """All rppd together: half the span between the res corners at the trim's conditions, as 3 sigma."""
    span = abs(process["res_wcs_code32_mv"] - process["res_bcs_code32_mv"]) / 2e3
    return Term("resistor absolute tolerance", "all rppd together (res wcs against bcs)", "kit res corners",
                "", "simulation: res corners, 27 C, 3.3 V", span / 3, "", in_rss=False)


def check_process(process):
    names = [f"{corner}_code{code}_mv" for corner in PROCESS_CORNERS for code in (0, 32, 63)]
    check_inputs(process, names, "process corners")


def trim_rows(process, mismatch_3sigma, mismatch_shift=0.0, package=PACKAGE_OFFSET_V, target=TARGET_V):
    """At each process corner: trim needed up and down against what the ladder gives (volts).

    A part sits at the corner's mid-code VREF plus the mismatch mean shift, within the mismatch
    3 sigma, and its target may move by the package offset either way.
    """
    check_process(process)
    rows = []
    for corner in PROCESS_CORNERS:
        mid = process[f"{corner}_code32_mv"] / 1e3
        offset = mid + mismatch_shift - target
        need_up = mismatch_3sigma + package - offset
        need_down = mismatch_3sigma + package + offset
        have_up = (process[f"{corner}_code63_mv"] - process[f"{corner}_code32_mv"]) / 1e3
        have_down = (process[f"{corner}_code32_mv"] - process[f"{corner}_code0_mv"]) / 1e3
        rows.append({"corner": corner, "offset": offset, "need_up": need_up, "have_up": have_up,
                     "need_down": need_down, "have_down": have_down,
                     "margin": min(have_up - need_up, have_down - need_down)})
    return rows
