import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import stress, wave
from meas.netlist import Netlist
from meas.wave import MeasureError

CASE = ROOT / "tests" / "cases" / "stress"
NETLISTS = ["--netlist", CASE / "top.spice", "--netlist", CASE / "cells.spice"]


def call(args, capsys):
    try:
        code = wave.run(stress.main, [str(arg) for arg in args])
    except SystemExit as exit:
        code = exit.code
    out, err = capsys.readouterr()
    figures = {}
    other = []
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
        else:
            other.append(line)
    return code, figures, "\n".join(other), err


def write_nodes(path, **levels):
    time = np.linspace(0, 2e-6, 201)
    columns = {"time": time}
    for name, level in levels.items():
        columns[f"v({name.replace('__', '.')})"] = level(time) if callable(level) else np.full_like(time, level)
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="")
    return path


def rising(time):
    return np.interp(time, [0, 1e-6, 2e-6], [0, 1.4, 1.4])


@pytest.fixture(autouse=True)
def clean_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)




# SIMULATED CASE

@pytest.mark.parametrize("name", ["stress.raw", "stress.txt"])
def test_gate_to_bulk_deep_in_the_hierarchy(capsys, simulated, name):
    code, figures, worst, _ = call([simulated / name, *NETLISTS], capsys)
    assert code == 0
    assert figures == {"vmax_lv_v": pytest.approx(2.0, abs=2e-3)}
    assert "xdut.xcore.xm1 (sg13_lv_nmos) g-b" in worst
    time_us = float(worst.split(" at ")[1].split()[0])
    assert time_us >= 1.0
    assert "3 devices" in worst


# WORST IN EITHER ORDER

def test_first_device_can_be_the_worst(tmp_path, capsys):
    path = write_nodes(tmp_path / "nodes.txt", hi=rising, neg=-0.6, mid=0.5, xdut__xcore__gi=0.3)
    code, figures, worst, _ = call([path, *NETLISTS], capsys)
    assert code == 0
    assert figures["vmax_lv_v"] == pytest.approx(1.4)
    assert worst.startswith("worst: xmt (sg13_lv_nmos)")


def test_last_device_can_be_the_worst(tmp_path, capsys):
    path = write_nodes(tmp_path / "nodes.txt", hi=rising, neg=-0.6, mid=1.8, xdut__xcore__gi=0.3)
    code, figures, worst, _ = call([path, *NETLISTS], capsys)
    assert code == 0
    assert figures["vmax_lv_v"] == pytest.approx(2.4)
    assert "xdut.xm2 (sg13_lv_pmos) d-g mid-neg" in worst


def test_worst_time_is_reported(tmp_path, capsys):
    gate = lambda time: np.where(np.abs(time - 0.5e-6) < 1e-9, 1.9, 0.3)
    path = write_nodes(tmp_path / "nodes.txt", hi=rising, neg=-0.6, mid=0.5, xdut__xcore__gi=gate)
    code, figures, worst, _ = call([path, *NETLISTS], capsys)
    assert figures["vmax_lv_v"] == pytest.approx(2.5)
    assert "g-b" in worst and "at 0.5000 us" in worst


def test_negative_difference_counts(tmp_path, capsys):
    path = write_nodes(tmp_path / "nodes.txt", hi=0.1, neg=1.7, mid=0.5, xdut__xcore__gi=0.0)
    code, figures, worst, _ = call([path, *NETLISTS], capsys)
    assert figures["vmax_lv_v"] == pytest.approx(1.7)
    assert "xdut.xcore.xm1" in worst


# RAIL PEAK

def test_peak_of_the_named_net(tmp_path, capsys):
    rail = lambda time: np.interp(time, [0, 0.7e-6, 1.2e-6, 2e-6], [0, 1.27, 1.05, 1.0])
    path = write_nodes(tmp_path / "nodes.txt", hi=rising, neg=-0.6, mid=0.5, xdut__xcore__gi=0.3,
                       vout=rail)
    code, figures, _, _ = call([path, *NETLISTS, "--peak", "vout"], capsys)
    assert code == 0
    assert figures["vpeak_v"] == pytest.approx(1.27, abs=1e-3)
    assert figures["vmax_lv_v"] == pytest.approx(1.4)


def test_peak_of_a_missing_net_fails(tmp_path, capsys):
    path = write_nodes(tmp_path / "nodes.txt", hi=rising, neg=-0.6, mid=0.5, xdut__xcore__gi=0.3)
    code, figures, _, err = call([path, *NETLISTS, "--peak", "vout"], capsys)
    assert code != 0 and "vpeak_v" not in figures
    assert "v(vout)" in err


# MISSING OR GARBLED INPUT

def test_node_without_vector_fails(tmp_path, capsys):
    path = write_nodes(tmp_path / "nodes.txt", hi=rising, neg=-0.6, mid=0.5)
    code, figures, _, err = call([path, *NETLISTS], capsys)
    assert code != 0 and figures == {}
    assert "xdut.xcore.xm1" in err and "v(xdut.xcore.gi)" in err


