"""Noise bench: each block's share of the output noise."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import noise_shares  # noqa: E402
from noise_shares import NoiseReadError  # noqa: E402

GOOD = (ROOT / "tests" / "cases" / "noise_shares_good.raw").read_text()


def test_known_shares():
    shares, total = noise_shares.block_shares(noise_shares.read_raw(GOOD))
    assert total == pytest.approx(5e-9)
    assert shares["xamp"] == pytest.approx(4e-9)
    assert shares["xcore"] == pytest.approx(3e-9)
    assert shares["bench"] == 0


def test_generators_not_counted_again():
    totals = noise_shares.device_totals(noise_shares.read_raw(GOOD))
    assert sorted(totals) == [
        "onoise_n.xbench.xdut.xamp.xmb1.nsg13_hv_pmos",
        "onoise_n.xbench.xdut.xcore.xr1[0].nr1",
        "onoise_r.xbench.rsupply",
    ]


def test_blocks_in_either_order():
    swapped = GOOD.replace("\t4.0e-09\n\t4.0e-09\n", "\t3.0e-09\n\t3.0e-09\n", 1)
    swapped = swapped.replace("\t0.0e+00\n\t3.0e-09\n\t3.0e-09\n", "\t0.0e+00\n\t4.0e-09\n\t4.0e-09\n", 1)
    shares, _ = noise_shares.block_shares(noise_shares.read_raw(swapped))
    assert shares["xamp"] == pytest.approx(3e-9)
    assert shares["xcore"] == pytest.approx(4e-9)


def test_total_that_does_not_add_up_fails():
    doubled = GOOD.replace("\t5.0e-09\n", "\t1.0e-08\n")
    with pytest.raises(NoiseReadError, match="add up"):
        noise_shares.block_shares(noise_shares.read_raw(doubled))


def test_missing_total_fails():
    without = GOOD.replace("onoise_spectrum", "onoise_elsewhere")
    with pytest.raises(NoiseReadError, match="onoise_spectrum"):
        noise_shares.block_shares(noise_shares.read_raw(without))


def test_garbled_file_fails():
    with pytest.raises(NoiseReadError):
        noise_shares.read_raw("Error: no such vector\n")
    truncated = GOOD.rsplit("\t", 2)[0]
    with pytest.raises(NoiseReadError, match="announced"):
        noise_shares.read_raw(truncated)
    with pytest.raises(NoiseReadError):
        noise_shares.read_raw(GOOD.replace("\t3.0e-09\n", "\tnan\n", 1))


def test_negative_value_fails_unless_signed():
    negative = GOOD.replace("\t3.0e-09\n", "\t-3.0e-33\n", 1)
    assert negative != GOOD
    with pytest.raises(NoiseReadError):
        noise_shares.read_raw(negative)
    assert -3.0e-33 in noise_shares.read_raw(negative, signed=True).values()


def test_no_device_contributions_fails():
    # a noise analysis without its points-per-summary argument gives only the totals
    lines = [
        "No. Variables: 3",
        "No. Points: 1",
        "Variables:",
        "\t0\tfrequency\tfrequency",
        "\t1\tinoise_spectrum\tvoltage-density",
        "\t2\tonoise_spectrum\tvoltage-density",
        "Values:",
        " 0\t1.0e+03",
        "\t1.0e-07",
        "\t5.0e-09",
    ]
    with pytest.raises(NoiseReadError, match="no device contributions"):
        noise_shares.block_shares(noise_shares.read_raw("\n".join(lines) + "\n"))
