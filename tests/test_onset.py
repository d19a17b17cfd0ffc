import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import printed
from meas import onset

CARRIER = 10e6
PERIOD = 1 / CARRIER
SAMPLES = 20
DURATION = 80e-6
CONDUCTANCE = 3e-4
ILOAD = 5e-6
CURRENTS = ["--ishunt", "i(vshunt)", "--iin", "i(vin)"]
PHASES = {"start_end": 40e-6, "start_stop": 20e-6, "ramp_start": 30e-6,
          "hold_start": 46e-6, "hold_stop": 80e-6}

# START, DOWN, SLOW RAMP AT 0.1 MV/US, HOLD
AMPLITUDE = ([0, 20e-6, 25e-6, 30e-6, 46e-6, DURATION], [0.30, 0.34, 0.33, 0.33, 0.3316, 0.3316])


def amplitude(time):
    return np.interp(time, *AMPLITUDE)


def levels(*points):
    """Piecewise-constant signal: levels(v0, t1, v1, t2, v2, ...)."""
    def signal(time):
        values = np.full_like(time, points[0])
        for at, level in zip(points[1::2], points[2::2]):
            values = np.where(time >= at - 1e-12, level, values)
        return values
    return signal


def start_rail(time):
    return np.clip((time - 10e-6) / 5e-6, 0.0, 1.0)


def rail_of(after_start):
    return lambda time: np.where(time < 22e-6, start_rail(time), after_start(time))


NORMAL_RAIL = rail_of(levels(0.85, 45e-6, 1.0))
NORMAL_SHUNT = levels(0.0, 15e-6, 1e-6, 22e-6, 0.0, 45e-6, 1e-6)


def write_run(folder, rail=NORMAL_RAIL, shunt=NORMAL_SHUNT, conductance=lambda t: CONDUCTANCE,
              phases=PHASES, duration=DURATION):
    time = np.arange(int(round(duration / PERIOD)) * SAMPLES + 1) * (PERIOD / SAMPLES)
    vin = amplitude(time) * np.sin(2 * math.pi * CARRIER * time)
    columns = {
        "time": time,
        "v(rfp)": 0.6 + vin / 2,
        "v(rfn)": 0.6 - vin / 2,
        "v(vout)": rail(time),
        "i(vshunt)": shunt(time),
        "i(vin)": conductance(time) * vin,
        "v(env)": amplitude(time) / 10 + 0.005,
    }
    path = folder / "run.txt"
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="")
    (folder / "phases.txt").write_text("".join(f"{name} {value:.9g}\n" for name, value in phases.items()))
    return path


def expected_amplitude(cycle_start):
    peaks = cycle_start - PERIOD * np.arange(10) + PERIOD / 4
    return 1e3 * amplitude(peaks).mean()


def expected_pce(rail=1.0, held=0.3316, conductance=CONDUCTANCE):
    return 100 * ILOAD * rail / (conductance * held ** 2 / 2)


def call(folder, capsys, *extra):
    args = [folder / "run.txt", "--phases", folder / "phases.txt", *CURRENTS, *extra]
    return printed.figures(onset.main, args, capsys)


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_CARRIER_HZ", str(CARRIER))
    monkeypatch.setenv("SIGNOFF_ILOAD", str(ILOAD))


# KNOWN ANSWERS

