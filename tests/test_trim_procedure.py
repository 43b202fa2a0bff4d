import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import bench_deck
from tools.bench_deck import BenchSetup, box_drift_ppm, drift_terms, read_vref
from tools.trim_procedure import (
    SimulationError,
    TrimError,
    check_log,
    compute_code,
    offset_code,
    parse_vref,
    run_ngspice,
    trim,
    trim_for_package,
)

CASES = Path(__file__).resolve().parent / "cases"


def ladder(step, offset):
    """VREF of an ideal part: 1.2 V plus offset at code 32, rising by step per code."""
    return lambda code: 1.2 + offset + step * (code - 32)


def read_case(name):
    return (CASES / name).read_text()


# code from two readings

@pytest.mark.parametrize(
    "step, offset, expected",
    [
        (1.5e-3, -10.3e-3, 39),  # exact 38.87
        (1.5e-3, 7.9e-3, 27),  # exact 26.73
        (1.2e-3, -22.0e-3, 50),  # exact 50.33
        (1.8e-3, 3.2e-3, 30),  # exact 30.22
    ],
)
def test_linear_ladder_gives_exact_code(step, offset, expected):
    part = ladder(step, offset)
    forward = compute_code(16, part(16), 48, part(48))
    backward = compute_code(48, part(48), 16, part(16))

    assert forward[1] == expected
    assert backward[1] == expected
    assert forward[0] == pytest.approx(step, rel=1e-9)
    assert backward[0] == pytest.approx(step, rel=1e-9)


def test_other_read_codes_give_same_code():
    part = ladder(1.5e-3, -10.3e-3)
    assert compute_code(5, part(5), 60, part(60))[1] == 39
    assert compute_code(60, part(60), 5, part(5))[1] == 39


def test_rounds_to_nearest_code():
    assert compute_code(16, 1.2 - 0.4 * 1.5e-3, 48, 1.2 + 31.6 * 1.5e-3)[1] == 16
    assert compute_code(16, 1.2 - 0.6 * 1.5e-3, 48, 1.2 + 31.4 * 1.5e-3)[1] == 17


def test_code_clamps_to_range():
    assert compute_code(16, 1.300, 48, 1.348)[1] == 0
    assert compute_code(16, 1.100, 48, 1.148)[1] == 63


@pytest.mark.parametrize("vref_b", [1.180, 1.150, float("nan")])
def test_flat_or_falling_ladder_fails(vref_b):
    with pytest.raises(TrimError):
        compute_code(16, 1.180, 48, vref_b)


def test_same_code_twice_fails():
    with pytest.raises(TrimError):
        compute_code(16, 1.180, 16, 1.228)


# whole procedure

def test_trim_sets_and_verifies_code():
    part = ladder(1.5e-3, -10.3e-3)
    calls = []

    def read(code):
        calls.append(code)
        return part(code)

    result = trim(read)
    assert calls == [16, 48, 39]
    assert result.code == 39
    assert result.vref == pytest.approx(1.2 + 0.2e-3, abs=1e-9)
    assert result.readings == {16: part(16), 48: part(48)}


def test_verification_miss_fails():
    part = ladder(1.5e-3, -10.3e-3)

    # part drifts by 1.2 mV between the reads and the check
    def read(code):
        return part(code) + (1.2e-3 if code == 39 else 0.0)

    with pytest.raises(TrimError):
        trim(read)


def test_coarse_step_misses():
    # exact code 34.45, so code 34 is 1.8 mV low
    with pytest.raises(TrimError):
        trim(ladder(4.0e-3, -9.8e-3))


def test_out_of_range_part_misses():
    with pytest.raises(TrimError):
        trim(ladder(1.5e-3, 60e-3))


def test_tolerance_edge():
    assert trim(ladder(2.5e-3, 0.999e-3)).code == 32
    with pytest.raises(TrimError):
        trim(ladder(2.5e-3, 1.001e-3))


# simulator output

def test_parse_good_output():
    assert parse_vref(read_case("trim_vref_good.txt")) == 1.19949999