def test_missing_subcircuit_fails(capsys, simulated):
    code, figures, _, err = call([simulated / "stress.raw", "--netlist", CASE / "top.spice"], capsys)
    assert code != 0 and figures == {}
    assert "subcircuit 'outer'" in err


def test_missing_netlist_fails(tmp_path, capsys, simulated):
    code, figures, _, err = call([simulated / "stress.raw", *NETLISTS, "--netlist", tmp_path / "none.spice"],
                                 capsys)
    assert code != 0 and figures == {}
    assert "no such netlist" in err


def test_netlist_without_lv_devices_fails(tmp_path, capsys, simulated):
    deck = tmp_path / "deck.spice"
    deck.write_text("passive only\nR1 a 0 1k\nXC1 a 0 cap_cmim w=5u l=5u\n.end\n")
    code, figures, _, err = call([simulated / "stress.raw", "--netlist", deck], capsys)
    assert code != 0 and figures == {}
    assert "no sg13_lv device" in err


@pytest.mark.parametrize("text", ["", " time v(hi)\n 0 abc\n"])
def test_garbled_waveform_fails(tmp_path, capsys, text):
    path = tmp_path / "nodes.txt"
    path.write_text(text)
    code, figures, _, err = call([path, *NETLISTS], capsys)
    assert code != 0 and figures == {}


def test_missing_waveform_fails(tmp_path, capsys):
    code, figures, _, err = call([tmp_path / "absent.raw", *NETLISTS], capsys)
    assert code != 0 and figures == {}
    assert "no such file" in err


# NETLIST PARSING

def flatten(*texts):
    netlist = Netlist()
    for number, text in enumerate(texts):
        netlist.parse(text, f"text{number}")
    return {device.path: device for device in netlist.devices()}


def test_ports_map_to_parent_nets_and_globals_stay():
    devices = flatten("""\
deck title
.global vdd!
X1 in out gnd buf
.subckt buf a y vss
* a comment line
XMP y a vdd! vdd! sg13_lv_pmos w = 2u l=0.13u ; inline
XMN y a
* comment inside a continued line
+ vss vss sg13_lv_nmos
+ w=1u l=0.13u
x2 y local vss inv
.ends
.subckt inv a y vss params: w=1u
mn1 y a vss vss sg13_lv_rfnmos w={w * 2} l=0.13u
.ends
.control
x1 should be skipped
.endc
.end
""")
    assert set(devices) == {"x1.xmp", "x1.xmn", "x1.x2.mn1"}
    assert devices["x1.xmp"].nets == {"d": "out", "g": "in", "s": "vdd!", "b": "vdd!"}
    assert devices["x1.xmn"].nets == {"d": "out", "g": "in", "s": "gnd", "b": "gnd"}
    assert devices["x1.x2.mn1"].nets == {"d": "x1.local", "g": "out", "s": "gnd", "b": "gnd"}
    assert devices["x1.x2.mn1"].model == "sg13_lv_rfnmos"


def test_deck_title_is_not_an_instance():
    devices = flatten("xdut title line\nXM1 a b 0 0 sg13_lv_nmos w=1u l=0.13u\n.end\n")
    assert set(devices) == {"xm1"}


def test_included_file_first_line_is_read():
    devices = flatten("XM1 a b 0 0 sg13_lv_nmos w=1u l=0.13u\n")
    assert set(devices) == {"xm1"}


def test_hv_and_kit_devices_are_leaves():
    devices = flatten("""\
XH a b 0 0 sg13_hv_nmos w=1u l=0.45u
XR a b rhigh w=1u l=10u
XL a b 0 0 sg13_lv_nmos w=1u l=0.13u
""")
    assert set(devices) == {"xl"}


@pytest.mark.parametrize("text, message", [
    ("XA a b unknown_cell\n", "subcircuit 'unknown_cell'"),
    (".subckt s a b\nR1 a b 1k\n", "has no .ends"),
    (".ends\n", ".ends without .subckt"),
    (".subckt s a b\n.ends\nXA a s\n", "has 1 nodes, 's' has 2 ports"),
    ("XM1 a b 0 sg13_lv_nmos\n", "needs d g s b"),
    ("+ w=1u\n", "continuation"),
    (".subckt s a\nXA a s\n.ends\nXB n s\n", "instantiates itself"),
])
def test_bad_netlists_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        flatten(text)


# COMMAND LINE

def test_script_runs_from_the_root(simulated):
    environment = dict(os.environ, SIGNOFF_DIR=str(simulated))
    done = subprocess.run([sys.executable, "meas/stress.py", "stress.raw", "--netlist", "top.spice",
                           "--netlist", "cells.spice"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0].startswith("vmax_lv_v = 2")
