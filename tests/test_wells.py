import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import check_isolbox
import wells
from merge_fingers import NetlistError

TABLE = """nwell MPA1 pw pu dp 0 0 10 5
nwell MPA2 pw pu dp 20 0 30 5
nwell MC_1 rfp rfp rfp 0 10 20 20
nwell MC_2 rfp rfp rfp 0 30 20 40
isolbox row1 dp vout 0 50 40 60
"""

NETLIST = """.subckt core rfp pu pw dp vout vss
X0 pu pw dp pw sg13_lv_pmos w=0.0018 ad=3e-10 as=1e-10 pd=0.002 ps=0.001 ng=180 l=0.25u
X1 rfp pu rfp rfp sg13_lv_pmos w=0.0006 ad=1e-10 as=1e-10 pd=0.001 ps=0.001 ng=60 l=10u
C0 pu vss 1f
.ends core
"""


def table(text=TABLE, tmp_path=None):
    path = tmp_path / "core.wells"
    path.write_text(text)
    return wells.read_table(path)


def added(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith(("Xwell", "Xpnp", "Xisolbox", "Cjunction"))}


# KNOWN ANSWERS FROM NGSPICE ON THE KIT'S MODELS

def test_deep_nwell_capacitance_of_a_mos_capacitor_well():
    assert wells.dnw_capacitance(777.06, 152.64) == pytest.approx(132.05e-15, rel=0.01)


def test_isolbox_capacitance_of_a_45_by_22_um_box(tmp_path):
    box = table("isolbox a p n 0 0 22 45\n", tmp_path)[0]
    assert sum(wells.isolbox_capacitances(box)) == pytest.approx(1.0174e-12, rel=0.01)


# JUNCTIONS AS DEVICES

def test_plain_wells_become_one_diode_a_net(tmp_path):
    found = added(wells.junctions(NETLIST.splitlines(), table(tmp_path=tmp_path), "devices"))
    diodes = [words for name, words in found.items() if name.startswith("Xwell")]
    assert len(diodes) == 1
    assert diodes[0][1:4] == ["rfp", "vss", "ddnwpsub"]
    assert "ab=200p" in diodes[0] and "pb=60u" in diodes[0] and "mf=2" in diodes[0]


def test_gate_tied_well_gives_a_pnp_for_each_diffusion(tmp_path):
    found = added(wells.junctions(NETLIST.splitlines(), table(tmp_path=tmp_path), "devices"))
    pnps = sorted((words for name, words in found.items() if name.startswith("Xpnp")), key=lambda words: words[3])
    assert [words[1:5] for words in pnps] == [["vss", "pw", "dp", "pnpMPA"], ["vss", "pw", "pu", "pnpMPA"]]
    values = [dict(word.split("=") for word in words[5:]) for words in pnps]
    assert float(values[0]["a"]) == pytest.approx(1e-10) and float(values[1]["a"]) == pytest.approx(3e-10)
    assert values[0]["ac"] == "25p" and values[1]["ac"] == "75p"


def test_pmos_hands_its_bottom_junction_to_the_pnps(tmp_path):
    lines = wells.junctions(NETLIST.splitlines(), table(tmp_path=tmp_path), "devices")
    assert "ad=1e-24 as=1e-24 pd=0.002 ps=0.001" in lines[1]
    assert "ad=1e-10 as=1e-10" in lines[2]


def test_isolbox_takes_the_drawn_box(tmp_path):
    found = added(wells.junctions(NETLIST.splitlines(), table(tmp_path=tmp_path), "devices"))
    assert found["Xisolbox_row1"][1:] == ["dp", "vout", "vss", "isolbox", "l=10u", "w=40u"]


def test_junctions_go_inside_the_subcircuit(tmp_path):
    lines = wells.junctions(NETLIST.splitlines(), table(tmp_path=tmp_path), "devices")
    assert lines[-1] == ".ends core"
    assert lines[0] == ".subckt core rfp pu pw dp vout vss"


# JUNCTIONS AS CAPACITORS

def test_capacitors_at_zero_bias(tmp_path):
    lines = wells.junctions(NETLIST.splitlines(), table(tmp_path=tmp_path), "capacitors")
    found = added(lines)
    values = {tuple(words[1:3]): float(words[3]) for words in found.values()}
    assert values["rfp", "vss"] == pytest.approx(2 * wells.dnw_capacitance(200, 60))
    assert values["pw", "vss"] == pytest.approx(100 * 970e-18)
    assert values["dp", "vout"] == pytest.approx(37.9 * 7.9 * 967.2e-18 + (100 - 8.4 - 3) * 436e-18)
    assert "ad=3e-10 as=1e-10" in lines[1]