@pytest.mark.parametrize(
    "case",
    ["trim_vref_missing.txt", "trim_vref_garbled.txt", "trim_vref_duplicated.txt", "trim_vref_nan.txt", ""],
)
def test_bad_output_fails(case):
    text = read_case(case) if case else ""
    with pytest.raises(SimulationError):
        parse_vref(text)


def test_parse_other_name():
    text = "temp_3 = -5.0000000000e+00\nvref_3 = 1.2001000000e+00\n"
    assert parse_vref(text, "vref_3") == 1.2001
    assert parse_vref(text, "temp_3") == -5.0
    with pytest.raises(SimulationError):
        parse_vref(text, "vref_4")


def test_good_log_passes():
    check_log(read_case("trim_vref_good.txt"))


def test_singular_matrix_then_gmin_stepping_passes():
    text = read_case("trim_log_singular_recovered.txt")
    check_log(text)
    assert parse_vref(text) == 1.2352149711


@pytest.mark.parametrize(
    "tail",
    [
        "Warning: Dynamic gmin stepping failed\n",
        "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node vref\n",
    ],
)
def test_singular_matrix_without_recovery_fails(tail):
    text = read_case("trim_log_singular_recovered.txt").replace("Note: Dynamic gmin stepping completed\n", tail)
    with pytest.raises(SimulationError):
        check_log(text)


@pytest.mark.parametrize(
    "case", ["trim_log_unknown_subckt.txt", "trim_log_op_failed.txt", "trim_log_transient_op.txt"]
)
def test_failed_run_log_fails(case):
    with pytest.raises(SimulationError):
        check_log(read_case(case))


@pytest.mark.parametrize(
    "line",
    [
        "Error: unknown subckt: xdut",
        "fatal error: model not found",
        "Warning: singular matrix:  check node vref",
        "doAnalyses: OP:  Timestep too small; cause unrecorded.",
        "Warning: no convergence in operating point",
        "Note: Transient op started",
    ],
)
def test_error_line_fails(line):
    text = read_case("trim_vref_good.txt").replace("No. of Data Rows : 1", line)
    with pytest.raises(SimulationError):
        check_log(text)


# ngspice runs

def test_ngspice_known_answer(tmp_path):
    log = run_ngspice(CASES / "trim_divider.spice", tmp_path)
    assert parse_vref(log) == pytest.approx(1.2, abs=1e-9)
    assert (tmp_path / "trim_divider.log").read_text() == log


def test_ngspice_deck_error_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_ngspice(CASES / "trim_unknown_subckt.spice", tmp_path)


