import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import mim, wave

CASE = ROOT / "tests" / "cases" / "mim"


def call(cells, limit, capsys):
    args = ["--max", str(limit), "--netlist", str(CASE / "top.spice"), "--netlist", str(CASE / cells)]
    code = wave.run(mim.main, args)
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in figures.items()}, err


def test_known_area(capsys):
    # two pumps of 2 x 100 um2 and one 100 um2 sense capacitor
    code, figures, err = call("cells.spice", 1000, capsys)
    assert code == 0
    assert figures["mim_um2"] == pytest.approx(500)
    assert "xa1: 200 um2" in err and "xb: 100 um2" in err


def test_over_the_limit_fails(capsys):
    code, figures, err = call("cells.spice", 499, capsys)
    assert code == 1
    assert figures["mim_um2"] == pytest.approx(500)
    assert "over the limit" in err


def test_at_the_limit_passes(capsys):
    assert call("cells.spice", 500, capsys)[0] == 0


def test_garbled_size_fails(capsys):
    code, figures, err = call("garbled.spice", 1000, capsys)
    assert code == 2 and not figures
    assert "'10q' is not a number" in err


def test_no_mim_fails(capsys):
    code, figures, err = call("no_mim.spice", 1000, capsys)
    assert code == 2 and not figures
    assert "no cap_cmim" in err


def test_missing_netlist_fails(capsys):
    code, figures, err = call("absent.spice", 1000, capsys)
    assert code == 2 and not figures
    assert "no such netlist" in err
