import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import printed
from meas import amplitude

CARRIER = 10e6
PERIOD = 1 / CARRIER
SAMPLES = 40


def write_carrier(path, level, target=0.70, duration=5e-6, clip=None):
    """Differential carrier of the given peak (a number or a function of time) around 0.5 V."""
    time = np.arange(int(round(duration / PERIOD)) * SAMPLES + 1) * (PERIOD / SAMPLES)
    peak = level(time) if callable(level) else np.full_like(time, level)
    vin = peak * np.sin(2 * math.pi * CARRIER * time)
    if clip is not None:
        vin = np.minimum(vin, clip)
    columns = {"time": time, "v(rfp)": 0.5 + vin / 2, "v(rfn)": 0.5 - vin / 2,
               "v(ampset)": np.full_like(time, target)}
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="")
    return path


def call(args, capsys):
    return printed.figures(amplitude.main, args, capsys)


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_CARRIER_HZ", str(CARRIER))


# KNOWN ANSWERS

def test_held_amplitude_passes(tmp_path, capsys):
    code, figures, err = call([write_carrier(tmp_path / "a.txt", 0.70), "--name", "amp_error_pct"],
                              capsys)
    assert code == 0, err
    assert figures["amp_error_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("level, error", [(0.7049, 0.7), (0.6951, -0.7)])
def test_error_has_its_sign(tmp_path, capsys, level, error):
    code, figures, err = call([write_carrier(tmp_path / "a.txt", level), "--name", "e"], capsys)
    assert code == 0, err
    assert figures["e"] == pytest.approx(error, abs=0.01)


@pytest.mark.parametrize("level", [0.7224, 0.6776, 0.35, 1.40])
def test_missed_amplitude_fails(tmp_path, capsys, level):
    # 0.7224 V is the 3.2 % overshoot seen at fs with the envelope started above the emf
    code, figures, err = call([write_carrier(tmp_path / "a.txt", level), "--name", "e"], capsys)
    assert code == 2
    assert "misses its target" in err
    assert "e" not in figures


def test_target_is_read_from_its_column(tmp_path, capsys):
    path = write_carrier(tmp_path / "a.txt", 0.35, target=0.35)
    code, figures, err = call([path, "--name", "e"], capsys)
    assert code == 0, err
    assert figures["e"] == pytest.approx(0.0, abs=0.01)


def test_clipped_carrier_reads_its_peak(tmp_path, capsys):
    # a core that clips the positive half: the peak, not the RMS, is the amplitude
    path = write_carrier(tmp_path / "a.txt", 0.80, clip=0.70)
    code, figures, err = call([path, "--name", "e"], capsys)
    assert code == 0, err
    assert figures["e"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("early, late", [(0.50, 0.70), (0.70, 0.50)])
def test_window_ends_where_asked(tmp_path, capsys, early, late):
    level = lambda time: np.where(time < 2.5e-6, early, late)
    path = write_carrier(tmp_path / "a.txt", level, target=early)
    code, figures, err = call([path, "--name", "e", "--end", "2.4e-6"], capsys)
    assert code == 0, err
    assert figures["e"] == pytest.approx(0.0, abs=0.01)
    code, figures, err = call([path, "--name", "e"], capsys)
    assert code == 2


# BAD INPUT

def test_missing_file_fails(tmp_path, capsys):
    code, figures, err = call([tmp_path / "none.txt", "--name", "e"], capsys)
    assert code == 2 and "no such file" in err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "a.txt"
    path.write_text("time v(rfp) v(rfn) v(ampset)\n0 0.5 0.5 0.7\n1e-9 0.5 oops 0.7\n")
    code, figures, err = call([path, "--name", "e"], capsys)
    assert code == 2 and figures == {}


def test_missing_target_column_fails(tmp_path, capsys):
    path = write_carrier(tmp_path / "a.txt", 0.70)
    code, figures, err = call([path, "--name", "e", "--target", "v(nothing)"], capsys)
    assert code == 2 and "no column" in err


def test_window_outside_run_fails(tmp_path, capsys):
    path = write_carrier(tmp_path / "a.txt", 0.70, duration=0.5e-6)
    code, figures, err = call([path, "--name", "e"], capsys)
    assert code == 2 and "outside the run" in err


def test_zero_target_fails(tmp_path, capsys):
    path = write_carrier(tmp_path / "a.txt", 0.70, target=0.0)
    code, figures, err = call([path, "--name", "e"], capsys)
    assert code == 2 and "not positive" in err