def test_onset_start_and_efficiency(tmp_path, capsys):
    write_run(tmp_path)
    code, figures, _ = call(tmp_path, capsys)
    assert code == 0
    assert figures["amp_mv"] == pytest.approx(expected_amplitude(45e-6), abs=0.05)
    assert figures["amp_mv"] == pytest.approx(331.45, abs=0.1)
    # the rail passes 0.5 V at 12.5 us on the 2 mV/us start ramp
    assert figures["start_mv"] == pytest.approx(expected_amplitude(12.5e-6), abs=0.1)
    assert figures["start_mv"] == pytest.approx(324.15, abs=0.1)
    assert figures["vout_onset_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["pce_pct"] == pytest.approx(expected_pce(), rel=0.005)


def test_emf_at_the_onset(tmp_path, capsys):
    # the bench's envelope is a tenth of the amplitude plus 5 mV here, averaged like the amplitude
    write_run(tmp_path)
    code, figures, err = call(tmp_path, capsys, "--emf", "v(env)")
    assert code == 0, err
    window = 45e-6 - PERIOD * np.arange(10) + PERIOD / 2
    assert figures["emf_mv"] == pytest.approx(1e3 * (amplitude(window).mean() / 10 + 0.005), abs=0.02)
    assert figures["emf_mv"] == pytest.approx(38.15, abs=0.05)
    assert figures["amp_mv"] == pytest.approx(331.45, abs=0.1)


def test_emf_of_a_rail_that_never_regulates(tmp_path, capsys):
    write_run(tmp_path, shunt=levels(0.0, 15e-6, 1e-6, 22e-6, 0.0))
    code, figures, err = call(tmp_path, capsys, "--emf", "v(env)")
    assert code == 0, err
    assert figures["amp_mv"] == 999 and figures["emf_mv"] == 999


def test_missing_emf_column_fails(tmp_path, capsys):
    write_run(tmp_path)
    code, figures, err = call(tmp_path, capsys, "--emf", "v(nothing)")
    assert code == 2 and "no column" in err


def test_differential_column_gives_the_same_answer(tmp_path, capsys):
    path = write_run(tmp_path)
    data = np.loadtxt(path, skiprows=1)
    names = path.read_text().splitlines()[0].split() + ["v(rfp,rfn)"]
    np.savetxt(path, np.column_stack([data, data[:, 1] - data[:, 2]]), header=" ".join(names),
               comments="")
    _, split, _ = call(tmp_path, capsys)
    code, joined, _ = call(tmp_path, capsys, "--vin", "v(rfp,rfn)")
    assert code == 0
    assert joined == pytest.approx(split, rel=1e-9)


def test_load_current_scales_efficiency(tmp_path, capsys, monkeypatch):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_ILOAD", "10e-6")
    _, figures, _ = call(tmp_path, capsys)
    assert figures["pce_pct"] == pytest.approx(2 * expected_pce(), rel=0.005)
    _, figures, _ = call(tmp_path, capsys, "--iload", "2.5e-6")
    assert figures["pce_pct"] == pytest.approx(expected_pce() / 2, rel=0.005)


def test_overshooting_rail_counts_from_its_return_into_the_band(tmp_path, capsys):
    # the shunt conducts from 43 us with the rail at 1.195 V, back in the band at 47 us;
    # the input draws less while the output capacitor gives up its charge, which the
    # efficiency must not see
    rail = rail_of(levels(0.85, 43e-6, 1.195, 47e-6, 1.0))
    shunt = levels(0.0, 15e-6, 1e-6, 22e-6, 0.0, 43e-6, 2e-6)
    conductance = lambda t: np.where(t < 60e-6, 0.6 * CONDUCTANCE, CONDUCTANCE)
    write_run(tmp_path, rail=rail, shunt=shunt, conductance=conductance)
    code, figures, _ = call(tmp_path, capsys)
    assert code == 0
    assert figures["amp_mv"] == pytest.approx(expected_amplitude(47e-6), abs=0.05)
    assert figures["amp_mv"] == pytest.approx(331.6, abs=0.05)
    assert figures["pce_pct"] == pytest.approx(expected_pce(), rel=0.005)


def test_efficiency_follows_the_held_rail(tmp_path, capsys):
    write_run(tmp_path, rail=rail_of(levels(0.85, 45e-6, 1.04)))
    _, figures, _ = call(tmp_path, capsys)
    assert figures["vout_onset_v"] == pytest.approx(1.04, abs=1e-6)
    assert figures["pce_pct"] == pytest.approx(expected_pce(rail=1.04), rel=0.005)


def test_early_spike_on_the_ramp_is_no_onset(tmp_path, capsys):
    shunt = levels(0.0, 15e-6, 1e-6, 22e-6, 0.0, 35e-6, 2e-6, 36e-6, 0.0, 45e-6, 1e-6)
    rail = rail_of(levels(0.85, 35e-6, 1.0, 36e-6, 0.85, 45e-6, 1.0))
    write_run(tmp_path, rail=rail, shunt=shunt)
    code, figures, _ = call(tmp_path, capsys)
    assert code == 0
    assert figures["amp_mv"] == pytest.approx(expected_amplitude(45e-6), abs=0.05)


def test_shunt_current_below_threshold_is_no_onset(tmp_path, capsys):
    shunt = levels(0.0, 15e-6, 1e-6, 22e-6, 0.0, 40e-6, 80e-9, 45e-6, 150e-9)
    write_run(tmp_path, rail=rail_of(levels(0.85, 40e-6, 1.0)), shunt=shunt)
    _, figures, _ = call(tmp_path, capsys)
    assert figures["amp_mv"] == pytest.approx(expected_amplitude(45e-6), abs=0.05)


def test_rail_above_the_band_is_no_onset(tmp_path, capsys):
    write_run(tmp_path, rail=rail_of(levels(0.85, 45e-6, 1.12)))
    code, figures, err = call(tmp_path, capsys)
    assert code == 0
    assert figures == {"start_mv": pytest.approx(324.15, abs=0.1), "amp_mv": 999, "pce_pct": 0}
    assert "does not regulate" in err


# NO ONSET

def test_rail_that_never_starts_prints_fixed_failures(tmp_path, capsys):
    phases = {"start_end": 40e-6}
    write_run(tmp_path, rail=lambda t: np.full_like(t, 0.01), shunt=lambda t: np.zeros_like(t),
              phases=phases, duration=40e-6)
    code, figures, err = call(tmp_path, capsys)
    assert code == 0
    assert figures == {"start_mv": 999, "amp_mv": 999, "pce_pct": 0}
    assert "never started" in err


def test_rail_that_never_regulates_on_the_ramp_prints_999(tmp_path, capsys):
    write_run(tmp_path, rail=rail_of(levels(0.85)), shunt=levels(0.0, 15e-6, 1e-6, 22e-6, 0.0))
    code, figures, _ = call(tmp_path, capsys)
    assert code == 0
    assert figures["amp_mv"] == 999 and figures["pce_pct"] == 0
    assert figures["start_mv"] == pytest.approx(324.15, abs=0.1)


def test_rail_leaving_the_band_at_the_end_is_no_onset(tmp_path, capsys):
    write_run(tmp_path, rail=rail_of(levels(0.85, 45e-6, 1.0, 79e-6, 0.8)))
    _, figures, _ = call(tmp_path, capsys)
    assert figures["amp_mv"] == 999


def test_swapped_shunt_sign_never_regulates(tmp_path, capsys):
    write_run(tmp_path)
    code, figures, _ = call(tmp_path, capsys, "--ishunt=-i(vshunt)")
    assert code == 0
    assert figures["amp_mv"] == 999


# REFUSED RUNS

def test_ramp_starting_in_regulation_fails(tmp_path, capsys):
    write_run(tmp_path, rail=rail_of(levels(1.0)), shunt=levels(0.0, 15e-6, 1e-6))
    code, figures, err = call(tmp_path, capsys)
    assert code != 0 and figures == {}
    assert "must start below the onset" in err


def test_start_marked_before_the_rail_started_fails(tmp_path, capsys):
    write_run(tmp_path, rail=lambda t: np.where(t < 25e-6, 0.3, NORMAL_RAIL(t)))
    code, figures, err = call(tmp_path, capsys)
    assert code != 0 and figures == {}
    assert "never reached 0.5 V" in err


def test_unsettled_hold_fails(tmp_path, capsys):
    drifting = lambda t: np.where(t < 45e-6, 0.85, 1.0 + 200.0 * np.maximum(t - 60e-6, 0.0))
    write_run(tmp_path, rail=rail_of(drifting))
    code, figures, err = call(tmp_path, capsys)
    assert code != 0 and figures == {}
    assert "settled rail" in err


def test_hold_away_from_the_onset_fails(tmp_path, capsys):
    global AMPLITUDE
    saved = AMPLITUDE
    AMPLITUDE = ([0, 20e-6, 25e-6, 30e-6, 46e-6, 47e-6, DURATION],
                 [0.30, 0.34, 0.33, 0.33, 0.3316, 0.3366, 0.3366])
    try:
        write_run(tmp_path)
    finally:
        AMPLITUDE = saved
    code, figures, err = call(tmp_path, capsys)
    assert code != 0 and figures == {}
    assert "must be taken at the onset" in err


def test_rail_leaving_regulation_in_the_hold_moves_the_onset(tmp_path, capsys):
    # regulates from 45 us, drops out at 50 us for 1 us: the onset is the held amplitude
    write_run(tmp_path, rail=rail_of(levels(0.85, 45e-6, 1.0, 50e-6, 0.85, 51e-6, 1.0)))
    code, figures, _ = call(tmp_path, capsys)
    assert code == 0
    assert figures["amp_mv"] == pytest.approx(331.6, abs=0.01)


def test_swapped_input_current_sign_fails(tmp_path, capsys):
    write_run(tmp_path)
    code, figures, err = call(tmp_path, capsys, "--iin=-i(vin)")
    assert code != 0 and figures == {}
    assert "sign of the input current" in err


# GARBLED INPUT

def test_missing_file(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "run.txt").unlink()
    code, figures, err = call(tmp_path, capsys)
    assert code != 0 and figures == {}
    assert "no such file" in err


def test_missing_phases(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "phases.txt").unlink()
    code, figures, err = call(tmp_path, capsys)
    assert code != 0 and figures == {}
    assert "no such file" in err


@pytest.mark.parametrize("text, message", [
    ("start_stop 2e-5\n", "no start_end line"),
    ("start_end 4e-5\nstart_stop 2e-5\nramp_start 3e-5\n", "hold_start, hold_stop is missing"),
    ("start_end 4e-5\nstart_stop 2e-5\nramp_start 5e-5\nhold_start 4.6e-5\nhold_stop 8e-5\n",
     "out of order"),
    ("start_end 4e-5\nstart_stop x\n", "is not a time"),
    ("start_end 4e-5\nstart_stop -1\n", "is not a time"),
    ("start_end 4e-5\nbegin 1e-5\n", "unreadable line"),
    ("start_end 4e-5 1\n", "unreadable line"),
])
def test_garbled_phases(tmp_path, capsys, text, message):
    write_run(tmp_path)
    (tmp_path / "phases.txt").write_text(text)
    code, figures, err = call(tmp_path, capsys)
    assert code != 0 and figures == {}
    assert message in err


def test_missing_column(tmp_path, capsys):
    write_run(tmp_path)
    code, figures, err = call(tmp_path, capsys, "--ishunt", "i(vclamp)")
    assert code != 0 and figures == {}
    assert "no column 'i(vclamp)'" in err


def test_run_ending_before_the_hold_fails(tmp_path, capsys):
    write_run(tmp_path, duration=70e-6)
    code, figures, err = call(tmp_path, capsys)
    assert code != 0 and figures == {}
    assert "before" in err


@pytest.mark.parametrize("damage", ["word", "nan", "empty", "header"])
def test_garbled_file(tmp_path, capsys, damage):
    path = write_run(tmp_path)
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
    code, figures, err = call(tmp_path, capsys)
    assert code != 0 and figures == {}
    assert "error" in err


# COMMAND LINE

def test_script_runs_from_the_root(tmp_path):
    write_run(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CARRIER_HZ="10e6",
                       SIGNOFF_ILOAD="5e-6")
    done = subprocess.run([sys.executable, "meas/onset.py", "run.txt", *CURRENTS], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    lines = [line for line in done.stdout.splitlines() if " = " in line]
    assert [line.split(" = ")[0] for line in lines] == ["start_mv", "amp_mv", "vout_onset_v", "pce_pct"]
    missing = subprocess.run([sys.executable, "meas/onset.py", "absent.txt", *CURRENTS], cwd=ROOT,
                             env=environment, capture_output=True, text=True, timeout=60)
    assert missing.returncode != 0
    assert " = " not in missing.stdout
