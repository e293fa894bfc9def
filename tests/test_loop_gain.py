"""Tests of tools/loop_gain.py on records made here with numpy."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))

import divides  # noqa: E402
import loop_gain  # noqa: E402

FOUT = 2.44e9


def record(gain1, gain3, length=12e-9, seed=3):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5e-12, 3e-12, 8000))))
    time = time[time <= length]
    drive = 0.2 * np.sin(2 * np.pi * FOUT * time)
    out = (0.2 * gain1 * np.sin(2 * np.pi * FOUT * time + 1.0)
           + 0.2 * gain3 * np.sin(2 * np.pi * 3 * FOUT * time - 0.4)
           + 0.05 * np.sin(2 * np.pi * 2 * FOUT * time))
    return time, drive, out


@pytest.mark.parametrize("gain1, gain3", [(1.5, 0.2), (0.6, 0.9), (2.9, 0.0)])
def test_known_gains(gain1, gain3):
    result = loop_gain.measure(*record(gain1, gain3), FOUT, 6e-9, 12)
    assert result["gain_fout"] == pytest.approx(gain1, rel=0.01)
    assert result["gain_3fout"] == pytest.approx(gain3, abs=0.01)
    assert result["drive_mv"] == pytest.approx(200.0, rel=0.01)


def test_window_too_long_fails():
    with pytest.raises(divides.RecordError, match="does not fit"):
        loop_gain.measure(*record(1.5, 0.2, length=8e-9), FOUT, 6e-9, 12)


def test_no_drive_fails():
    time, drive, out = record(1.5, 0.2)
    with pytest.raises(divides.RecordError, match="no drive"):
        loop_gain.measure(time, 0.0 * drive, out, FOUT, 6e-9, 12)


def test_missing_record_fails(tmp_path):
    done = subprocess.run([sys.executable, str(TOOLS / "loop_gain.py"),
                           str(tmp_path / "open_loop.dat")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "gain_fout" not in done.stdout
