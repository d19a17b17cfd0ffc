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
from meas import loopfit, wave

CARRIER = 10e6
T0 = 20e-6
END = 60e-6
NATURAL_HZ = 150e3


def zeta_for(margin_deg):
    low, high = 0.0, 3.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if loopfit.phase_margin(middle) < margin_deg:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def response(time, zeta, size, zero_term=0.0, natural_hz=NATURAL_HZ):
    tau = np.clip(time - T0, 0.0, None)
    step, slope = loopfit.basis(tau, zeta, 2 * math.pi * natural_hz)
    return np.where(time >= T0, size * (step + zero_term * slope), 0.0)


def ripple(time, phase=0.0):
    return 4e-3 * np.sin(2 * math.pi * CARRIER * time + phase) + 1e-3 * np.sin(4 * math.pi * CARRIER * time)


def write_pair(folder, shape, wander=None, seed=5):
    """Step and base runs on their own uneven time bases, as two simulator runs would be."""
    rng = np.random.default_rng(seed)
    paths = []
    for name in ("step", "base"):
        time = np.sort(np.concatenate([[0.0, END], rng.uniform(0, END, 60000)]))
        rail = 1.0 + ripple(time, phase=0.3 if name == "step" else 0.0)
        if name == "step":
            rail = rail + shape(time)
        if wander is not None:
            rail = rail + wander(time, rng)
        paths.append(write_raw(folder / f"{name}.raw", time, rail))
    return paths


def write_raw(path, time, rail):
    header = ("Title: load step\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: 2\nNo. Points: {len(time)}\nVariables:\n"
              "\t0\ttime\ttime\n\t1\tv(vout)\tvoltage\nBinary:\n")
    path.write_bytes(header.encode() + np.column_stack([time, rail]).astype("<f8").tobytes())
    return path


def call(args, capsys):
    return printed.figures(loopfit.main, args, capsys)


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_CARRIER_HZ", str(CARRIER))


# PHASE MARGIN RELATION

def test_phase_margin_relation():
    assert loopfit.phase_margin(0.4204) == pytest.approx(45.0, abs=0.05)
    assert loopfit.phase_margin(0.6124) == pytest.approx(60.0, abs=0.05)
    assert loopfit.phase_margin(0.0) == 0.0
    assert loopfit.phase_margin(-0.1) < 0
    assert loopfit.overshoot(0.4204) == pytest.approx(23.3, abs=0.1)
    assert loopfit.overshoot(0.6124) == pytest.approx(8.8, abs=0.1)
    assert loopfit.overshoot(1.2) == 0.0


def test_basis_is_continuous_through_critical_damping():
    tau = np.linspace(0, 50e-6, 1000)
    omega = 2 * math.pi * 100e3
    for zeta in (0.999999, 1.0, 1.000001):
        step, slope = loopfit.basis(tau, zeta, omega)
        reference_step, reference_slope = loopfit.basis(tau, 1.0, omega)
        assert np.allclose(step, reference_step, atol=1e-5)
        assert np.allclose(slope, reference_slope, atol=1e-5)
    step, _ = loopfit.basis(tau, 0.5, omega)
    assert step[0] == pytest.approx(0.0) and step[-1] == pytest.approx(1.0, abs=1e-3)
    assert step.max() == pytest.approx(1 + loopfit.overshoot(0.5) / 100, rel=1e-3)


# KNOWN MARGINS

@pytest.mark.parametrize("margin", [45.0, 60.0])
@pytest.mark.parametrize("direction, size", [("up", -10e-3), ("down", 10e-3)])
def test_known_margin(tmp_path, capsys, margin, direction, size):
    zeta = zeta_for(margin)
    step, base = write_pair(tmp_path, lambda time: response(time, zeta, size))
    code, figures, err = call(["--step", step, "--base", base, "--t0", T0, "--direction", direction],
                              capsys)
    assert code == 0, err
    assert figures["pm_deg"] == pytest.approx(margin, abs=2.0)
    assert figures["zeta"] == pytest.approx(zeta, abs=0.03)
    assert figures["overshoot_pct"] == pytest.approx(loopfit.overshoot(zeta), abs=2.0)
    peak = abs(size) * (1 + loopfit.overshoot(zeta) / 100)
    assert figures["response_mv"] == pytest.approx(1e3 * peak, rel=0.05)
    assert figures["residual_mv"] < 0.1 * figures["response_mv"]