# BAD INPUT

def test_garbled_table_fails(tmp_path):
    with pytest.raises(NetlistError):
        table("nwell MPA1 pw pu 0 0 10 5\n", tmp_path)
    with pytest.raises(NetlistError):
        table("nwell MPA1 pw pu dp 0 0 ten 5\n", tmp_path)
    with pytest.raises(NetlistError):
        table("\n", tmp_path)


def test_gate_tied_well_without_its_pmos_fails(tmp_path):
    text = NETLIST.replace("X0 pu pw dp pw", "X0 pu pw dp dp")
    with pytest.raises(NetlistError):
        wells.junctions(text.splitlines(), table(tmp_path=tmp_path), "devices")


def test_netlist_without_ends_fails(tmp_path):
    with pytest.raises(NetlistError):
        wells.junctions(NETLIST.splitlines()[:-1], table(tmp_path=tmp_path), "devices")


# ISOLBOX CHECK

DECK = """.SUBCKT rectifier_core vss vout
D$1 \\$12 \\$16 vss isolbox a=400p p=100u
.ENDS rectifier_core
"""
SCHEMATIC = "XXISO1 dp vout vss isolbox l=10u w=40u\n"


def run_check(tmp_path, labels, deck=DECK, schematic=SCHEMATIC, monkeypatch=None):
    monkeypatch.setattr(check_isolbox, "traced_labels", lambda gds, points: [labels for _ in points])
    return check_isolbox.check(deck, "core.gds", table("isolbox row1 dp vout 0 50 40 60\n", tmp_path), schematic)


def test_isolbox_tied_as_drawn_passes(tmp_path, monkeypatch):
    lines, failed = run_check(tmp_path, {"vout"}, monkeypatch=monkeypatch)
    assert not failed and lines[-1] == "PASS"


def test_isolbox_tied_to_vss_fails(tmp_path, monkeypatch):
    lines, failed = run_check(tmp_path, {"vss"}, monkeypatch=monkeypatch)
    assert failed and "reaches vss" in lines[0]


def test_isolbox_on_two_ports_or_none_fails(tmp_path, monkeypatch):
    assert run_check(tmp_path, {"vout", "vss"}, monkeypatch=monkeypatch)[1]
    assert run_check(tmp_path, set(), monkeypatch=monkeypatch)[1]


def test_isolbox_the_deck_misses_or_sizes_wrong_fails(tmp_path, monkeypatch):
    assert run_check(tmp_path, {"vout"}, deck=".SUBCKT x\n.ENDS\n", monkeypatch=monkeypatch)[1]
    assert run_check(tmp_path, {"vout"}, deck=DECK.replace("a=400p", "a=500p"), monkeypatch=monkeypatch)[1]
    assert run_check(tmp_path, {"vout"}, schematic="", monkeypatch=monkeypatch)[1]


TRACE = """
import sys
sys.path.insert(0, sys.argv[1])
import klayout.db as db
import check_isolbox

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")

def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

for offset, label in ((0, "vout"), (100, None)):
    box((32, 0), offset, 0, offset + 20, 10)
    box((31, 0), offset - 1, -1, offset + 2, 11)
    box((1, 0), offset, 2, offset + 1, 8)
    box((6, 0), offset + 0.4, 4, offset + 0.6, 4.2)
    for metal in check_isolbox.METALS[:7]:
        box(metal, offset, 3, offset + 1, 5)
    if label:
        top.shapes(layout.layer(50, 25)).insert(db.DText(label, db.DTrans(db.DVector(offset + 0.5, 4))))
layout.write(sys.argv[2])
print(check_isolbox.traced_labels(sys.argv[2], [(10, 5), (110, 5)]))
"""


def test_tie_is_traced_through_ring_tap_and_metal(tmp_path):
    # The layout steps run on a Python with the klayout module, as the Makefile picks it, and so does this.
    done = subprocess.run([os.environ.get("PYTHON_EXE") or "python3", "-c", TRACE, str(ROOT / "layout"), str(tmp_path / "core.gds")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr[-2000:]
    assert done.stdout.strip() == "[{'vout'}, set()]"
