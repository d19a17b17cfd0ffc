import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import wave
from meas.wave import MeasureError

CASES = ROOT / "tests" / "cases"

WRDATA = """\
 time            v(vout)         @n.xdut.xshunt.xm1.nsg13_lv_nmos[ids] i(vin)
 0.00000000e+00  0.00000000e+00  1.00000000e-09 -2.00000000e-06
 1.00000000e-09  5.00000000e-01  2.00000000e-09 -3.00000000e-06
 2.00000000e-09  1.00000000e+00  3.00000000e-09 -4.00000000e-06
"""


def write(tmp_path, text, name="run.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# WRDATA

def test_wrdata_columns_by_exact_name(tmp_path):
    data = wave.load(write(tmp_path, WRDATA))
    assert data.names[2] == "@n.xdut.xshunt.xm1.nsg13_lv_nmos[ids]"
    assert np.allclose(data.time(), [0, 1e-9, 2e-9])
    assert np.allclose(data.column("V(VOUT)"), [0, 0.5, 1.0])
    assert np.allclose(data.column("@n.xdut.xshunt.xm1.nsg13_lv_nmos[ids]"), [1e-9, 2e-9, 3e-9])
    assert np.allclose(data.column("-i(vin)"), [2e-6, 3e-6, 4e-6])


def test_wrdata_partial_name_is_not_a_match(tmp_path):
    data = wave.load(write(tmp_path, WRDATA))
    with pytest.raises(MeasureError, match="no column 'vout'"):
        data.column("vout")


def test_ngspice_wrdata_case(simulated):
    data = wave.load(simulated / "stress.txt")
    time = data.time()
    assert len(time) == 62
    assert np.allclose(data.column("v(neg)"), -0.6)
    assert np.allclose(data.column("v(hi)"), np.interp(time, [0, 1e-6, 2e-6], [0, 1.4, 1.4]), atol=1e-6)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("   \n\n", "empty"),
    (" time v(vout)\n", "no data rows"),
    (" time v(vout)\n 0 1\n 1e-9 abc\n", "line 3 is not numeric"),
    (" time v(vout)\n 0 1\n 1e-9\n", "line 3 has 1 fields"),
    (" 0 1\n 1e-9 2\n", "column names"),
    ("\x00\xff\xfe garbage", "not numeric|ASCII|fields|column names"),
])
def test_wrdata_garbled(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        wave.load(write(tmp_path, text))


def test_nan_column_fails(tmp_path):
    data = wave.load(write(tmp_path, " time v(vout) v(x)\n 0 1 0\n 1e-9 nan 0\n"))
    assert np.allclose(data.column("v(x)"), 0)
    with pytest.raises(MeasureError, match="not finite at row 1"):
        data.column("v(vout)")


def test_time_must_not_run_backwards(tmp_path):
    data = wave.load(write(tmp_path, " time v(vout)\n 0 1\n 2e-9 1\n 1e-9 1\n"))
    with pytest.raises(MeasureError, match="not monotonic"):
        data.time()


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        wave.load(tmp_path / "absent.txt")


# RAW

def test_ngspice_binary_raw(simulated):
    data = wave.load(simulated / "stress.raw")
    time = data.time()
    assert data.names == ["time", "v(hi)", "v(neg)", "v(mid)", "v(xdut.xcore.gi)"]
    assert len(time) == 62 and time[-1] == pytest.approx(2e-6)
    assert np.allclose(data.column("v(mid)"), 0.5)
    assert np.allclose(data.column("v(hi)"), np.interp(time, [0, 1e-6, 2e-6], [0, 1.4, 1.4]), atol=1e-6)


def raw_header(points, flags="real", variables=("time", "v(a)")):
    lines = ["Title: probe", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(variables)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(variables)]
    return "\n".join(lines) + "\n"


def test_binary_raw_round_numbers(tmp_path):
    values = np.array([[0.0, 0.25], [1e-9, -0.5], [2e-9, 0.75]])
    path = tmp_path / "run.raw"
    path.write_bytes((raw_header(3) + "Binary:\n").encode() + values.astype("<f8").tobytes())
    data = wave.load(path)
    assert np.allclose(data.column("v(a)"), [0.25, -0.5, 0.75])


def test_ascii_raw(tmp_path):
    text = raw_header(2) + "Values:\n 0\t0.0\n\t1.5\n\n 1\t1e-9\n\t-2.5\n"
    data = wave.load(write(tmp_path, text, "run.raw"))
    assert np.allclose(data.column("v(a)"), [1.5, -2.5])


def test_truncated_raw_fails(tmp_path):
    values = np.array([[0.0, 0.25], [1e-9, -0.5]])
    path = tmp_path / "run.raw"
    path.write_bytes((raw_header(3) + "Binary:\n").encode() + values.astype("<f8").tobytes())
    with pytest.raises(MeasureError, match="truncated"):
        wave.load(path)


def test_complex_raw_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes((raw_header(1, "complex") + "Binary:\n").encode() + bytes(32))
    with pytest.raises(MeasureError, match="complex"):
        wave.load(path)


def test_raw_header_without_points_fails(tmp_path):
    text = "Title: probe\nFlags: real\nNo. Variables: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n"
    with pytest.raises(MeasureError, match="no. points"):
        wave.load(write(tmp_path, text, "run.raw"))


# CYCLE STATISTICS

def test_cycle_peak_and_mean_on_uneven_samples():
    rng = np.random.default_rng(3)
    period = 1e-7
    time = np.sort(np.concatenate([[0.0, 20 * period], rng.uniform(0, 20 * period, 20000)]))
    amplitude = np.where(time < 10 * period, 0.3, 0.6)
    values = 0.2 + amplitude * np.sin(2 * math.pi * time / period)
    edges = wave.cycle_edges(time, period)
    assert len(edges) == 21
    peaks = wave.cycle_peak(time, values, edges)
    assert np.allclose(peaks[:10], 0.5, atol=2e-4)
    assert np.allclose(peaks[10:], 0.8, atol=2e-4)
    assert np.allclose(wave.cycle_mean(time, values, edges), 0.2, atol=2e-4)
    assert np.allclose(wave.cycle_mean(time, values ** 2, edges)[10:], 0.04 + 0.18, atol=1e-3)


def test_cycle_peak_takes_the_edge_of_a_sparse_ramp():
    time = np.array([0.0, 3.0])
    values = np.array([0.0, 3.0])
    edges = wave.cycle_edges(time, 1.0)
    assert np.allclose(wave.cycle_peak(time, values, edges), [1.0, 2.0, 3.0])
    assert np.allclose(wave.cycle_mean(time, values, edges), [0.5, 1.5, 2.5])


def test_trailing_and_centered_means():
    values = np.arange(10.0)
    trailing = wave.trailing_mean(values, 4)
    assert np.all(np.isnan(trailing[:3]))
    assert np.allclose(trailing[3:], np.arange(1.5, 8.0))
    centered = wave.centered_mean(values, 4)
    finite = np.isfinite(centered)
    assert finite.sum() == 7
    assert np.allclose(centered[finite] - values[finite], -0.5)


def test_crossings_keep_their_edge():
    time = np.linspace(0, 4, 401)
    values = np.sin(np.pi * time / 2)
    rising = wave.crossings(time, values, 0.5, rising=True)
    falling = wave.crossings(time, values, 0.5, rising=False)
    assert np.allclose(rising, [1 / 3], atol=1e-3)
    assert np.allclose(falling, [5 / 3], atol=1e-3)


# ENVIRONMENT

def test_relative_names_follow_signoff_dir(tmp_path, monkeypatch):
    write(tmp_path, WRDATA)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wave.load("run.txt").column("v(vout)")[-1] == 1.0
    monkeypatch.delenv("SIGNOFF_DIR")
    monkeypatch.chdir(tmp_path)
    assert wave.load("run.txt").column("v(vout)")[-1] == 1.0


def test_corner_values(monkeypatch):
    monkeypatch.delenv("SIGNOFF_ILOAD", raising=False)
    assert wave.corner_value(None, "SIGNOFF_ILOAD", 5e-6) == 5e-6
    monkeypatch.setenv("SIGNOFF_ILOAD", "2.5e-6")
    assert wave.corner_value(None, "SIGNOFF_ILOAD", 5e-6) == 2.5e-6
    assert wave.corner_value(1e-6, "SIGNOFF_ILOAD", 5e-6) == 1e-6
    monkeypatch.setenv("SIGNOFF_ILOAD", "5u")
    with pytest.raises(MeasureError, match="not a number"):
        wave.corner_value(None, "SIGNOFF_ILOAD", 5e-6)


def test_emit_refuses_nan(capsys):
    wave.emit("amp_mv", 312.5)
    assert capsys.readouterr().out == "amp_mv = 312.5\n"
    with pytest.raises(MeasureError):
        wave.emit("amp_mv", float("nan"))
