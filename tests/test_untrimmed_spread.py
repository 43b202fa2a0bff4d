"""Own check for row untrimmed_3sigma: reading the mismatch runs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import untrimmed_spread  # noqa: E402


def write_runs(folder, values):
    for sample, value in enumerate(values, start=1):
        run = folder / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"No. of Data Rows : 1\nvref_mv = {value}\n")


def test_reads_every_sample(tmp_path):
    values = [1200 + (-1) ** k * (k % 5) for k in range(40)]
    write_runs(tmp_path, values)
    assert untrimmed_spread.read_samples(tmp_path) == values


def test_missing_sample_fails(tmp_path):
    write_runs(tmp_path, [1200.0] * 39)
    with pytest.raises(ValueError, match="tt_sample_40"):
        untrimmed_spread.read_samples(tmp_path)


def test_garbled_sample_fails(tmp_path):
    write_runs(tmp_path, [1200.0] * 40)
    (tmp_path / "tt_sample_7" / "run.log").write_text("Error: no convergence\n")
    with pytest.raises(ValueError, match="tt_sample_7"):
        untrimmed_spread.read_samples(tmp_path)


def test_spread_known_answer():
    # 20 seeds at 1190 mV and 20 at 1210 mV: sample sigma 10 * sqrt(40/39)
    values = [1190.0, 1210.0] * 20
    assert untrimmed_spread.spread_mv(values) == pytest.approx(30.38, abs=0.01)


def test_spread_ignores_the_mean():
    values = [1190.0, 1210.0] * 20
    shifted = [value - 1200.0 for value in values]
    assert untrimmed_spread.spread_mv(shifted) == pytest.approx(untrimmed_spread.spread_mv(values))
