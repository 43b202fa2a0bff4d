"""The singular-matrix scan of a sign-off run's logs, on folders written here."""

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "singular_logs.py"


def scan(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


@pytest.mark.parametrize(
    "log, status, says",
    [
        ("Doing analysis at TEMP = 27\nvref_mv = 1198.7\n", 0, "0 lines"),
        ("Warning: singular matrix:  check node n.xbench.xdut.xcore.x12.nqnpn13g2#bi\n", 1, "drawn leaf"),
        ("Warning: singular matrix\n", 1, "drawn leaf"),
        ("Warning: singular matrix:  check node xbench.xdut.xdecode.sel_n[60]\n", 0, "other block"),
        ("Warning: singular matrix:  check node xbench.xdut.xcorex.n1\n", 0, "other block"),
    ],
    ids=["clean", "drawn_leaf", "no_node", "other_block", "whole_instance_name"],
)
def test_scan(tmp_path, log, status, says):
    (tmp_path / "vref" / "tt").mkdir(parents=True)
    (tmp_path / "vref" / "tt" / "run.log").write_text(log)
    result = scan(tmp_path)
    assert result.returncode == status
    assert says in result.stdout


def test_no_logs_fails(tmp_path):
    assert scan(tmp_path).returncode == 1
    assert scan(tmp_path / "missing").returncode == 1
