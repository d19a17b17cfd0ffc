import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers

NETLIST = """* core, extracted by Magic
.subckt core a b c vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=0 ps=0 w=10u l=0.5u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=0.25u pre_layout=0
X3 a h b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=0.5u pre_layout=0
X4 c a cap_cmim l=29.5u w=29.5u
X5 c a cap_cmim l=29.5u w=29.5u
X6 a c cap_cmim l=29.5u w=29.5u
C0 a b 1.5f
.ends core
"""


def merged(text=NETLIST):
    return merge_fingers.merge(text.splitlines())


def fields(line):
    words = line.split()
    return words[:6], dict(word.split("=") for word in words[6:] if "=" in word)


# KNOWN ANSWERS

def test_fingers_with_swapped_drain_and_source_merge():
    lines = merged()
    head, values = fields(lines[2])
    assert head == ["X0", "a", "g", "b", "vss", "sg13_lv_nmos"]
    assert float(values["w"]) == pytest.approx(20e-6)
    assert values["ng"] == "2"
    assert float(values["ad"]) == pytest.approx(4e-12)
    assert float(values["as"]) == pytest.approx(2e-12)
    assert float(values["pd"]) == pytest.approx(12e-6)
    assert values["l"] == "0.5u"


def test_other_length_or_gate_stays_apart():
    lines = merged()
    names = [line.split()[0] for line in lines if line.startswith("X")]
    assert names == ["X0", "X2", "X3", "X4", "X6"]
    assert fields(lines[3])[1]["ng"] == "1"


def test_mim_units_merge_by_plate_order():
    lines = merged()
    assert lines[5] == "X4 c a cap_cmim l=29.5u w=29.5u m=2"
    assert lines[6] == "X6 a c cap_cmim l=29.5u w=29.5u m=1"


def test_other_lines_pass_through_in_place():
    lines = merged()
    assert lines[0] == "* core, extracted by Magic"
    assert lines[1] == ".subckt core a b c vss"
    assert lines[-2:] == ["C0 a b 1.5f", ".ends core"]


def test_merged_width_sums_in_either_order():
    swapped = NETLIST.replace("X0 a g b", "X9 b g a").replace("X1 b g a", "X0 a g b")
    head, values = fields(merged(swapped)[2])
    assert float(values["w"]) == pytest.approx(20e-6)
    assert values["ng"] == "2"


def test_devices_with_m_stay_as_they_are():
    text = NETLIST.replace("C0 a b 1.5f", "X7 a g b vss sg13_lv_nmos w=10u l=0.5u m=2\n"
                                           "X8 a g b vss sg13_lv_nmos w=10u l=0.5u m=2")
    lines = merged(text)
    assert "X7 a g b vss sg13_lv_nmos w=10u l=0.5u m=2" in lines
    assert "X8 a g b vss sg13_lv_nmos w=10u l=0.5u m=2" in lines
    head, values = fields(lines[2])
    assert values["ng"] == "2"


def test_subcircuits_stay_apart():
    text = NETLIST + NETLIST.replace("core", "twin")
    lines = merged(text)
    assert sum("sg13_lv_nmos" in line for line in lines) == 6
    assert lines.index(".ends core") < lines.index(".subckt twin a b c vss")
    twin = lines[lines.index(".subckt twin a b c vss"):]
    assert any(line.startswith("X0 a g b vss sg13_lv_nmos") for line in twin)


# REFUSED INPUT

@pytest.mark.parametrize("line, message", [
    ("X7 a g vss sg13_lv_nmos w=10u l=0.5u", "needs four nets"),
    ("X7 a g b vss sg13_lv_nmos w=10x l=0.5u", "is not a number"),
    ("X7 a g b vss sg13_lv_nmos w=10u l=0.5u m=k", "is not a number"),
    ("X7 a b cap_cmim l=1u w=1u m=k", "is not a number"),
    ("+ w=10u", "continuation lines"),
])
def test_garbled_lines_fail(line, message):
    with pytest.raises(merge_fingers.NetlistError, match=message):
        merged(NETLIST.replace("C0 a b 1.5f", line))


def test_command_line(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text(NETLIST)
    target = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, "layout/merge_fingers.py", str(source), str(target)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert target.read_text().count("sg13_lv_nmos") == 3
    missing = subprocess.run([sys.executable, "layout/merge_fingers.py", str(tmp_path / "absent"),
                              str(target)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert missing.returncode != 0 and "error" in missing.stderr
    source.write_text("X0 a g b vss sg13_lv_nmos w=10u l=0.5u\n")
    no_subckt = subprocess.run([sys.executable, "layout/merge_fingers.py", str(source), str(target)],
                               cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert no_subckt.returncode != 0 and "no .subckt" in no_subckt.stderr
