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
from meas import startup

CARRIER = 10e6
PERIOD = 1 / CARRIER
SAMPLES = 20
TAU_RAIL = 5e-6
TAU_REF = 2e-6


def timeline(duration):
    return np.arange(int(round(duration / PERIOD)) * SAMPLES + 1) * (PERIOD / SAMPLES)


def rail_rise(time):
    return 1.0 - np.exp(-time / TAU_RAIL)


def dip(center, depth, width=0.5e-6):
    return lambda time: -depth * np.exp(-((time - center) / width) ** 2)


def amplitude_steps(levels):
    """Carrier amplitude 0.35 V with flat steps given as (start, stop, level), starting low."""
    def amplitude(time):
        result = np.where(time < 1.5e-6, 0.1, 0.35)
        for start, stop, level in levels:
            result = np.where((time >= start - 1e-12) & (time < stop - 1e-12), level, result)
        return result
    return amplitude


def reference_rise(time):
    return 0.5 * (1.0 - np.exp(-time / TAU_REF))


def write_startup(path, duration=50e-6, rail=rail_rise, dips=(), pgood_at=20e-6, ready_at=12e-6,
                  amplitude=amplitude_steps([]), ripple=0.0, reference=reference_rise):
    time = timeline(duration)
    vout = rail(time) + sum(shape(time) for shape in dips)
    vref = reference(time)
    pgood = np.where(time >= pgood_at, vout, 0.0) if pgood_at is not None else 0.02 * vout
    ready_b = np.where(time < ready_at, vout, 0.0)
    vin = amplitude(time) * np.sin(2 * math.pi * CARRIER * time)
    vout = vout + ripple * np.sin(2 * math.pi * CARRIER * time)
    columns = {"time": time, "v(vout)": vout, "v(vref)": vref, "v(pgood)": pgood,
               "v(ready_b)": ready_b, "v(rfp)": 0.5 + vin / 2, "v(rfn)": 0.5 - vin / 2}
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="")
    return path


def call(args, capsys):
    return printed.figures(startup.main, args, capsys)


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_CARRIER_HZ", str(CARRIER))


# START-UP

def test_known_start_up(tmp_path, capsys):
    path = write_startup(tmp_path / "run.txt", dips=[dip(13e-6, 0.08)],
                         amplitude=amplitude_steps([(10e-6, 13e-6, 0.30)]))
    code, figures, err = call([path], capsys)
    assert code == 0, err
    settled = 1.0 - math.exp(-50e-6 / TAU_RAIL)
    assert figures["vout_v"] == pytest.approx(settled, abs=2e-4)
    assert figures["vref_v"] == pytest.approx(0.5, abs=1e-4)
    assert figures["vref_peak_v"] == pytest.approx(0.5, abs=1e-4)
    assert figures["t95_us"] == pytest.approx(1e6 * TAU_RAIL * math.log(20), abs=0.05)
    assert figures["ref_t95_us"] == pytest.approx(1e6 * TAU_REF * math.log(20), abs=0.05)
    assert figures["pgood_rail_v"] == pytest.approx(rail_rise(20e-6), abs=3e-3)
    dense = np.linspace(12e-6, 50e-6, 400001)
    lowest = (rail_rise(dense) + dip(13e-6, 0.08)(dense)).min()
    assert figures["rail_min_after_ready_v"] == pytest.approx(lowest, abs=3e-3)
    assert figures["amp_min_mv"] == pytest.approx(300.0, abs=0.5)


@pytest.mark.parametrize("first, second", [(0.05, 0.03), (0.03, 0.05)])
def test_rail_minimum_after_ready_in_either_order(tmp_path, capsys, first, second):
    # the deep dip at 8 us comes before ready_b falls and must not count
    rail = lambda time: np.where(time < 10e-6, rail_rise(time), 1.0)
    dips = [dip(8e-6, 0.4), dip(20e-6, first), dip(35e-6, second)]
    path = write_startup(tmp_path / "run.txt", rail=rail, dips=dips, ready_at=12e-6)
    code, figures, err = call([path], capsys)
    assert code == 0, err
    assert figures["rail_min_after_ready_v"] == pytest.approx(1.0 - max(first, second), abs=2.5e-3)


@pytest.mark.parametrize("first, second", [(0.30, 0.32), (0.32, 0.30)])
def test_amplitude_minimum_in_either_order(tmp_path, capsys, first, second):
    amplitude = amplitude_steps([(10e-6, 13e-6, first), (30e-6, 33e-6, second)])
    path = write_startup(tmp_path / "run.txt", amplitude=amplitude)
    code, figures, err = call([path], capsys)
    assert code == 0, err
    assert figures["amp_min_mv"] == pytest.approx(300.0, abs=0.5)


