"""The datasheet's tables and plot-data readers against small cases in tests/cases."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "datasheet.py"

sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402
from results_table import ResultsError  # noqa: E402

BENCHES = ("vref", "drift", "psrr", "trim", "model")
CELLS = """* The cells of bench
* vref_core, extracted by the project
.subckt vref_core A B
.ends vref_core
* vref_amp, extracted by Magic
.subckt vref_amp A B
.ends vref_amp
* vref_out
.subckt vref_out A B
.ends vref_out
"""

# figures of the plot-run cases, as their benches printed them
LADDER_MIN_STEP_MV = 1.5139639162
LADDER_MID_CODE_V = 1.1986821851
PSRR_10K_DB = 68.02465
DRIFT_TC_PPM = 11.068


def gds(path, width, height):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("leaf")
    layer = layout.layer(8, 0)
    top.shapes(layer).insert(db.DBox(-2.0, 5.0, -2.0 + width, 5.0 + height))
    layout.write(str(path))


def project(tmp_path):
    """A sign-off run, its configuration, two drawn leaves and a datasheet, in tmp_path."""
    shutil.copy(CASES / "datasheet_config.toml", tmp_path / "config.toml")
    shutil.copy(CASES / "datasheet_corners.toml", tmp_path / "corners.toml")
    shutil.copy(CASES / "datasheet_skeleton.rst", tmp_path / "datasheet.rst")
    run = tmp_path / "runs" / "macro"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_values.csv", run / "spec" / "values.csv")
    shutil.copy(CASES / "datasheet_report.json", run / "report.json")
    for bench in BENCHES:
        for corner in ("tt", "slow", "fast"):
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(CELLS)
            if bench == "model":
                shutil.copy(CASES / "datasheet_model_card.model", folder / "lizard_vref_fit.model")
                shutil.copy(CASES / "datasheet_model_log.txt", folder / "command.log")
    (tmp_path / "layout").mkdir()
    gds(tmp_path / "layout" / "vref_core.gds", 12.5, 40.0)
    gds(tmp_path / "layout" / "vref_amp.gds", 30.0, 7.3)
    for leaf in datasheet.LEAVES:
        (tmp_path / "runs" / leaf).mkdir()
        shutil.copy(CASES / "datasheet_leaf_report.json", tmp_path / "runs" / leaf / "report.json")
    return tmp_path


def run_script(folder, *extra):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "runs/macro", "--config", "config.toml",
         "--datasheet", "datasheet.rst", "--layout", "layout", *extra],
        cwd=folder,
        capture_output=True,
        text=True,
    )


def table_rows(text):
    """{row name: cells} of the electrical list-table."""
    rows, cells = {}, None
    for line in text.split(".. generated electrical")[1].split(".. end of generated electrical")[0].splitlines():
        if line.startswith("   * -"):
            cells = [line[6:].strip()]
            rows[cells[0].strip("`")] = cells
        elif line.startswith("     -") and cells is not None:
            cells.append(line[6:].strip())
    return rows


# ---------------------------------------------------------------- tables


def test_spread_picks_least_and_greatest_in_either_order():
    rising = [("tt", 11.0, "", ""), ("slow", 10.2, "", ""), ("fast", 12.5, "", "")]
    falling = [("tt", 68.0, "", ""), ("slow", 70.5, "", ""), ("fast", 66.7, "", "")]
    assert datasheet.spread(rising)[:3] == (10.2, 11.0, 12.5)
    assert datasheet.spread(falling)[:3] == (66.7, 68.0, 70.5)
    assert datasheet.spread(falling)[3] == "tt, slow, fast"


def test_spread_of_seeds_has_no_typical():
    seeds = [("tt sample 1", 0.4, "", ""), ("tt sample 2", -0.6, "", ""), ("tt sample 3", 0.1, "", "")]
    assert datasheet.spread(seeds) == (-0.6, None, 0.4, "tt, 3 seeds")


def test_spread_of_one_figure_is_typical_only():
    assert datasheet.spread([("tt, sigma of 3 samples", 5.61, "", "")]) == (None, 5.61, None, "tt, sigma of 3 samples")


@pytest.mark.parametrize("where", ["hot", "", "tt2 sample 1"])
def test_spread_fails_on_unknown_corner(where):
    with pytest.raises(ResultsError):
        datasheet.spread([(where, 1.0, "", "")])


def test_spread_fails_on_nan():
    with pytest.raises(ResultsError):
        datasheet.spread([("tt", math.nan, "", ""), ("slow", 1.0, "", "")])


def test_tables_written_between_markers(tmp_path):
    folder = project(tmp_path)
    result = run_script(folder)
    assert result.returncode == 0, result.stderr
    text = (folder / "datasheet.rst").read_text()
    assert text.startswith("Datasheet test case\n")
    assert text.endswith("\n\nText after the tables.\n")
    assert "old table" not in text and "old corners" not in text

    rows = table_rows(text)
    # Row, Parameter, At, Min, Typ, Max, Unit, Limit, Status, Run, Source
    source = "extracted vref_amp and vref_core, other blocks schematic"
    assert rows["drift"][2:] == ["tt, slow, fast", "10.2", "11", "12.5", "ppm/C", "≤ 50; stretch ≤ 25",
                                 "met; stretch met", "``signoff run config.toml``, bench drift", source]
    assert rows["psrr"][3:6] == ["66.7", "68", "70.5"]
    assert rows["vref_mid"][2:6] == ["tt", "", "1198.7", ""]
    assert rows["untrimmed_3sigma"][2:6] == ["tt, sigma of 3 samples", "", "σ = 5.61, 3σ = 16.83", ""]
    assert rows["trimmed_seeds"][1:6] == ["mean \\|VREF - 1.200 V\\| after the trim, every seed",
                                          "tt, 3 seeds", "-0.6", "", "0.4"]
    assert rows["model_drift"][3:6] == ["8.25", "9.5", "9.75"]
    assert rows["model_drift"][-1] == "model"
    assert rows["model_agreement"][3:] == ["", "", "", "mV", "≤ 1.5", "open, in signoff/pending",
                                           "``signoff run config.toml``, bench model", "model"]
    assert "drift_stretch" not in rows

    assert "   * - slow\n     - ss\n     - 3 V\n     - -20 °C\n     - res wcs, cap wcs, hbt wcs" in text
    assert "#. Set TRIM to 16 and read VREF" in text


def test_layout_size_and_checks(tmp_path):
    folder = project(tmp_path)
    assert run_script(folder).returncode == 0
    text = (folder / "datasheet.rst").read_text()
    assert "   * - vref_core\n     - 12.5\n     - 40.0\n     - 0.0005\n     - no violation\n     - fail: 2 nets differ" in text
    assert "   * - vref_amp\n     - 30.0\n     - 7.3\n     - 0.0002\n     - no violation\n     - netlists match" in text


def test_layout_with_two_top_cells_fails(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(ResultsError):
        datasheet.layout_size(tmp_path / "two.gds")


def test_check_fails_when_stale(tmp_path):
    folder = project(tmp_path)
    assert run_script(folder, "--check").returncode == 1
    assert run_script(folder).returncode == 0
    assert run_script(folder, "--check").returncode == 0

    values = folder / "runs" / "macro" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("psrr,fast,66.7", "psrr,fast,66.9"))
    result = run_script(folder, "--check")
    assert result.returncode == 1
    assert "differs" in result.stdout


def test_check_fails_when_a_leaf_grows(tmp_path):
    folder = project(tmp_path)
    assert run_script(folder).returncode == 0
    gds(folder / "layout" / "vref_amp.gds", 30.0, 8.0)
    assert run_script(folder, "--check").returncode == 1


GOOD_VALUES = (CASES / "datasheet_values.csv").read_text()


@pytest.mark.parametrize(
    "values",
    [
        None,
        "",
        "row,where,value\ndrift,tt,1\n",
        GOOD_VALUES.replace("psrr,slow,70.5", "psrr,slow,70.5.1"),
        GOOD_VALUES.replace("psrr,slow,70.5", "psrr,slow,nan"),
        GOOD_VALUES.replace("psrr,slow,70.5", "psrr,hot,70.5"),
        GOOD_VALUES.replace("psrr,slow,70.5,dB", "psrr,slow,70.5,mV"),
        GOOD_VALUES.replace("psrr,slow,70.5,dB,schematic", "psrr,slow,70.5,dB,drawn"),
        GOOD_VALUES.replace("psrr,slow,70.5,dB,schematic", "psrr,slow,70.5,dB,extracted"),
        "\n".join(line for line in GOOD_VALUES.splitlines() if not line.startswith("drift,")) + "\n",
        GOOD_VALUES + "unknown_row,tt,1.0,mV,schematic\n",
    ],
    ids=["missing", "empty", "columns", "number", "nan", "corner", "unit", "netlist_word",
         "mixed_netlists", "row_without_figure", "unknown_row"],
)
def test_missing_or_garbled_values_fail(tmp_path, values):
    folder = project(tmp_path)
    path = folder / "runs" / "macro" / "spec" / "values.csv"
    if values is None:
        path.unlink()
    else:
        path.write_text(values)
    before = (folder / "datasheet.rst").read_text()
    result = run_script(folder)
    assert result.returncode == 1
    assert (folder / "datasheet.rst").read_text() == before
    assert run_script(folder, "--check").returncode == 1


@pytest.mark.parametrize("broken", ["report", "leaf_report", "leaf_item", "gds", "cells", "markers"])
def test_missing_inputs_fail(tmp_path, broken):
    folder = project(tmp_path)
    if broken == "report":
        (folder / "runs" / "macro" / "report.json").write_text("{\"verdict\": \"OPEN\"}")
    elif broken == "leaf_report":
        (folder / "runs" / "vref_amp" / "report.json").unlink()
    elif broken == "leaf_item":
        # the core's run judged only its sibling
        path = folder / "runs" / "vref_core" / "report.json"
        path.write_text(path.read_text().replace('"vref_core"', '"vref_bias"'))
    elif broken == "gds":
        (folder / "layout" / "vref_core.gds").write_bytes(b"not a GDS file")
    elif broken == "cells":
        for corner in ("tt", "slow", "fast"):
            (folder / "runs" / "macro" / "spec" / "psrr" / corner / "cells.spice").unlink()
    else:
        text = (folder / "datasheet.rst").read_text()
        (folder / "datasheet.rst").write_text(text.replace(".. end of generated trim\n", ""))
    assert run_script(folder).returncode == 1


def test_escape():
    assert datasheet.escape("|x| * a_b `c`") == "\\|x\\| \\* a\\_b \\`c\\`"
    assert datasheet.escape("%") == "\\%"
    assert datasheet.escape("mV") == "mV"


# ---------------------------------------------------------------- plot data


def test_spice_number():
    assert datasheet.spice_number("11u") == pytest.approx(11e-6)
    assert datasheet.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert datasheet.spice_number("3.3") == 3.3
    assert datasheet.spice_number("-1e-3") == -1e-3
    with pytest.raises(ResultsError):
        datasheet.spice_number("{vdd}")


def test_drift_log_gives_the_printed_drift():
    from tools.bench_deck import box_drift_ppm

    code, temperatures, vref = datasheet.read_drift_log(CASES / "datasheet_drift_log.txt")
    assert code == 33
    assert (temperatures[0], temperatures[-1], len(temperatures)) == (-20, 85, 22)
    # printed to 1 uV, so the box drift agrees to about 0.01 ppm/C
    assert box_drift_ppm(vref, temperatures) == pytest.approx(DRIFT_TC_PPM, abs=0.02)
    assert 1.19 < min(vref) < max(vref) < 1.21


@pytest.mark.parametrize(
    "change",
    [
        ("  10 C  1.199893 V", "  10 C  1.19x893 V"),
        ("  10 C  1.199893 V", "  10 C  nan V"),
        ("  10 C  1.199893 V\n", ""),
        ("  10 C  1.199893 V", "  10 C  1.199893"),
        ("trimmed to code 33,", "trimmed to code ??,"),
        ("tc_ppm = 11.068", "drift bench failed: no figure"),
    ],
    ids=["number", "nan", "missing_line", "no_unit", "code", "no_figure"],
)
def test_garbled_drift_log_fails(tmp_path, change):
    text = (CASES / "datasheet_drift_log.txt").read_text()
    assert change[0] in text
    (tmp_path / "command.log").write_text(text.replace(change[0], change[1]))
    with pytest.raises(ResultsError):
        datasheet.read_drift_log(tmp_path / "command.log")


def test_missing_drift_log_fails(tmp_path):
    with pytest.raises(ResultsError):
        datasheet.read_drift_log(tmp_path / "command.log")


def ladder_folder(tmp_path, raw=None, log="min_step_mv = 1.5139639162e+00\n"):
    shutil.copy(CASES / "datasheet_ladder_vref.raw", tmp_path / "ladder_vref.raw")
    if raw is not None:
        (tmp_path / "ladder_vref.raw").write_bytes(raw)
    (tmp_path / "run.log").write_text(log)
    return tmp_path


def test_ladder_raw_gives_the_printed_step(tmp_path):
    folder = ladder_folder(tmp_path)
    vref = datasheet.read_ladder(folder)
    assert len(vref) == 64
    steps = [later - earlier for earlier, later in zip(vref, vref[1:])]
    assert 1e3 * min(steps) == pytest.approx(LADDER_MIN_STEP_MV, rel=1e-6)
    assert vref[32] == pytest.approx(LADDER_MID_CODE_V, abs=1e-9)


@pytest.mark.parametrize("broken", ["truncated", "text", "points", "log"])
def test_garbled_ladder_fails(tmp_path, broken):
    raw = (CASES / "datasheet_ladder_vref.raw").read_bytes()
    log = "min_step_mv = 1.5e+00\n"
    if broken == "truncated":
        raw = raw[:-8]
    elif broken == "text":
        raw = b"Title: x\nValues:\n0 1.0\n"
    elif broken == "points":
        raw = raw.replace(b"No. Points: 64", b"No. Points: 63")[:-16]
    else:
        log = "operating point failed at code 12\nno step figure: 1 codes failed\n"
    with pytest.raises(ResultsError):
        datasheet.read_ladder(ladder_folder(tmp_path, raw, log))


def test_missing_ladder_raw_fails(tmp_path):
    (tmp_path / "run.log").write_text("no step figure: 64 codes failed\n")
    with pytest.raises(ResultsError):
        datasheet.read_ladder(tmp_path)


def test_wrdata_gives_the_printed_rejection():
    frequency, (gain,) = datasheet.read_wrdata(CASES / "datasheet_psrr_curve.txt", 1)
    assert frequency[0] == pytest.approx(10) and frequency[-1] == pytest.approx(1e7)
    assert -gain[frequency.index(min(frequency, key=lambda value: abs(value - 1e4)))] == pytest.approx(PSRR_10K_DB, abs=1e-3)


@pytest.mark.parametrize(
    "text, vectors",
    [
        (" 1.0 2.0\n 2.0 x\n", 1),
        (" 1.0 2.0\n 2.0 3.0\n", 2),
        (" 1.0 2.0 1.0 5.0\n 2.0 3.0 2.5 6.0\n", 2),
        (" 1.0 2.0\n 1.0 3.0\n", 1),
        (" 1.0 2.0\n", 1),
        (" 1.0 2.0\n 2.0 nan\n", 1),
        ("", 1),
    ],
    ids=["number", "columns", "scales", "scale_not_rising", "one_point", "nan", "empty"],
)
def test_garbled_wrdata_fails(tmp_path, text, vectors):
    (tmp_path / "curve.txt").write_text(text)
    with pytest.raises(ResultsError):
        datasheet.read_wrdata(tmp_path / "curve.txt", vectors)


def test_wrdata_two_vectors(tmp_path):
    (tmp_path / "curve.txt").write_text(" 1.0 2.0 1.0 -5.0\n 2.0 3.0 2.0 -6.0\n")
    assert datasheet.read_wrdata(tmp_path / "curve.txt", 2) == ([1.0, 2.0], [[2.0, 3.0], [-5.0, -6.0]])


def test_supply_ramp():
    times, volts = datasheet.read_supply_ramp(CASES / "datasheet_startup_deck.sp")
    assert times == pytest.approx([0, 1e-6, 11e-6])
    assert volts == pytest.approx([0, 0, 3.6])


def test_supply_ramp_with_vdd_repeated(tmp_path):
    text = (CASES / "datasheet_startup_deck.sp").read_text()
    (tmp_path / "run.sp").write_text(text + ".end\n.param vdd=3.6\n")
    assert datasheet.read_supply_ramp(tmp_path / "run.sp")[1] == pytest.approx([0, 0, 3.6])


@pytest.mark.parametrize(
    "change",
    [
        (".param vdd=3.6\n", ""),
        (".param vdd=3.6\n", ".param vdd=3.6\n.param vdd=3.3\n"),
        ("pwl(0 0 1u 0 11u {vdd})", "pwl(0 0 1u 0 11u)"),
        ("11u", "11q?"),
    ],
    ids=["no_vdd", "two_vdd", "odd_points", "number"],
)
def test_garbled_supply_ramp_fails(tmp_path, change):
    text = (CASES / "datasheet_startup_deck.sp").read_text()
    (tmp_path / "run.sp").write_text(text.replace(*change))
    with pytest.raises(ResultsError):
        datasheet.read_supply_ramp(tmp_path / "run.sp")


def test_noise_shares(tmp_path):
    shutil.copy(CASES / "noise_shares_good.raw", tmp_path / "noise_contributions.raw")
    shares, total = datasheet.read_noise_shares(tmp_path)
    assert total == pytest.approx(5e-9)
    assert shares["xamp"] == pytest.approx(4e-9) and shares["xcore"] == pytest.approx(3e-9)


def test_garbled_noise_raw_fails(tmp_path):
    text = (CASES / "noise_shares_good.raw").read_text()
    (tmp_path / "noise_contributions.raw").write_text(text.replace("No. Points: 1", "No. Points: x"))
    with pytest.raises(ResultsError):
        datasheet.read_noise_shares(tmp_path)


# ---------------------------------------------------------------- model


def test_model_table_gives_the_fitted_parameters(tmp_path):
    folder = project(tmp_path)
    assert run_script(folder).returncode == 0
    text = (folder / "datasheet.rst").read_text()
    model = text.split(".. generated model")[1].split(".. end of generated model")[0]
    assert "old model" not in model
    # vbe_ref=0.6539753476 V and the noise at 1 Hz, sqrt(4.80e-12) V/rtHz, of the case's card
    assert "     - 653.98\n" in model
    assert "     - 2192\n" in model
    assert "     - 0.0292\n" in model
    # the supply rejection at 1 MHz, model less transistors
    assert "     - -0.31\n" in model


def test_model_log_gives_codes_and_curves():
    figures, curves = datasheet.read_model_log(CASES / "datasheet_model_log.txt")
    assert (figures["code"], figures["model_code"], figures["agree_mv"]) == (33, 33, 0.0292)
    assert figures["psrr_1m_difference_db"] == -0.309 and figures["noise_1k_difference_pct"] == -0.92
    assert sorted(curves) == [3.0, 3.3, 3.6]
    temperatures, transistors, model = curves[3.0]
    assert temperatures == [-20, -7, 17, 42, 70, 85]
    assert transistors[0] == 1.199034 and model[0] == 1.199015


@pytest.mark.parametrize("change", [("agree_mv = 0.0292", "agree_mv = x"), ("code = 33", ""),
                                    ("1.199015 V", "1.1990x5 V"), ("model_code = 33", "model_code = 33\nmodel_code = 34"),
                                    ("psrr_10k_difference_db = -0.019", "psrr_10k_difference_db = nan")])
def test_garbled_model_log_fails(tmp_path, change):
    path = tmp_path / "command.log"
    path.write_text((CASES / "datasheet_model_log.txt").read_text().replace(*change))
    with pytest.raises(ResultsError):
        datasheet.read_model_log(path)


@pytest.mark.parametrize("change", [("noise_white=", "noise_wide="), ("vbe_ref=0.6539753476", "vbe_ref=0.65x"),
                                    (".model", "* .model"), ("noise_exponent=", "noise_power=")])
def test_garbled_model_card_fails(tmp_path, change):
    path = tmp_path / "card.model"
    path.write_text((CASES / "datasheet_model_card.model").read_text().replace(*change))
    with pytest.raises(ResultsError):
        datasheet.read_model_card(path)


def test_supply_ramp_written_as_numbers(tmp_path):
    # the start-up bench writes the corner's supply into its ramp deck
    (tmp_path / "ramp_code28.spice").write_text("* x\nvsupply supply 0 pwl(0 0 1u 0 1001u 3)\n")
    times, volts = datasheet.read_supply_ramp(datasheet.ramp_deck_of(tmp_path))
    assert times == pytest.approx([0, 1e-6, 1001e-6])
    assert volts == pytest.approx([0, 0, 3.0])


@pytest.mark.parametrize("names", [[], ["ramp_code28.spice", "ramp_code29.spice"]], ids=["none", "two"])
def test_ramp_deck_not_single_fails(tmp_path, names):
    for name in names:
        (tmp_path / name).write_text("vsupply supply 0 pwl(0 0 1u 0 11u 3)\n")
    with pytest.raises(ResultsError):
        datasheet.ramp_deck_of(tmp_path)
