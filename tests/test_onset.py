import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import onset, wave

CARRIER = 10e6
PERIOD = 1 / CARRIER
SAMPLES = 20
DURATION = 40e-6
CONDUCTANCE = 3e-4
ILOAD = 5e-6
CURRENTS = ["--ishunt", "i(vshunt)", "--iin", "i(vin)"]


def ramp(time):
    return 0.25 + 0.2 * time / DURATION


def step(level_before, level_after, at):
    return lambda time: np.where(time >= at - 1e-12, level_after, level_before)


def write_run(path, rail, shunt, amplitude=ramp, duration=DURATION, conductance=CONDUCTANCE):
    time = np.arange(int(round(duration / PERIOD)) * SAMPLES + 1) * (PERIOD / SAMPLES)
    vin = amplitude(time) * np.sin(2 * math.pi * CARRIER * time)
    columns = {
        "time": time,
        "v(rfp)": 0.6 + vin / 2,
        "v(rfn)": 0.6 - vin / 2,
        "v(rfp,rfn)": vin,
        "v(vout)": rail(time),
        "i(vshunt)": shunt(time),
        "i(vin)": conductance * vin,
    }
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="")
    return path


def expected_amplitude(onset_time):
    peaks = onset_time - PERIOD * np.arange(10) + PERIOD / 4
    return 1e3 * ramp(peaks).mean()


def expected_pce(onset_time, rail=1.0, iload=ILOAD):
    centers = onset_time - PERIOD * np.arange(10) + PERIOD / 2
    power = CONDUCTANCE * ramp(centers) ** 2 / 2
    return 100 * iload * rail / power.mean()


def call(args, capsys):
    try:
        code = wave.run(onset.main, [str(arg) for arg in args])
    except SystemExit as exit:
        code = exit.code
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, err


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_CARRIER_HZ", str(CARRIER))
    monkeypatch.setenv("SIGNOFF_ILOAD", str(ILOAD))


# KNOWN ANSWERS

