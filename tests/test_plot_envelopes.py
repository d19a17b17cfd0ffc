import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import wave

SCRIPT = ROOT / "runs" / "plot_envelopes.py"
spec = importlib.util.spec_from_file_location("plot_envelopes", SCRIPT)
envelopes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(envelopes)

STEP = 20e-9
HEADER = "time v(vout) v(pgood) v(xdut.vref) v(xdut.ready_b) v(ampset)"

# ENVELOPE SHAPES, TIMES IN US
RAIL = [(0, 0.0), (200, 1.0), (360, 1.0), (380, 0.0), (470, 0.0), (476, 1.2), (486, 1.01), (560, 1.01)]
VREF = [(0, 0.0), (150, 0.5), (365, 0.5), (375, 0.0), (472, 0.0), (482, 0.5), (560, 0.5)]
AMPSET = [(0, 0.0), (300, 0.35), (560, 0.35)]
PGOOD_HIGH = [(170, 366), (480, 561)]
READY_HIGH = [(0, 160), (472, 479)]


def trace(time, points):
    moments, values = zip(*points)
    return np.interp(time, 1e-6 * np.array(moments), values)


def edge(moment):
    """A step in pgood or ready_b crosses half the rail about half a sample before it."""
    return moment - 0.5e6 * STEP


def rail_at(moment):
    return float(trace(np.array([1e-6 * moment]), RAIL)[0])


def bump(points, center, height, width=1.0):
    """Triangle of the given height added to a piecewise-linear shape."""
    shape = [(center - width, 0.0), (center, height), (center + width, 0.0)]
    moments = np.array(sorted({moment for moment, _ in points + shape}))
    values = trace(1e-6 * moments, points) + trace(1e-6 * moments, shape)
    return list(zip(moments, values))


def high_in(time, spans):
    high = np.zeros(len(time), dtype=bool)
    for start, stop in spans:
        high |= (time >= 1e-6 * start - 1e-12) & (time < 1e-6 * stop - 1e-12)
    return high


def signals(rail=RAIL, pgood=PGOOD_HIGH, ready=READY_HIGH, stop=560):
    time = np.arange(int(round(1e-6 * stop / STEP)) + 1) * STEP
    vout = trace(time, rail)
    columns = {"vout": vout, "vref": trace(time, VREF),
               "pgood": np.where(high_in(time, pgood), 0.98 * vout, 0.0),
               "ready_b": np.where(high_in(time, ready), vout, 0.0),
               "ampset": trace(time, AMPSET)}
    return time, columns


def measure(**shapes):
    time, columns = signals(**shapes)
    return envelopes.events(time, **columns)


LOG = "amp_hold_mv = 350.8\nrail_hold_v = 1.000512e+00\nrail_off_min_v = 7.1e-04\n"


def write_run(folder, point="tt", settings=("0",), log=LOG, **shapes):
    place = Path(folder) / "spec" / "envelope" / point
    place.mkdir(parents=True)
    time, columns = signals(**shapes)
    data = np.column_stack([time, columns["vout"], columns["pgood"], columns["vref"],
                            columns["ready_b"], columns["ampset"]])
    np.savetxt(place / "envelope.dat", data, header=HEADER, comments="", fmt="%.9e")
    deck = ["* envelope at tt", ".include cells.spice"]
    deck += [f".param range_high = {value}" for value in settings]
    (place / "run.sp").write_text("\n".join(deck + [".end", ""]))
    if log is not None:
        (place / "run.log").write_text(log)
    return place


def call(args, capsys):
    try:
        code = wave.run(envelopes.main, ["--no-plots", *[str(arg) for arg in args]])
    except SystemExit as exit:
        code = exit.code
    out, err = capsys.readouterr()
    runs = {}
    for line in out.splitlines():
        if line.startswith("== "):
            current = runs.setdefault(line[3:].split(" (")[0], {})
        elif ": " in line:
            name, value = line.strip().split(": ")
            current[name] = None if value == "none" else float(value)
        elif " = " in line:
            name, value = line.strip().split(" = ")
            current[name] = float(value)
    return code, runs, err


# KNOWN EVENTS

