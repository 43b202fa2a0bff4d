"""Noise bench: each block's share of the output noise, and each device group's within its block."""

import shutil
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


# Device groups: the same blocks as the schematics name them and as an extraction does
CASES = ROOT / "tests" / "cases"
TOP = CASES / "noise_shares_top.spice"


def read_case(form):
    table = noise_shares.read_raw((CASES / f"noise_shares_devices_{form}.raw").read_text())
    cells = noise_shares.read_cells((CASES / f"noise_shares_cells_{form}.spice").read_text())
    return table, cells


@pytest.fixture
def top_file(monkeypatch):
    monkeypatch.setattr(noise_shares, "TOP_FILE", TOP)


def groups_of(form, netlist=None):
    table, cells = read_case(form)
    if netlist is not None:
        cells = noise_shares.read_cells(netlist)
    return noise_shares.group_shares(table, noise_shares.block_groups(cells))


def test_schematic_and_extracted_give_the_same_groups(top_file):
    schematic, extracted = groups_of("schematic"), groups_of("extracted")
    assert sorted(schematic) == sorted(extracted) == ["bench", "xamp", "xcore", "xout"]
    for block, groups in schematic.items():
        assert sorted(groups) == sorted(extracted[block])
        for group, (density, flicker) in groups.items():
            assert extracted[block][group][0] == pytest.approx(density, rel=1e-6, abs=1e-12), group
            assert extracted[block][group][1] == pytest.approx(flicker, abs=1e-6), group
    assert sorted(schematic["xcore"]) == ["Q1", "Q2", "Q3", "R1", "R2A", "RSIL", "dummies", "wiring"]
    assert sorted(schematic["xamp"]) == ["CC", "MB1", "MB2", "MC1", "MC2", "MM1", "MM2", "RS1", "RS2",
                                         "dummies", "wiring"]
    assert sorted(schematic["xout"]) == ["CW", "MN", "RT"]


def test_known_groups(top_file):
    for form in ("schematic", "extracted"):
        groups = groups_of(form)
        # R1: 3 nV of thermal noise and 4 nV with 2.4 nV of 1/f
        assert groups["xcore"]["R1"] == pytest.approx((5e-9, 0.2304))
        assert groups["xcore"]["Q2"][0] == pytest.approx(2e-9)
        assert groups["xamp"]["MB1"] == pytest.approx((4e-9, 0.64))
        assert groups["xamp"]["MM2"] == pytest.approx((3e-9, 0.36))
        assert groups["xamp"]["RS2"][0] == pytest.approx(1.5e-9 * 2**0.5)
        assert groups["xout"]["RT"][0] == pytest.approx(2e-9 * 2**0.5)
        assert groups["bench"]["RSUPPLY"] == pytest.approx((1e-9, 0.0))
        assert groups["xamp"]["CC"] == (0.0, 0.0)


def test_extracted_dummies_and_wiring(top_file):
    _, cells = read_case("extracted")
    blocks = noise_shares.block_groups(cells)
    core, amp = blocks["xcore"].groups, blocks["xamp"].groups
    assert sorted(name for name, group in core.items() if group == "dummies") == ["x13", "x16", "x17"]
    assert sorted(name for name, group in amp.items() if group == "dummies") == ["x0", "x14", "x15"]
    assert core["rfloat0"] == core["cw1"] == amp["cw0"] == "wiring"
    assert [core[name] for name in ("x5", "x2", "x10", "x12", "x6", "x14")] == ["R1", "R1", "R2A", "R2A", "R2A", "R2A"]
    assert [amp[name] for name in ("x2", "x5", "x1", "x3", "x4", "x6", "x7", "x8")] == [
        "MB1", "MB1", "MB2", "MB2", "RS1", "RS1", "RS2", "RS2"]
    assert [amp[name] for name in ("x9", "x10", "x11", "x12", "x13")] == ["MC1", "MC2", "MM1", "MM2", "CC"]


def test_groups_add_up_to_their_block(top_file):
    for form in ("schematic", "extracted"):
        table, _ = read_case(form)
        shares, _ = noise_shares.block_shares(table)
        for block, groups in groups_of(form).items():
            summed = sum(density**2 for density, _ in groups.values())
            assert summed == pytest.approx(shares[block] ** 2, rel=1e-9)


def extracted_netlist():
    return (CASES / "noise_shares_cells_extracted.spice").read_text()