def test_margin_with_output_zero(tmp_path, capsys):
    # rail response of a shunt loop: a dip that mostly recovers, from a zero near the poles
    zeta = zeta_for(50.0)
    shape = lambda time: response(time, zeta, -2e-3, zero_term=4.0)
    step, base = write_pair(tmp_path, shape)
    code, figures, err = call(["--step", step, "--base", base, "--t0", T0, "--direction", "up"], capsys)
    assert code == 0, err
    assert figures["pm_deg"] == pytest.approx(50.0, abs=2.0)


# REFUSALS

def test_response_buried_in_ripple_is_refused(tmp_path, capsys):
    def wander(time, rng):
        frequencies = rng.uniform(50e3, 800e3, 12)
        phases = rng.uniform(0, 2 * math.pi, 12)
        return 0.4e-3 * np.sin(2 * math.pi * np.outer(time, frequencies) + phases).sum(axis=1)
    zeta = zeta_for(60.0)
    step, base = write_pair(tmp_path, lambda time: response(time, zeta, -1e-3), wander=wander)
    code, figures, err = call(["--step", step, "--base", base, "--t0", T0, "--direction", "up"], capsys)
    assert code != 0 and figures == {}
    assert "does not stand clear" in err


def test_wrong_sign_is_refused(tmp_path, capsys):
    step, base = write_pair(tmp_path, lambda time: response(time, zeta_for(60.0), 10e-3))
    code, figures, err = call(["--step", step, "--base", base, "--t0", T0, "--direction", "up"], capsys)
    assert code != 0 and figures == {}
    assert "wrong sign" in err


def test_poor_fit_is_refused(tmp_path, capsys):
    shape = lambda time: np.where(time >= T0, -5e-3 * np.abs(np.sin(2 * math.pi * 60e3 * (time - T0))), 0)
    step, base = write_pair(tmp_path, shape)
    code, figures, err = call(["--step", step, "--base", base, "--t0", T0, "--direction", "up"], capsys)
    assert code != 0 and figures == {}
    assert "poor fit" in err


def test_identical_runs_are_refused(tmp_path, capsys):
    step, base = write_pair(tmp_path, lambda time: np.zeros_like(time))
    code, figures, err = call(["--step", step, "--base", base, "--t0", T0, "--direction", "up"], capsys)
    assert code != 0 and figures == {}


def test_short_run_after_the_step_is_refused(tmp_path, capsys):
    step, base = write_pair(tmp_path, lambda time: response(time, zeta_for(60.0), -10e-3))
    code, figures, err = call(["--step", step, "--base", base, "--t0", 59.5e-6, "--direction", "up"],
                              capsys)
    assert code != 0 and figures == {}
    assert "carrier periods needed" in err


# MISSING OR GARBLED INPUT

def test_missing_file_and_column(tmp_path, capsys):
    step, base = write_pair(tmp_path, lambda time: response(time, zeta_for(60.0), -10e-3))
    code, figures, err = call(["--step", step, "--base", tmp_path / "absent.txt", "--t0", T0,
                               "--direction", "up"], capsys)
    assert code != 0 and figures == {} and "no such file" in err
    code, figures, err = call(["--step", step, "--base", base, "--t0", T0, "--direction", "up",
                               "--column", "v(rail)"], capsys)
    assert code != 0 and figures == {} and "no column 'v(rail)'" in err


@pytest.mark.parametrize("text", ["", "time v(vout)\n", "time v(vout)\n0 1.0\n1e-9 one\n"])
def test_garbled_base_fails(tmp_path, capsys, text):
    step, base = write_pair(tmp_path, lambda time: response(time, zeta_for(60.0), -10e-3))
    base.write_text(text)
    code, figures, err = call(["--step", step, "--base", base, "--t0", T0, "--direction", "up"], capsys)
    assert code != 0 and figures == {}


def test_direction_is_required(tmp_path, capsys):
    step, base = write_pair(tmp_path, lambda time: response(time, zeta_for(60.0), -10e-3))
    code, figures, _ = call(["--step", step, "--base", base, "--t0", T0], capsys)
    assert code != 0 and figures == {}


# COMMAND LINE

def test_script_runs_from_the_root(tmp_path):
    for path in write_pair(tmp_path, lambda time: response(time, zeta_for(45.0), -10e-3)):
        data = wave.load(path)
        np.savetxt(path.with_suffix(".txt"), data.data, header=" ".join(data.names), comments="")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CARRIER_HZ="10e6")
    done = subprocess.run([sys.executable, "meas/loopfit.py", "--step", "step.txt", "--base", "base.txt",
                           "--t0", "20e-6", "--direction", "up"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines() if " = " in line]
    assert names == ["pm_deg", "zeta", "overshoot_pct", "response_mv", "residual_mv"]