def test_onset_amplitude_rail_and_efficiency(tmp_path, capsys):
    path = write_run(tmp_path / "run.txt", rail=lambda t: np.full_like(t, 1.0),
                     shunt=step(0.0, 1e-6, 20e-6))
    code, figures, _ = call([path, *CURRENTS], capsys)
    assert code == 0
    assert figures["amp_mv"] == pytest.approx(expected_amplitude(20e-6), abs=0.3)
    assert figures["amp_mv"] == pytest.approx(347.9, abs=0.5)
    assert figures["vout_onset_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["pce_pct"] == pytest.approx(expected_pce(20e-6), rel=0.01)


def test_differential_column_gives_the_same_answer(tmp_path, capsys):
    path = write_run(tmp_path / "run.txt", rail=lambda t: np.full_like(t, 1.0),
                     shunt=step(0.0, 1e-6, 20e-6))
    _, split, _ = call([path, *CURRENTS], capsys)
    code, joined, _ = call([path, "--vin", "v(rfp,rfn)", *CURRENTS], capsys)
    assert code == 0
    assert joined == pytest.approx(split, rel=1e-9)


def test_load_current_scales_efficiency(tmp_path, capsys, monkeypatch):
    path = write_run(tmp_path / "run.txt", rail=lambda t: np.full_like(t, 1.0),
                     shunt=step(0.0, 1e-6, 20e-6))
    monkeypatch.setenv("SIGNOFF_ILOAD", "10e-6")
    _, figures, _ = call([path, *CURRENTS], capsys)
    assert figures["pce_pct"] == pytest.approx(expected_pce(20e-6, iload=10e-6), rel=0.01)
    _, figures, _ = call([path, *CURRENTS, "--iload", "2.5e-6"], capsys)
    assert figures["pce_pct"] == pytest.approx(expected_pce(20e-6, iload=2.5e-6), rel=0.01)


def test_rail_within_band_is_required(tmp_path, capsys):
    # shunt current from 8 us with the rail at 0.7 V, rail in the band from 26 us
    path = write_run(tmp_path / "run.txt", rail=step(0.7, 1.0, 26e-6), shunt=step(0.0, 1e-6, 8e-6))
    code, figures, _ = call([path, *CURRENTS], capsys)
    assert code == 0
    assert figures["amp_mv"] == pytest.approx(expected_amplitude(26e-6), abs=0.3)


def test_rail_above_band_is_no_onset(tmp_path, capsys):
    path = write_run(tmp_path / "run.txt", rail=step(1.2, 1.05, 30e-6), shunt=step(0.0, 1e-6, 10e-6))
    code, figures, _ = call([path, *CURRENTS], capsys)
    assert code == 0
    assert figures["amp_mv"] == pytest.approx(expected_amplitude(30e-6), abs=0.3)
    assert figures["vout_onset_v"] == pytest.approx(1.05)


def test_early_spike_is_no_onset(tmp_path, capsys):
    def shunt(time):
        spike = (time >= 3e-6) & (time < 4e-6)
        return np.where(spike | (time >= 24e-6), 2e-6, 0.0)
    path = write_run(tmp_path / "run.txt", rail=lambda t: np.full_like(t, 0.98), shunt=shunt)
    code, figures, _ = call([path, *CURRENTS], capsys)
    assert code == 0
    assert figures["amp_mv"] == pytest.approx(expected_amplitude(24e-6), abs=0.3)
    assert figures["pce_pct"] == pytest.approx(expected_pce(24e-6, rail=0.98), rel=0.01)


def test_shunt_current_below_threshold_is_no_onset(tmp_path, capsys):
    path = write_run(tmp_path / "run.txt", rail=lambda t: np.full_like(t, 1.0),
                     shunt=lambda t: np.where(t >= 28e-6, 150e-9, 80e-9))
    code, figures, _ = call([path, *CURRENTS], capsys)
    assert code == 0
    assert figures["amp_mv"] == pytest.approx(expected_amplitude(28e-6), abs=0.3)


def test_never_regulating_rail_prints_fixed_failure(tmp_path, capsys):
    path = write_run(tmp_path / "run.txt", rail=lambda t: np.full_like(t, 0.85),
                     shunt=step(0.0, 1e-6, 5e-6))
    code, figures, err = call([path, *CURRENTS], capsys)
    assert code == 0
    assert figures == {"amp_mv": 999, "pce_pct": 0}
    assert "never regulates" in err


def test_rail_leaving_the_band_at_the_end_is_no_onset(tmp_path, capsys):
    rail = lambda t: np.where((t >= 10e-6) & (t < 39e-6), 1.0, 0.8)
    path = write_run(tmp_path / "run.txt", rail=rail, shunt=step(0.0, 1e-6, 10e-6))
    code, figures, _ = call([path, *CURRENTS], capsys)
    assert code == 0
    assert figures["amp_mv"] == 999


def test_swapped_shunt_sign_never_regulates(tmp_path, capsys):
    path = write_run(tmp_path / "run.txt", rail=lambda t: np.full_like(t, 1.0),
                     shunt=step(0.0, 1e-6, 20e-6))
    code, figures, _ = call([path, "--ishunt=-i(vshunt)", "--iin", "i(vin)"], capsys)
    assert code == 0
    assert figures["amp_mv"] == 999


def test_swapped_input_current_sign_fails(tmp_path, capsys):
    path = write_run(tmp_path / "run.txt", rail=lambda t: np.full_like(t, 1.0),
                     shunt=step(0.0, 1e-6, 20e-6))
    code, figures, err = call([path, "--ishunt", "i(vshunt)", "--iin=-i(vin)"], capsys)
    assert code != 0 and figures == {}
    assert "sign of the input current" in err


# START-UP WINDOW

def test_after_skips_the_start_up(tmp_path, capsys):
    rail = lambda t: np.where((t < 6e-6) | (t >= 20e-6), 1.0, 0.8)
    path = write_run(tmp_path / "run.txt", rail=rail, shunt=lambda t: np.full_like(t, 1e-6))
    code, figures, _ = call([path, *CURRENTS, "--after", "5e-6"], capsys)
    assert code == 0
    assert figures["amp_mv"] == pytest.approx(expected_amplitude(20e-6), abs=0.3)
    code, figures, err = call([path, *CURRENTS, "--after", "25e-6"], capsys)
    assert code != 0 and figures == {}
    assert "must start below the onset" in err


def test_run_ending_before_the_window_fails(tmp_path, capsys):
    path = write_run(tmp_path / "run.txt", rail=lambda t: np.full_like(t, 1.0),
                     shunt=step(0.0, 1e-6, 39.5e-6))
    code, figures, err = call([path, *CURRENTS], capsys)
    assert code != 0 and figures == {}
    assert "at least 10 needed" in err
    code, figures, err = call([path, *CURRENTS, "--after", "39e-6"], capsys)
    assert code != 0 and figures == {}
    assert "carrier cycles" in err


# GARBLED INPUT

def test_missing_file(tmp_path, capsys):
    code, figures, err = call([tmp_path / "absent.txt", *CURRENTS], capsys)
    assert code != 0 and figures == {}
    assert "no such file" in err


def test_missing_column(tmp_path, capsys):
    path = write_run(tmp_path / "run.txt", rail=lambda t: np.full_like(t, 1.0),
                     shunt=step(0.0, 1e-6, 20e-6))
    code, figures, err = call([path, "--ishunt", "i(vclamp)", "--iin", "i(vin)"], capsys)
    assert code != 0 and figures == {}
    assert "no column 'i(vclamp)'" in err


@pytest.mark.parametrize("damage", ["word", "nan", "empty", "header"])
def test_garbled_file(tmp_path, capsys, damage):
    path = write_run(tmp_path / "run.txt", rail=lambda t: np.full_like(t, 1.0),
                     shunt=step(0.0, 1e-6, 20e-6))
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[500] = lines[500].replace(" ", " x", 1)
    elif damage == "nan":
        fields = lines[500].split()
        fields[4] = "nan"
        lines[500] = " ".join(fields)
    elif damage == "empty":
        lines = []
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines))
    code, figures, err = call([path, *CURRENTS], capsys)
    assert code != 0 and figures == {}
    assert "error" in err


# COMMAND LINE

def test_script_runs_from_the_root(tmp_path):
    write_run(tmp_path / "run.txt", rail=lambda t: np.full_like(t, 1.0), shunt=step(0.0, 1e-6, 20e-6))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CARRIER_HZ="10e6",
                       SIGNOFF_ILOAD="5e-6")
    done = subprocess.run([sys.executable, "meas/onset.py", "run.txt", *CURRENTS], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    lines = [line for line in done.stdout.splitlines() if " = " in line]
    assert [line.split(" = ")[0] for line in lines] == ["amp_mv", "vout_onset_v", "pce_pct"]
    missing = subprocess.run([sys.executable, "meas/onset.py", "absent.txt", *CURRENTS], cwd=ROOT,
                             env=environment, capture_output=True, text=True, timeout=60)
    assert missing.returncode != 0
    assert " = " not in missing.stdout