def test_unclaimed_device_fails(top_file):
    # an rhigh unit in the core, an npn on no collector port, an nmos off the mirror
    for line, cell in [("X18 net_3_1_n13 net_8_8 AVSS rhigh l=1u w=1u", "vref_core"),
                       ("X18 VBG VBG E AVSS npn13g2 nx=1", "vref_core"),
                       ("X16 EAO VCP AVSS AVSS sg13_hv_nmos w=1u l=1u", "vref_amp")]:
        netlist = extracted_netlist().replace(f".ends {cell}", f"{line}\n.ends {cell}")
        with pytest.raises(NoiseReadError, match="no rule claims x1[68]"):
            groups_of("extracted", netlist)


def test_missing_group_fails(top_file):
    netlist = extracted_netlist().replace("X11 C3 VBG E AVSS npn13g2 nx=1 selft=0\n", "")
    with pytest.raises(NoiseReadError, match="no device found for Q3"):
        groups_of("extracted", netlist)


def test_device_not_in_netlist_fails(top_file):
    netlist = extracted_netlist().replace("X8 net_7_4_n25 PT AVSS rsil l=4u w=1u\n", "")
    with pytest.raises(NoiseReadError, match="no x8 in vref_core"):
        groups_of("extracted", netlist)


def test_extracted_names_without_rules_fail(top_file):
    netlist = extracted_netlist().replace("XRT[0] VREF", "X20 VREF")
    with pytest.raises(NoiseReadError, match="x20 says nothing"):
        groups_of("extracted", netlist)


def test_top_level_from_the_netlist_first(monkeypatch):
    monkeypatch.setattr(noise_shares, "TOP_FILE", CASES / "no_such_top.spice")
    table, _ = read_case("schematic")
    netlist = (CASES / "noise_shares_cells_schematic.spice").read_text() + TOP.read_text()
    groups = noise_shares.group_shares(table, noise_shares.block_groups(noise_shares.read_cells(netlist)))
    assert groups["xcore"]["R1"][0] == pytest.approx(5e-9)
    with pytest.raises(NoiseReadError, match="no lizard_vref"):
        groups_of("schematic")


def test_names_lose_their_numbers():
    assert noise_shares.name_group("xrt[2]") == "RT"
    assert noise_shares.name_group("xmswitch12") == "MSWITCH"
    assert noise_shares.name_group("xmhigh0_n1") == "MHIGH_N"
    assert noise_shares.name_group("cw1") == "CW"
    with pytest.raises(NoiseReadError):
        noise_shares.name_group("x12")


def test_flicker_part():
    # PSP: the first of its two '_flicker' sources is the one a table keeps
    assert noise_shares.flicker_power("m", 5.0, {"flicker": 0.0, "idid": 3.0}) == pytest.approx(16.0)
    assert noise_shares.flicker_power("r", 5.0, {"body 1/f noise": 4.0, "body thermal noise": 3.0}) == pytest.approx(16.0)
    with pytest.raises(NoiseReadError, match="add up"):
        noise_shares.flicker_power("r", 5.0, {"body 1/f noise": 4.0})
    with pytest.raises(NoiseReadError, match="no 1/f source"):
        noise_shares.flicker_power("d", 5.0, {"shot": 5.0})


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = noise_shares.main()
    return status, capsys.readouterr()


def test_main_prints_blocks_then_groups(tmp_path, monkeypatch, capsys, top_file):
    shutil.copy(CASES / "noise_shares_devices_extracted.raw", tmp_path / noise_shares.RAW_NAME)
    shutil.copy(CASES / "noise_shares_cells_extracted.spice", tmp_path / noise_shares.CELLS_NAME)
    status, printed = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0, printed.err
    lines = printed.out.splitlines()
    assert lines[0] == "noise shares at 1 kHz, of 10.9 nV/rtHz in all:"
    assert lines[1].split() == ["xamp", "7.7", "nV/rtHz", "49.7", "%", "of", "the", "power"]
    assert lines[5].startswith("device groups")
    assert lines[6].split() == ["xamp", "(vref_amp),", "7.7", "nV/rtHz"]
    assert lines[7].split()[:3] == ["MB1", "4.0", "nV/rtHz"]
    assert "    R1                 5.0 nV/rtHz   50.0 % of the block   23.0 % 1/f" in lines


def test_missing_or_unreadable_netlist_fails(tmp_path, monkeypatch, capsys, top_file):
    shutil.copy(CASES / "noise_shares_devices_extracted.raw", tmp_path / noise_shares.RAW_NAME)
    status, printed = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "cells.spice" in printed.err
    (tmp_path / noise_shares.CELLS_NAME).write_text(extracted_netlist().replace(".ends vref_amp\n", ""))
    status, printed = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "inside .subckt vref_amp" in printed.err
