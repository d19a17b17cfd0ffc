import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import iq, wave

CASE = ROOT / "tests" / "cases" / "iq"
BLOCKS = ["--block", "xdut.xref", "--block", "xdut.xota"]
NETLIST = ["--netlist", str(CASE / "top.spice")]
PMOS_REF = "@n.xdut.xref.xm1.nsg13_lv_pmos[ids]"
RHIGH_TOP = "@n.xdut.xref.xr1.nr1[ibody]"
RHIGH_LOW = "@n.xdut.xref.xr2.nr1[ibody]"
PMOS_OTA = "@n.xdut.xota.xm3.nsg13_lv_pmos[ids]"


def call(args, capsys):
    code = wave.run(iq.main, [str(arg) for arg in args])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in figures.items()}, out, err


def write(path, columns):
    time = np.linspace(0, 20e-6, 401)
    names = ["time"] + list(columns)
    rows = [time] + [np.full(len(time), value) for value in columns.values()]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack(rows):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")
    return path


def test_known_supply_current(tmp_path, capsys):
    # PSP counts a PMOS's ids from source to drain. The reference PMOS has its
    # source on the rail and ids = +40 nA; the top rhigh carries 60 nA from the
    # rail (ibody = -60 nA); the OTA PMOS has its drain on the rail and
    # ids = -25 nA. The shunt is not a listed block.
    run = write(tmp_path / "run.dat", {PMOS_REF: 40e-9, RHIGH_TOP: -60e-9, RHIGH_LOW: -60e-9,
                                        PMOS_OTA: -25e-9})
    code, figures, _, _ = call([run] + NETLIST + BLOCKS, capsys)
    assert code == 0
    assert figures["iq_na"] == pytest.approx(125.0, abs=0.5)


def test_sign_of_each_terminal_matters(tmp_path, capsys):
    run = write(tmp_path / "run.dat", {PMOS_REF: -40e-9, RHIGH_TOP: -60e-9, RHIGH_LOW: -60e-9,
                                        PMOS_OTA: -25e-9})
    code, figures, _, _ = call([run] + NETLIST + BLOCKS, capsys)
    assert code == 0
    assert figures["iq_na"] == pytest.approx(45.0, abs=0.5)


def test_emit_lists_only_rail_devices(capsys):
    code, _, out, _ = call(NETLIST + BLOCKS + ["--emit"], capsys)
    assert code == 0
    saved = sorted(line.split()[1] for line in out.splitlines())
    assert saved == sorted([PMOS_REF, RHIGH_TOP, PMOS_OTA])


def test_missing_vector_fails(tmp_path, capsys):
    run = write(tmp_path / "run.dat", {PMOS_REF: 40e-9, RHIGH_TOP: -60e-9})
    code, figures, _, err = call([run] + NETLIST + BLOCKS, capsys)
    assert code != 0 and not figures
    assert "xm3" in err


def test_block_without_rail_devices_fails(tmp_path, capsys):
    run = write(tmp_path / "run.dat", {PMOS_REF: -40e-9})
    code, figures, _, err = call([run] + NETLIST + ["--block", "xdut.xnone"], capsys)
    assert code != 0 and not figures


def test_garbled_file_fails(tmp_path, capsys):
    run = tmp_path / "run.dat"
    run.write_text(f"time {PMOS_REF}\n0 1e-9\n1e-6 oops\n")
    code, figures, _, _ = call([run] + NETLIST + BLOCKS, capsys)
    assert code != 0 and not figures


def test_missing_file_fails(tmp_path, capsys):
    code, figures, _, _ = call([tmp_path / "absent.dat"] + NETLIST + BLOCKS, capsys)
    assert code != 0 and not figures