def test_pgood_that_never_rises_prints_zero(tmp_path, capsys):
    path = write_startup(tmp_path / "run.txt", pgood_at=None)
    code, figures, err = call([path], capsys)
    assert code == 0
    assert figures["pgood_rail_v"] == 0
    assert "pgood never rises" in err
    assert figures["t95_us"] == pytest.approx(1e6 * TAU_RAIL * math.log(20), abs=0.05)


def test_dead_rail_gets_a_failing_rise_time(tmp_path, capsys):
    # A rail stuck at 8 mV reaches 95 % of its settled value at once; that
    # must print the fixed failing time, not a short one.
    path = write_startup(tmp_path / "run.txt", rail=lambda time: 0.008 * (1 - np.exp(-time / TAU_RAIL)),
                         pgood_at=None)
    code, figures, err = call([path], capsys)
    assert code == 0
    assert figures["t95_us"] == 999
    assert figures["ref_t95_us"] < 30
    assert "never started" in err


@pytest.mark.parametrize("level", [0.51, 0.89, 1.2])
def test_rail_outside_the_band_gets_a_failing_rise_time(tmp_path, capsys, level):
    # 1.2 V: a rail that jumps past the band between two samples and stays
    # above it never entered it either.
    rail = lambda time: level * (1 - np.exp(-time / TAU_RAIL))
    path = write_startup(tmp_path / "run.txt", rail=rail, pgood_at=None)
    if level > 1.1:
        data = np.loadtxt(path, skiprows=1)
        data[:, 1] = np.where(data[:, 0] < 1e-6, 0.0, level)
        with open(path) as handle:
            header = handle.readline()
        np.savetxt(path, data, header=header.strip(), comments="")
    code, figures, err = call([path], capsys)
    assert code == 0, err
    assert figures["t95_us"] == 999
    assert figures["vout_v"] == pytest.approx(level, abs=2e-3)
    assert "never started" in err


def test_rail_just_inside_the_band_gets_its_rise_time(tmp_path, capsys):
    rail = lambda time: 0.905 * (1 - np.exp(-time / TAU_RAIL))
    path = write_startup(tmp_path / "run.txt", rail=rail, pgood_at=None)
    code, figures, err = call([path], capsys)
    assert code == 0, err
    assert figures["t95_us"] == pytest.approx(1e6 * TAU_RAIL * math.log(20), abs=0.05)


@pytest.mark.parametrize("first, second", [(0.15, 0.05), (0.05, 0.15)])
def test_rail_peak_in_either_order(tmp_path, capsys, first, second):
    rail = lambda time: np.where(time < 10e-6, rail_rise(time), 1.0)
    bumps = [dip(15e-6, -first, 1e-6), dip(30e-6, -second, 1e-6)]
    path = write_startup(tmp_path / "run.txt", rail=rail, dips=bumps)
    code, figures, err = call([path], capsys)
    assert code == 0, err
    assert figures["vpeak_v"] == pytest.approx(1.15, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.10, 0.04), (0.04, 0.10)])
def test_reference_peak_in_either_order(tmp_path, capsys, first, second):
    def reference(time):
        bumps = first * np.exp(-((time - 15e-6) / 1e-6) ** 2) + second * np.exp(-((time - 30e-6) / 1e-6) ** 2)
        return reference_rise(time) + bumps
    path = write_startup(tmp_path / "run.txt", reference=reference)
    code, figures, err = call([path], capsys)
    assert code == 0, err
    assert figures["vref_peak_v"] == pytest.approx(0.6, abs=1e-3)
    assert figures["vref_v"] == pytest.approx(0.5, abs=1e-4)


def test_dead_reference_gets_a_failing_rise_time(tmp_path, capsys):
    path = write_startup(tmp_path / "run.txt")
    data = np.loadtxt(path, skiprows=1)
    data[:, 2] *= 0.004
    with open(path) as handle:
        header = handle.readline()
    np.savetxt(path, data, header=header.strip(), comments="")
    code, figures, err = call([path], capsys)
    assert code == 0
    assert figures["ref_t95_us"] == 999
    assert figures["t95_us"] == pytest.approx(1e6 * TAU_RAIL * math.log(20), abs=0.05)


