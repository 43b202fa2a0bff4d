"""Readers of the model records: rawfiles, the budget's total and the model card."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_records  # noqa: E402
from model_records import RecordError  # noqa: E402

RAW = """Title: * lizard-vref model record
Date: Fri Dec 25 09:50:00  2026
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(avdd)\tvoltage
\t1\tv(part0)\tvoltage
\t2\tv(part1)\tvoltage
Values:
 0\t3.300000000000000e+00
\t1.199500000000000e+00
\t1.200700000000000e+00
"""


def test_rawfile_gives_each_vector(tmp_path):
    path = tmp_path / "good.raw"
    path.write_text(RAW)
    found = model_records.read_rawfile(path)
    assert found["v(part0)"] == 1.1995 and found["v(part1)"] == 1.2007


@pytest.mark.parametrize("text", [RAW.replace("\t1.200700000000000e+00\n", ""),
                                  RAW.replace("1.199500000000000e+00", "nan"),
                                  RAW.replace("1.199500000000000e+00", "1.19x5"),
                                  RAW.replace("No. Points: 1", ""), ""])
def test_garbled_rawfile_fails(tmp_path, text):
    path = tmp_path / "garbled.raw"
    path.write_text(text)
    with pytest.raises(RecordError):
        model_records.read_rawfile(path)


def test_budget_total(tmp_path):
    path = tmp_path / "budget.csv"
    path.write_text("kind,term,sigma_mv,three_sigma_mv\nV_BE mismatch,npn,5.2,15.6\ntotal,RSS of the mismatch terms,6.33,19.0\n"
                    "total,Monte Carlo,5.61,16.83\n")
    assert model_records.budget_sigma_mv(path) == pytest.approx(6.33)


@pytest.mark.parametrize("text", [
    "kind,term,sigma_mv,three_sigma_mv\nV_BE mismatch,npn,5.2,15.6\ntotal,Monte Carlo,5.6,16.8\n",
    "kind,term,sigma_mv,three_sigma_mv\nV_BE mismatch,npn,5.2,15.6\ntotal,RSS,five,15\ntotal,Monte Carlo,5.6,16.8\n",
    "kind,term,sigma_mv,three_sigma_mv\nV_BE mismatch,npn,5.2,15.6\ntotal,RSS,-1,-3\ntotal,Monte Carlo,5.6,16.8\n",
    "kind,term,sigma_mv,three_sigma_mv\nV_BE mismatch,npn,5.2,15.6\ntotal,RSS,1,3\ntotal,RSS,2,6\n"
    "total,Monte Carlo,5.6,16.8\n",
    "kind,term,sigma_mv\nV_BE mismatch,npn,5.2\ntotal,RSS,5.2\ntotal,Monte Carlo,5.6\n",
])
def test_garbled_budget_fails(tmp_path, text):
    path = tmp_path / "budget.csv"
    path.write_text(text)
    with pytest.raises(RecordError):
        model_records.budget_sigma_mv(path)


def test_card_must_be_one_lizard_vref_model(tmp_path):
    path = tmp_path / "card.model"
    path.write_text(".model lizard_vref_fit lizard_vref vbe_ref=0.65\n")
    assert model_records.read_card(path).startswith(".model lizard_vref_fit lizard_vref")
    path.write_text(".model other resistor r=1\n")
    with pytest.raises(RecordError):
        model_records.read_card(path)
    with pytest.raises(RecordError):
        model_records.read_card(tmp_path / "missing.model")
