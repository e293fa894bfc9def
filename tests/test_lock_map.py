"""Tests of the lock map's judging, run control and writers, with no simulator."""

import csv
import struct
import subprocess
import sys
import threading
import time as clock
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))

import divider_runs  # noqa: E402
import lock_map  # noqa: E402


def write_record(path, fin, ratio=2.0, swing=0.6, length=24e-9, step=1e-12):
    time = np.arange(0.0, length + step / 2, step)
    vin = 0.2 * np.sin(2 * np.pi * fin * time)
    vout = swing / 2 * np.tanh(3 * np.sin(2 * np.pi * fin / ratio * time)) / np.tanh(3)
    rows = "\n".join(f" {t:.8e} {a:.8e} {b:.8e}" for t, a, b in zip(time, vin, vout))
    path.write_text(" time v(in_p)-v(in_n) v(out_p)-v(out_n)\n" + rows + "\n")
    return path


def made_up_results():
    rows = []
    for vin in (60, 200):
        for fin in (4.6, 4.7, 4.8):
            ok = not (vin == 200 and fin == 4.7)
            rows.append({"fin_ghz": fin, "vin_mv": vin, "divides": int(ok),
                         "swing_mv": 850.0 + fin if ok else 0.2,
                         "period_error_pct": 0.002 if ok else 49.7,
                         "phase_drift_pct": 0.01 if ok else 842.0,
                         "run": lock_map.run_name(fin * 1e9, vin / 1e3)})
    return rows


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


# judging one record

def test_half_rate_output_divides(tmp_path):
    result = lock_map.judge(write_record(tmp_path / "divide.dat", 4.88e9))
    assert result["divides"] == 1
    assert result["swing_mv"] == pytest.approx(600.0, rel=0.02)
    assert abs(result["fin"] - 4.88e9) < 4.88e9 * 1e-3


def test_quarter_rate_output_does_not_divide(tmp_path):
    result = lock_map.judge(write_record(tmp_path / "divide.dat", 4.88e9, ratio=4.0))
    assert result["divides"] == 0


def test_missing_record_fails(tmp_path):
    with pytest.raises(lock_map.MapError, match="no such file"):
        lock_map.judge(tmp_path / "divide.dat")


def test_short_record_fails(tmp_path):
    record = write_record(tmp_path / "divide.dat", 4.88e9, length=22.5e-9)
    with pytest.raises(lock_map.MapError, match="record ends at 22.500 ns"):
        lock_map.judge(record)


def test_garbled_record_fails(tmp_path):
    record = write_record(tmp_path / "divide.dat", 4.88e9)
    lines = record.read_text().splitlines()
    lines[500] = " 4.99e-10 0.1 nan?"
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(lock_map.MapError, match="does not parse"):
        lock_map.judge(record)


def test_run_without_record_fails(tmp_path, monkeypatch):
    # ngspice exits cleanly but writes no divide.dat
    def quiet_ngspice(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0)
    monkeypatch.setattr(divider_runs.subprocess, "run", quiet_ngspice)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(lock_map.MapError, match="wrote no record"):
        lock_map.simulate_point(tmp_path, header, header, 4.7e9, 0.2)


def test_crashed_run_fails(tmp_path, monkeypatch):
    def crashing_ngspice(*args, **kwargs):
        return subprocess.CompletedProcess(args, 1)
    monkeypatch.setattr(divider_runs.subprocess, "run", crashing_ngspice)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(lock_map.MapError, match="exited with 1"):
        lock_map.simulate_point(tmp_path, header, header, 4.7e9, 0.2)


# running the map

def test_map_results_come_back_in_order():
    points = [(fin, vin) for vin in (0.2, 0.06) for fin in (4.8e9, 4.4e9)]

    def run_point(fin, vin):
        # the later points finish first
        clock.sleep(0.01 * (fin / 1e9 - 4.3))
        return {"fin_ghz": fin / 1e9, "vin_mv": vin * 1e3, "divides": 1, "swing_mv": 800.0}
    found = lock_map.run_map(points, run_point, jobs=4)
    assert [(row["vin_mv"], row["fin_ghz"]) for row in found] == [
        (60.0, 4.4), (60.0, 4.8), (200.0, 4.4), (200.0, 4.8)]


def test_map_keeps_to_its_jobs():
    running = []
    most = []
    lock = threading.Lock()

    def run_point(fin, vin):
        with lock:
            running.append(fin)
            most.append(len(running))
        clock.sleep(0.02)
        with lock:
            running.remove(fin)
        return {"fin_ghz": fin / 1e9, "vin_mv": vin * 1e3, "divides": 1, "swing_mv": 800.0}
    lock_map.run_map([(4.4e9 + index * 1e8, 0.2) for index in range(9)], run_point, jobs=3)
    assert max(most) == 3