def fake_simulator(directory, case, exit_code):
    program = directory / "fake_ngspice"
    program.write_text(f"#!/bin/sh\ncat '{CASES / case}'\nexit {exit_code}\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return str(program)


def test_exit_code_fails(tmp_path):
    program = fake_simulator(tmp_path, "trim_vref_good.txt", 1)
    with pytest.raises(SimulationError):
        run_ngspice(CASES / "trim_divider.spice", tmp_path, program=program)


def test_error_in_log_with_clean_exit_fails(tmp_path):
    program = fake_simulator(tmp_path, "trim_log_unknown_subckt.txt", 0)
    with pytest.raises(SimulationError):
        run_ngspice(CASES / "trim_divider.spice", tmp_path, program=program)


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_ngspice(CASES / "trim_divider.spice", tmp_path, program=str(tmp_path / "absent"))


# box-method drift

def test_box_drift_known_answer():
    temperatures = list(range(-20, 86, 5))
    values = [1.2] * len(temperatures)
    values[0] = 1.2 - 0.84e-3
    values[-1] = 1.2 + 0.42e-3
    assert box_drift_ppm(values, temperatures) == pytest.approx(10.0, rel=1e-9)
    assert box_drift_ppm(values[::-1], temperatures) == pytest.approx(10.0, rel=1e-9)


def test_box_drift_inside_points():
    temperatures = [-20, 30, 85]
    assert box_drift_ppm([1.2, 1.20126, 1.2], temperatures) == pytest.approx(10.0, rel=1e-9)
    assert box_drift_ppm([1.2, 1.19874, 1.2], temperatures) == pytest.approx(10.0, rel=1e-9)


def test_box_drift_bad_input_fails():
    with pytest.raises(ValueError):
        box_drift_ppm([1.2, 1.201], [-20, 30, 85])
    with pytest.raises(ValueError):
        box_drift_ppm([1.2, 1.201], [27, 27])


# decks of the trim and drift benches

def fake_setup(directory):
    return BenchSetup(
        header=directory / "header.spice",
        netlist=directory / "netlist.spice",
        directory=directory,
        corner="tt",
        supply=3.3,
        seed="",
    )


@pytest.fixture
def written_decks(monkeypatch):
    """Decks that reads write, with the simulator replaced by a good log."""
    good = read_case("trim_vref_good.txt")
    decks = []

    def simulator(deck, cwd):
        decks.append(deck.read_text())
        return good

    monkeypatch.setattr(bench_deck, "run_ngspice", simulator)
    return decks


def test_deck_reads_code_supply_and_temperature(tmp_path, written_decks):
    assert read_vref(fake_setup(tmp_path), "read", 16, 3.0) == 1.19949999
    deck = written_decks[0]
    assert "vsupply supply 0 3.0" in deck
    assert "vref_fixture code=16 supply=3.0 offset=8" in deck
    assert ".param guess_code=16 guess_offset=8 guess_supply=3.0 guess_temp=27" in deck
    assert ".temp 27" in deck


def test_deck_reads_at_an_offset_code(tmp_path, written_decks):
    read_vref(fake_setup(tmp_path), "read", 16, 3.3, offset=15)
    assert "vref_fixture code=16 supply=3.3 offset=15" in written_decks[0]
    assert ".param guess_code=16 guess_offset=15 " in written_decks[0]


def test_offset_code_out_of_range_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_deck.write_deck(fake_setup(tmp_path), "read", 32, 3.3, ["op"], offset=16)


@pytest.mark.parametrize("shift, code", [(0, 8), (-5, 13), (7, 1), (-7, 15), (0.4, 8), (-0.6, 9), (-8, 15)])
def test_offset_code_is_the_step_nearest_the_negative_shift(shift, code):
    assert offset_code(shift) == code


@pytest.mark.parametrize("shift", [-8.01, 7.01, 20, float("nan")])
def test_offset_code_refuses_a_shift_outside_its_range(shift):
    with pytest.raises(TrimError, match="outside -8 to \\+7 mV"):
        offset_code(shift)


@pytest.mark.parametrize("shift", [-8.0, -5.0, 0.0, 7.0])
def test_package_trim_sets_offset_then_trims_to_the_shifted_target(shift):
    reads = []

    def read(code, offset):
        reads.append((code, offset))
        return 1.150 + 1.5e-3 * code + 1.0e-3 * (offset - 8)

    result = trim_for_package(read, shift)
    assert result.offset == offset_code(shift)
    assert {offset for _, offset in reads} == {result.offset}
    assert result.target == pytest.approx(1.200 - shift * 1e-3)
    assert abs(result.vref - result.target) <= 0.75e-3


def test_code_out_of_range_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_deck.write_deck(fake_setup(tmp_path), "read", 64, 3.3, ["op"])


def test_failed_read_fails(tmp_path, monkeypatch):
    def simulator(deck, cwd):
        raise SimulationError("operating point failed")

    monkeypatch.setattr(bench_deck, "run_ngspice", simulator)
    with pytest.raises(SimulationError, match="operating point failed"):
        read_vref(fake_setup(tmp_path), "read", 16, 3.3)


def test_drift_terms_of_a_known_curve():
    temperatures = list(range(-20, 86, 5))
    values = [1.2 + 2.4e-6 * (t - 32.5) + 3.6e-7 * (t - 32.5) ** 2 for t in temperatures]
    linear, quadratic = drift_terms(values, temperatures)
    assert linear == pytest.approx(2.0, rel=1e-6)
    assert quadratic == pytest.approx(0.3, rel=1e-6)


def test_drift_terms_need_three_temperatures():
    with pytest.raises(ValueError):
        drift_terms([1.2, 1.2], [0, 50])