def test_known_events():
    figures = measure()
    expected = {
        "rail_hold": 1.0, "vref_hold": 0.5,
        "rise_rail_us": 190.0, "rise_rail_amp_mv": 350 * 190 / 300, "rise_vref_us": 142.5,
        "rise_ready_us": edge(160), "rise_ready_rail": rail_at(edge(160)),
        "rise_pgood_us": edge(170), "rise_pgood_rail": rail_at(edge(170)), "rise_peak": 1.0,
        "fade_pgood_rail": rail_at(edge(366)), "fade_ready_rail": None,
        "back_hold_us": edge(472) - 470, "back_hold_rail": rail_at(edge(472)),
        "back_rail_us": 4.75, "back_vref_us": 11.5,
        "back_ready_us": edge(479) - 470, "back_ready_rail": rail_at(edge(479)),
        "back_pgood_rail": rail_at(edge(480)), "back_peak": 1.2,
        "end_rail": 1.01, "end_vref": 0.5, "end_pgood": 0.98 * 1.01, "end_ready_b": 0.0,
    }
    assert set(figures) == set(expected)
    for name, value in expected.items():
        if value is None:
            assert figures[name] is None, name
        else:
            assert figures[name] == pytest.approx(value, abs=5e-4), name
    assert figures["rise_pgood_rail"] == pytest.approx(0.85, abs=3e-3)
    assert figures["fade_pgood_rail"] == pytest.approx(0.7, abs=3e-3)
    assert figures["back_ready_rail"] == pytest.approx(1.143, abs=3e-3)


def test_edges_follow_half_the_rail():
    # pgood that reaches only 40 % of the rail never counts as asserted
    time, columns = signals()
    columns["pgood"] = 0.4 * columns["pgood"]
    figures = envelopes.events(time, **columns)
    assert figures["rise_pgood_us"] is None and figures["back_pgood_rail"] is None
    columns["pgood"] = 1.5 * columns["pgood"]
    figures = envelopes.events(time, **columns)
    assert figures["rise_pgood_rail"] == pytest.approx(rail_at(edge(170)), abs=5e-4)


# PEAKS AND FIRST EDGES

@pytest.mark.parametrize("first, second", [(0.30, 0.25), (0.25, 0.30)])
def test_rise_peak_in_either_order(first, second):
    shape = bump(bump(RAIL, 250, first), 300, second)
    figures = measure(rail=shape)
    assert figures["rise_peak"] == pytest.approx(1.30, abs=1e-3)
    assert figures["back_peak"] == pytest.approx(1.2, abs=1e-3)


