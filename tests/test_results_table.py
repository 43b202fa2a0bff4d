"""The README's results table against a small run written here."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "results_table.py"

sys.path.insert(0, str(ROOT / "scripts"))
import results_table  # noqa: E402

CONFIG = """
[[spec]]
name = "noise"
figure = "noise.vn_1k_nv"
max = 200
unit = "nV/rtHz"

[[spec]]
name = "noise_stretch"
figure = "noise.vn_1k_nv"
max = 100
stretch = true
unit = "nV/rtHz"

[[spec]]
name = "model_agreement"
figure = "model.error_mv"
max = 1.5
unit = "mV"

[[spec]]
name = "untrimmed_3sigma"
figure = "trim.untrimmed_mv"
samples = 2
statistic = "sigma"
corners = ["tt"]
max = 8.333
unit = "mV"

[[spec]]
name = "trimmed_seeds"
figure = "trim.error_mv"
samples = 2
corners = ["tt"]
min = -1.0
max = 1.0
unit = "mV"
"""

VALUES = """row,where,value,unit,netlist
noise,tt,102.5,nV/rtHz,extracted
noise,slow,95.2,nV/rtHz,extracted
noise,fast,110.3,nV/rtHz,extracted
noise_stretch,tt,102.5,nV/rtHz,extracted
noise_stretch,slow,95.2,nV/rtHz,extracted
noise_stretch,fast,110.3,nV/rtHz,extracted
untrimmed_3sigma,"tt, sigma of 2 samples",5.61,mV,extracted
trimmed_seeds,tt sample 1,-0.5,mV,extracted
trimmed_seeds,tt sample 2,0.25,mV,extracted
"""

REPORT = {
    "verdict": "open",
    "checks": {
        "spec": {
            "items": [
                {"name": "noise", "status": "pass"},
                {"name": "model_agreement", "status": "fail", "text": "no bench", "pending": "no model yet"},
                {"name": "untrimmed_3sigma", "status": "pass"},
                {"name": "trimmed_seeds", "status": "pass"},
            ],
            "notes": ["stretch row noise_stretch, missed on the schematic: 110.3 nV/rtHz (at most 100) at fast"],
        }
    },
}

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

README = f"# title\n\n{results_table.BEGIN}\nold\n{results_table.END}\n\nafter\n"


def project(tmp_path, values=VALUES, report=REPORT):
    (tmp_path / "config.toml").write_text(CONFIG)
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(values)
    (run / "report.json").write_text(json.dumps(report))
    for bench, corners in (("noise", ("tt", "slow", "fast")), ("trim", ("tt_sample_1", "tt_sample_2"))):
        for corner in corners:
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(CELLS)
    (tmp_path / "README.md").write_text(README)
    return tmp_path


def run_script(folder, *extra):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--config", "config.toml", "--run", "run", "--readme", "README.md", *extra],
        cwd=folder,
        capture_output=True,
        text=True,
    )


def test_table_written_between_markers(tmp_path):
    folder = project(tmp_path)
    assert run_script(folder).returncode == 0
    text = (folder / "README.md").read_text()
    assert text.startswith("# title\n")
    assert text.endswith("\n\nafter\n")
    assert "| noise | ≤ 200 | nV/rtHz | 102.5 | 95.2 | 110.3 | vref_amp, vref_core | met |" in text
    assert "| noise_stretch | ≤ 100 | nV/rtHz | 102.5 | 95.2 | 110.3 | vref_amp, vref_core | missed, stretch |" in text
    assert "| trimmed_seeds | -1 to 1 | mV | -0.5 to 0.25 (2 seeds) |  |  | vref_amp, vref_core | met |" in text
    assert "| untrimmed_3sigma | ≤ 8.333 | mV | 5.61 (sigma of 2 samples; 3 sigma 16.83) |  |  | vref_amp, vref_core | met |" in text
    assert "| model_agreement | ≤ 1.5 | mV |  |  |  |  | open, in signoff/pending |" in text
    assert "old" not in text


def test_check_passes_when_fresh_and_fails_when_stale(tmp_path):
    folder = project(tmp_path)
    assert run_script(folder, "--check").returncode == 1
    assert run_script(folder).returncode == 0
    assert run_script(folder, "--check").returncode == 0
    (folder / "run" / "spec" / "values.csv").write_text(VALUES.replace("102.5", "102.9"))
    assert run_script(folder, "--check").returncode == 1


@pytest.mark.parametrize(
    "values, report",
    [
        ("row,where,value\nnoise,tt,1\n", REPORT),
        (VALUES.replace("95.2", "nan?"), REPORT),
        (VALUES.replace("trimmed_seeds,tt sample 2,0.25,mV,extracted\n", "").replace(
            "trimmed_seeds,tt sample 1,-0.5,mV,extracted\n", ""), REPORT),
        (VALUES, {"verdict": "open", "checks": {}}),
        (VALUES, {"verdict": "open", "checks": {"spec": {"items": [{"name": "noise", "status": "pass"}]}}}),
    ],
    ids=["columns", "value", "row_without_figure", "no_spec_check", "row_without_verdict"],
)
def test_broken_run_fails(tmp_path, values, report):
    folder = project(tmp_path, values, report)
    result = run_script(folder)
    assert result.returncode == 1
    assert (folder / "README.md").read_text() == README


def test_missing_run_fails(tmp_path):
    folder = project(tmp_path)
    (folder / "run" / "report.json").unlink()
    assert run_script(folder, "--check").returncode == 1


def test_leaf_extracted_in_some_runs_only_is_not_counted(tmp_path):
    folder = project(tmp_path)
    schematic = CELLS.replace("* vref_amp, extracted by Magic", "* vref_amp")
    (folder / "run" / "spec" / "noise" / "slow" / "cells.spice").write_text(schematic)
    assert run_script(folder).returncode == 0
    text = (folder / "README.md").read_text()
    assert "| 102.5 | 95.2 | 110.3 | vref_core | met |" in text


def test_bench_without_cells_fails(tmp_path):
    folder = project(tmp_path)
    for corner in ("tt", "slow", "fast"):
        (folder / "run" / "spec" / "noise" / corner / "cells.spice").unlink()
    assert run_script(folder).returncode == 1


def test_readme_without_markers_fails(tmp_path):
    folder = project(tmp_path)
    (folder / "README.md").write_text("# title\n")
    assert run_script(folder).returncode == 1