def test_logic_noise_on_a_dead_rail_is_not_an_edge(tmp_path, capsys):
    # In a transistor run pgood and ready_b start as microvolts above half a
    # microvolt rail, which must not read as pgood asserted or ready_b released,
    # and carrier ripple as the rail passes the logic floor must not either.
    path = write_startup(tmp_path / "run.txt", pgood_at=20e-6, ready_at=12e-6, ripple=0.01)
    data = np.loadtxt(path, skiprows=1)
    early = data[:, 0] < 0.2e-6
    data[early, 3] = 2 * data[early, 1]
    data[early, 4] = 2 * data[early, 1]
    with open(path) as handle:
        header = handle.readline()
    np.savetxt(path, data, header=header.strip(), comments="")
    code, figures, _ = call([path], capsys)
    assert code == 0
    assert figures["pgood_rail_v"] == pytest.approx(rail_rise(20e-6), abs=3e-3)
    assert figures["rail_min_after_ready_v"] > 0.8


def test_pgood_on_a_low_rail_is_reported(tmp_path, capsys):
    path = write_startup(tmp_path / "run.txt", pgood_at=3e-6)
    code, figures, _ = call([path], capsys)
    assert figures["pgood_rail_v"] == pytest.approx(rail_rise(3e-6), abs=3e-3)


def test_carrier_ripple_is_not_drift(tmp_path, capsys):
    path = write_startup(tmp_path / "run.txt", ripple=5e-3)
    code, figures, err = call([path], capsys)
    assert code == 0, err
    assert figures["vout_v"] == pytest.approx(1.0 - math.exp(-10), abs=2e-4)
    dense = np.linspace(0, 50e-6, 2000001)
    trough = rail_rise(dense) + 5e-3 * np.sin(2 * math.pi * CARRIER * dense)
    last_low = dense[np.nonzero(trough <= 0.95 * figures["vout_v"])[0][-1]]
    assert figures["t95_us"] == pytest.approx(1e6 * last_low, abs=0.01)
    assert figures["t95_us"] > 1e6 * TAU_RAIL * math.log(20) + 0.2


def test_unsettled_rail_gets_failing_values(tmp_path, capsys):
    path = write_startup(tmp_path / "run.txt", rail=lambda time: 1.0 - np.exp(-time / 12e-6))
    code, figures, err = call([path], capsys)
    assert code == 0, err
    assert figures["vout_v"] == 999 and figures["t95_us"] == 999
    assert figures["ref_t95_us"] == pytest.approx(1e6 * TAU_REF * math.log(20), abs=0.05)
    assert figures["pgood_rail_v"] == pytest.approx(1.0 - math.exp(-20 / 12), abs=3e-3)
    assert "not settled" in err


def test_short_run_fails(tmp_path, capsys):
    path = write_startup(tmp_path / "run.txt", duration=8e-6)
    code, figures, err = call([path], capsys)
    assert code != 0 and figures == {}


# FADE

def fade_rail(peak_first):
    def rail(time):
        held = np.where(time < 15e-6, rail_rise(time), 1.0)
        held = held + (0.15 if peak_first else 0.05) * np.exp(-((time - 18e-6) / 1e-6) ** 2)
        held = held + (0.05 if peak_first else 0.15) * np.exp(-((time - 25e-6) / 1e-6) ** 2)
        faded = 1.0 - 0.4 * (1 - np.exp(-(time - 30e-6) / 3e-6))
        low = 1.0 - 0.4 * (1 - math.exp(-10 / 3))
        back = 1.0 - (1.0 - low) * np.exp(-(time - 40e-6) / 2e-6)
        return np.where(time < 30e-6, held, np.where(time < 40e-6, faded, back))
    return rail


def write_fade(path, peak_first=True, duration=70e-6, pgood_back=True, pgood_fixed=False):
    time = timeline(duration)
    vout = fade_rail(peak_first)(time)
    good = np.zeros_like(time, dtype=bool)
    state = False
    for k, level in enumerate(vout):
        state = level > 0.92 if not state else level > 0.85
        good[k] = state
    good &= (time < 22e-6) | (time >= 22.5e-6)      # glitch before the fade, not counted
    if not pgood_back:
        good &= time < 40e-6
    pgood = np.where(good, vout, 0.0) if not pgood_fixed else vout
    vout = vout + 2e-3 * np.sin(2 * math.pi * CARRIER * time)
    np.savetxt(path, np.column_stack([time, vout, pgood]), header="time v(vout) v(pgood)", comments="")
    return path


def recover_time():
    low = 1.0 - 0.4 * (1 - math.exp(-10 / 3))
    return 2.0 * math.log((1.0 - low) / 0.01)