def test_failed_run_fails_the_map():
    def run_point(fin, vin):
        if fin == 4.7e9:
            raise lock_map.MapError("fin4.70GHz_vin200mV: ngspice exited with 1, see run.log")
        return {"fin_ghz": fin / 1e9, "vin_mv": vin * 1e3, "divides": 0, "swing_mv": 0.1}
    with pytest.raises(lock_map.MapError, match="fin4.70GHz_vin200mV"):
        lock_map.run_map([(4.6e9, 0.2), (4.7e9, 0.2), (4.8e9, 0.2)], run_point, jobs=1)


def test_failed_run_writes_no_map(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setattr(divider_runs, "environment", lambda: (header, header, tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_cold")

    def simulate_point(folder, header, netlist, fin, vin):
        if vin == 0.2:
            raise lock_map.MapError(f"{lock_map.run_name(fin, vin)}: ngspice timed out")
        return {"fin_ghz": fin / 1e9, "vin_mv": vin * 1e3, "divides": 1, "swing_mv": 800.0,
                "period_error_pct": 0.0, "phase_drift_pct": 0.0, "run": "x"}
    monkeypatch.setattr(lock_map, "simulate_point", simulate_point)
    status = lock_map.main(["--fin", "4.7e9", "--vin", "0.09,0.2", "--jobs", "1"])
    assert status == 1
    assert "timed out" in capsys.readouterr().err
    assert not list(tmp_path.glob("lock_map_*"))


def test_outside_signoff_fails(tmp_path):
    done = subprocess.run([sys.executable, str(TOOLS / "lock_map.py")], capture_output=True,
                          text=True, cwd=tmp_path, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "is not set" in done.stderr
    assert "=" not in done.stdout


# writing the table and the plot

def test_table_holds_every_point(tmp_path):
    path = tmp_path / "lock_map_tt.csv"
    lock_map.write_table(path, made_up_results(), "Generated by tools/lock_map.py from commit 0123abcd")
    lines = path.read_text().splitlines()
    assert lines[0] == "# Generated by tools/lock_map.py from commit 0123abcd"
    rows = list(csv.DictReader(lines[1:]))
    assert list(rows[0]) == lock_map.FIELDS
    assert len(rows) == 6
    miss = [row for row in rows if row["divides"] == "0"]
    assert [(row["fin_ghz"], row["vin_mv"]) for row in miss] == [("4.7", "200")]
    assert miss[0]["run"] == "fin4.70GHz_vin200mV"
    assert float(miss[0]["swing_mv"]) == pytest.approx(0.2)
    assert float(rows[0]["swing_mv"]) == pytest.approx(854.6)


def test_table_leaves_a_missing_period_blank(tmp_path):
    rows = made_up_results()[:1]
    rows[0].update(divides=0, period_error_pct=None, phase_drift_pct=None)
    path = tmp_path / "lock_map_tt.csv"
    lock_map.write_table(path, rows, "Generated by tools/lock_map.py")
    row = next(csv.DictReader(path.read_text().splitlines()[1:]))
    assert row["period_error_pct"] == "" and row["phase_drift_pct"] == ""


def test_plot_is_small(tmp_path):
    path = tmp_path / "lock_map_tt.png"
    lock_map.write_plot(path, made_up_results(), "rivdiv lock map, tt")
    assert png_size(path) == (600, 400)
    assert path.stat().st_size < 100_000


def test_lists_of_values_parse():
    assert lock_map.values("4.7e9, 4.8e9") == [4.7e9, 4.8e9]
    with pytest.raises(Exception):
        lock_map.values("4.7GHz")


def test_full_map_has_55_points():
    assert len(lock_map.FINS) * len(lock_map.DRIVES) == 55
    assert lock_map.FINS[0] == 4.4e9 and lock_map.FINS[-1] == 5.4e9
    assert lock_map.run_name(4.7e9, 0.09) == "fin4.70GHz_vin90mV"
    assert lock_map.run_name(4.88e9, 0.0575) == "fin4.88GHz_vin57.5mV"


def test_points_in_one_folder_fail(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setattr(divider_runs, "environment", lambda: (header, header, tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(lock_map, "simulate_point", lambda *args: pytest.fail("ran a point"))
    assert lock_map.main(["--fin", "4.880e9,4.881e9", "--vin", "0.2"]) == 1
    assert "share a run folder" in capsys.readouterr().err