@pytest.mark.parametrize("later, peak", [(0.29, 1.3), (0.09, 1.2)])
def test_return_peak_in_either_order(later, peak):
    figures = measure(rail=bump(RAIL, 520, later))
    assert figures["back_peak"] == pytest.approx(peak, abs=1e-3)
    assert figures["rise_peak"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("spans, moment", [
    ([(170, 366), (477, 479), (484, 561)], 477),
    ([(170, 366), (475, 476.5), (478, 561)], 475),
])
def test_first_pgood_rise_on_the_return_in_either_order(spans, moment):
    figures = measure(pgood=spans)
    assert figures["back_pgood_rail"] == pytest.approx(rail_at(edge(moment)), abs=5e-4)


@pytest.mark.parametrize("spans, moment", [
    ([(0, 160), (472, 477), (478, 484)], 477),
    ([(0, 160), (472, 475), (476, 484)], 475),
])
def test_first_ready_fall_on_the_return_in_either_order(spans, moment):
    figures = measure(ready=spans)
    assert figures["back_ready_us"] == pytest.approx(edge(moment) - 470, abs=5e-4)
    assert figures["back_ready_rail"] == pytest.approx(rail_at(edge(moment)), abs=5e-4)


def test_pgood_glitch_in_the_hold_is_no_fade_edge():
    figures = measure(pgood=[(170, 300), (301, 366), (480, 561)])
    assert figures["rise_pgood_us"] == pytest.approx(edge(170), abs=5e-4)
    assert figures["fade_pgood_rail"] == pytest.approx(rail_at(edge(366)), abs=5e-4)


def test_ready_b_rising_in_the_fade():
    figures = measure(ready=[(0, 160), (372, 479)])
    assert figures["fade_ready_rail"] == pytest.approx(rail_at(edge(372)), abs=5e-4)
    assert figures["rise_ready_us"] == pytest.approx(edge(160), abs=5e-4)


def test_pgood_asserted_only_on_the_return_has_no_rise_edge():
    figures = measure(pgood=[(480, 561)])
    assert figures["rise_pgood_us"] is None and figures["rise_pgood_rail"] is None
    assert figures["back_pgood_rail"] == pytest.approx(rail_at(edge(480)), abs=5e-4)


def test_logic_below_the_floor_is_no_edge():
    # pgood and ready_b that toggle before the rail first reaches 0.3 V carry no level
    figures = measure(pgood=[(20, 30), (170, 366), (480, 561)], ready=[(0, 40), (45, 160), (472, 479)])
    assert figures["rise_pgood_us"] == pytest.approx(edge(170), abs=5e-4)
    assert figures["rise_ready_us"] == pytest.approx(edge(160), abs=5e-4)


def test_rail_that_never_returns():
    shape = [(0, 0.0), (200, 1.0), (360, 1.0), (380, 0.0), (560, 0.0)]
    figures = measure(rail=shape, pgood=[(170, 366)], ready=[(0, 160)])
    assert figures["back_rail_us"] is None and figures["back_pgood_rail"] is None
    assert figures["back_peak"] == pytest.approx(0.0, abs=1e-9)
    assert figures["end_rail"] == pytest.approx(0.0, abs=1e-9)


# SHORT OR BROKEN RUNS

@pytest.mark.parametrize("stop", [300, 400, 520, 559])
def test_run_ending_early_fails(stop):
    with pytest.raises(wave.MeasureError):
        measure(stop=stop)


# RUN FOLDERS

def test_main_reads_both_ranges(tmp_path, capsys):
    write_run(tmp_path / "low", "tt")
    write_run(tmp_path / "high", "ss_cold_range_high_1", settings=("0", "1"),
              rail=bump(RAIL, 520, 0.29))
    out = tmp_path / "plots"
    code, runs, err = call([tmp_path / "low", tmp_path / "high", "--out", out], capsys)
    assert code == 0, err
    assert set(runs) == {"low range, tt", "high range, ss_cold"}
    low, high = runs["low range, tt"], runs["high range, ss_cold"]
    assert low["amp_hold_mv"] == pytest.approx(350.8)
    assert low["rail_off_min_v"] == pytest.approx(7.1e-4)
    assert low["rise_rail_us"] == pytest.approx(190.0, abs=2e-3)
    assert low["back_rail_us"] == pytest.approx(4.75, abs=2e-3)
    assert low["fade_ready_rail"] is None
    assert low["back_peak"] == pytest.approx(1.2, abs=2e-3)
    assert high["back_peak"] == pytest.approx(1.3, abs=2e-3)
    assert not out.exists()


@pytest.mark.parametrize("settings, name", [(("0", "1"), "high"), (("1", "0"), "low")])
def test_last_range_setting_wins(tmp_path, capsys, settings, name):
    write_run(tmp_path, settings=settings)
    code, runs, err = call([tmp_path], capsys)
    assert code == 0, err
    assert list(runs) == [f"{name} range, tt"]


def test_folder_without_runs_fails(tmp_path, capsys):
    code, runs, err = call([tmp_path], capsys)
    assert code != 0 and runs == {}
    assert "no envelope.dat" in err


def test_deck_without_range_fails(tmp_path, capsys):
    write_run(tmp_path, settings=())
    code, runs, err = call([tmp_path], capsys)
    assert code != 0 and runs == {}


def test_missing_deck_fails(tmp_path, capsys):
    place = write_run(tmp_path)
    (place / "run.sp").unlink()
    with pytest.raises(OSError):
        call([tmp_path], capsys)


@pytest.mark.parametrize("log", [None, "", "Error: measure rail_hold failed\n"])
def test_missing_or_empty_log_fails(tmp_path, capsys, log):
    write_run(tmp_path, log=log)
    code, runs, err = call([tmp_path], capsys)
    assert code != 0 and runs == {}


def test_missing_column_fails(tmp_path, capsys):
    place = write_run(tmp_path)
    data = place / "envelope.dat"
    data.write_text(data.read_text().replace("v(xdut.ready_b)", "v(ready_b)", 1))
    code, runs, err = call([tmp_path], capsys)
    assert code != 0 and runs == {}
    assert "no column 'v(xdut.ready_b)'" in err


@pytest.mark.parametrize("damage", ["word", "nan", "fields", "empty", "header", "short"])
def test_garbled_data_fails(tmp_path, capsys, damage):
    place = write_run(tmp_path)
    data = place / "envelope.dat"
    lines = data.read_text().splitlines()
    if damage == "word":
        lines[5000] = lines[5000] + "x"
    elif damage == "nan":
        fields = lines[5000].split()
        fields[2] = "nan"
        lines[5000] = " ".join(fields)
    elif damage == "fields":
        lines[5000] = " ".join(lines[5000].split()[:-1])
    elif damage == "empty":
        lines = []
    elif damage == "header":
        lines = lines[1:]
    else:
        lines = lines[:len(lines) * 3 // 4]
    data.write_text("\n".join(lines))
    code, runs, err = call([tmp_path], capsys)
    assert code != 0 and runs == {}


# COMMAND LINE

def test_script_runs_from_the_root(tmp_path):
    write_run(tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "runs/plot_envelopes.py", "--no-plots", str(tmp_path)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("== low range, tt")
    assert "  rise_pgood_rail: 0.850" in done.stdout
    missing = subprocess.run([sys.executable, "runs/plot_envelopes.py", "--no-plots", str(tmp_path / "absent")],
                             cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert missing.returncode != 0
    assert "==" not in missing.stdout