@pytest.mark.parametrize("peak_first", [True, False])
def test_fade_recovery(tmp_path, capsys, peak_first):
    path = write_fade(tmp_path / "fade.txt", peak_first)
    code, figures, err = call([path, "--fade", "30e-6", "40e-6"], capsys)
    assert code == 0, err
    assert figures["pgood_fall_v"] == pytest.approx(0.85, abs=3e-3)
    assert figures["pgood_rise_v"] == pytest.approx(0.92, abs=3e-3)
    assert figures["vpeak_v"] == pytest.approx(1.15, abs=3e-3)
    assert figures["recover_us"] == pytest.approx(recover_time(), abs=0.15)


def test_fade_figures_can_be_split(tmp_path, capsys):
    path = write_fade(tmp_path / "fade.txt")
    code, figures, err = call([path, "--fade", "30e-6", "40e-6", "--only", "pgood"], capsys)
    assert code == 0, err
    assert set(figures) == {"pgood_fall_v", "pgood_rise_v"}
    assert figures["pgood_fall_v"] == pytest.approx(0.85, abs=3e-3)
    code, figures, err = call([path, "--fade", "30e-6", "40e-6", "--only", "recovery"], capsys)
    assert code == 0, err
    assert set(figures) == {"vpeak_v", "recover_us"}
    code, figures, err = call([path, "--only", "pgood"], capsys)
    assert code != 0 and figures == {}


def test_fade_without_pgood_return_prints_zero(tmp_path, capsys):
    path = write_fade(tmp_path / "fade.txt", pgood_back=False)
    code, figures, err = call([path, "--fade", "30e-6", "40e-6"], capsys)
    assert code == 0
    assert figures["pgood_rise_v"] == 0
    assert "did not rise" in err


def test_pgood_that_holds_through_the_fade(tmp_path, capsys):
    path = write_fade(tmp_path / "fade.txt", pgood_fixed=True)
    code, figures, err = call([path, "--fade", "30e-6", "40e-6"], capsys)
    assert code == 0
    assert set(figures) == {"vpeak_v", "recover_us"}
    assert "did not fall" in err


def test_rail_still_recovering_prints_failing_recovery(tmp_path, capsys):
    # The run ends 11 us after the fade while the rail is still on its way
    # back: the flags are measured and the recovery gets the failing value.
    path = write_fade(tmp_path / "fade.txt", duration=51e-6)
    code, figures, err = call([path, "--fade", "30e-6", "40e-6"], capsys)
    assert code == 0, err
    assert figures["recover_us"] == 999
    assert figures["pgood_fall_v"] == pytest.approx(0.85, abs=3e-3)
    assert "not recovered" in err


def test_fade_ending_too_late_fails(tmp_path, capsys):
    path = write_fade(tmp_path / "fade.txt")
    code, figures, err = call([path, "--fade", "30e-6", "65e-6"], capsys)
    assert code != 0 and figures == {}
    code, figures, err = call([path, "--fade", "40e-6", "30e-6"], capsys)
    assert code != 0 and figures == {}


# MISSING OR GARBLED INPUT

def test_missing_file(tmp_path, capsys):
    code, figures, err = call([tmp_path / "absent.txt"], capsys)
    assert code != 0 and figures == {} and "no such file" in err


def test_missing_column(tmp_path, capsys):
    path = write_startup(tmp_path / "run.txt")
    code, figures, err = call([path, "--vref", "v(ref)"], capsys)
    assert code != 0 and figures == {} and "no column 'v(ref)'" in err
    path = write_fade(tmp_path / "fade.txt")
    code, figures, err = call([path], capsys)
    assert code != 0 and figures == {} and "no column 'v(vref)'" in err


@pytest.mark.parametrize("damage", ["word", "empty", "fields"])
def test_garbled_file(tmp_path, capsys, damage):
    path = write_startup(tmp_path / "run.txt")
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[300] = lines[300] + "x"
    elif damage == "fields":
        lines[300] = " ".join(lines[300].split()[:-1])
    else:
        lines = []
    path.write_text("\n".join(lines))
    code, figures, err = call([path], capsys)
    assert code != 0 and figures == {}


# COMMAND LINE

def test_script_runs_from_the_root(tmp_path):
    write_startup(tmp_path / "run.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CARRIER_HZ="10e6")
    done = subprocess.run([sys.executable, "meas/startup.py", "run.txt"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines() if " = " in line]
    assert names == ["t95_us", "ref_t95_us", "vout_v", "vref_v", "vpeak_v", "vref_peak_v", "pgood_rail_v",
                     "rail_min_after_ready_v", "amp_min_mv"]
