"""Tests of the receive-mode sweeps with a stand-in for ngspice and for signoff."""

import csv
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))

import iq_sweeps  # noqa: E402

# Stand-in for ngspice. It reads the deck's parameters (the last value of a
# name wins, as in ngspice) and writes a record: I divides from 40 mV, Q
# lags from 57 mV, and Q leads where the Q seed sits lead_k eighths of an
# output period behind the I seed.
FAKE_NGSPICE = """#!{python}
import re
import sys

import numpy as np

deck = open(sys.argv[-1]).read()
params = {{}}
for name, value in re.findall(r"^\\.param (\\w+) = (\\S+)$", deck, re.M):
    params[name] = float(value)
if params.get("crash"):
    print("doAnalyses: TRAN:  Timestep too small")
    sys.exit(1)
stop = float(re.search(r"^\\.tran \\S+ (\\S+)n$", deck, re.M).group(1)) * 1e-9
stop = min(stop, params.get("end_early", stop))

fin, vin = params["fin"], params["vin"]
rng = np.random.default_rng(3)
steps = rng.uniform(0.5e-12, 4e-12, size=int(stop / 0.5e-12) + 10)
t = np.concatenate(([0.0], np.cumsum(steps)))
t = np.append(t[t < stop], stop)

lag = 90.0 if vin >= 0.057 else -90.0
step = round((params.get("seed_q_time", 0.5e-9) - 0.5e-9) * fin / 2 * 8)
if step == params.get("lead_k", -1):
    lag = -90.0
swing = 0.6 if vin >= 0.04 else 1e-5

def output(phase):
    shape = np.tanh(3 * np.sin(np.pi * fin * t + phase)) / np.tanh(3)
    return swing / 2 * shape

columns = [t, vin * np.sin(2 * np.pi * fin * t), output(0.4), output(0.4 - np.radians(lag))]
rows = [" ".join(f"{{value:.8e}}" for value in row) for row in zip(*columns)]
rows.append(rows[-1])
with open("iq.dat", "w") as handle:
    handle.write(" time vin_diff vout_diff voutq_diff\\n" + "\\n".join(rows) + "\\n")
if params.get("print_restarts"):
    print("restarts = 2")
"""


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    """ngspice stand-in on PATH and the variables that signoff sets."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    ngspice = bin_folder / "ngspice"
    ngspice.write_text(FAKE_NGSPICE.format(python=sys.executable))
    ngspice.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{Path(sys.executable).parent}:/usr/bin:/bin")

    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    return tmp_path


def stub_deck(folder, name, stop, extra=""):
    path = folder / name
    path.write_text(f"receive-mode stand-in\n.param fin = 4.88e9\n.param vin = 0.2\n"
                    f"{extra}.tran 4p {stop}\n.end\n")
    return str(path)


def read_table(path):
    lines = path.read_text().splitlines()
    start = 1 if lines[0].startswith("#") else 0
    return lines[:start], list(csv.DictReader(lines[start:]))


def figures(text):
    found = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            found[name] = float(value)
    return found


# Plans

def test_seed_delays_step_by_an_eighth_of_an_output_period():
    period = 2.0 / 4.88e9
    assert iq_sweeps.seed_q_time(0, 4.88e9) == pytest.approx(0.5e-9)
    assert iq_sweeps.seed_q_time(1, 4.88e9) - iq_sweeps.seed_q_time(0, 4.88e9) == \
        pytest.approx(period / 8)
    assert iq_sweeps.seed_q_time(4, 4.88e9) == pytest.approx(0.5e-9 + period / 2)


def test_sign_plan():
    plan = iq_sweeps.sign_plan()
    assert len(plan) == 8
    assert len({point["run"] for point in plan}) == 8
    times = [point["params"]["seed_q_time"] for point in plan]
    period = 2.0 / 4.88e9
    assert times[0] == pytest.approx(0.5e-9)
    assert all(later - earlier == pytest.approx(period / 8)
               for earlier, later in zip(times, times[1:]))
    assert times[-1] < 0.5e-9 + period
    for point in plan:
        params = point["params"]
        assert params["seed_q"] == params["seed"] == pytest.approx(20e-6)
        assert params["seed_time"] == pytest.approx(0.5e-9)
        assert params["fin"] == 4.88e9 and params["vin"] == 0.2


def test_start_plan():
    plan = iq_sweeps.start_plan()
    points = {(point["params"]["fin"], point["params"]["vin"]) for point in plan}
    assert points == {(4.70e9, 0.12), (5.06e9, 0.12), (4.70e9, 0.3), (5.06e9, 0.3)}
    assert len({point["run"] for point in plan}) == 4
    assert all(point["params"]["seed_q"] == 0 for point in plan)
    assert all(point["params"]["seed"] == pytest.approx(20e-6) for point in plan)


# Verdict of a sweep

def rows(*receives):
    return [{"run": f"k{step}", "receives": value, "status": "ok"}
            for step, value in enumerate(receives)]


def test_every_run_lagging():
    assert iq_sweeps.verdict(rows(1, 1, 1, 1)) == (1, 4)


@pytest.mark.parametrize("receives", [(0, 1, 1, 1), (1, 1, 1, 0)])
def test_one_run_leading_in_either_place(receives):
    assert iq_sweeps.verdict(rows(*receives)) == (0, 3)


def test_failed_run_gives_no_verdict():
    found = rows(1, 1, 1)
    found[1]["status"] = "failed: ngspice exited with 1"
    with pytest.raises(iq_sweeps.SweepError, match="1 of 3 runs failed"):
        iq_sweeps.verdict(found)


def test_empty_sweep_gives_no_verdict():
    with pytest.raises(iq_sweeps.SweepError):
        iq_sweeps.verdict([])


# Runs

def test_failed_run_is_kept_in_order():
    plan = iq_sweeps.sign_plan()

    def run_one(point):
        if point["run"].endswith("k2"):
            raise iq_sweeps.divider_runs.RunError("ngspice exited with 1, see run.log")
        row = iq_sweeps.base_row("tt", point)
        row.update(receives=1, status="ok")
        return row

    found = iq_sweeps.run_sweep(plan, run_one, 2, "tt")
    assert [row["run"] for row in found] == [point["run"] for point in plan]
    assert found[2]["status"].startswith("failed: ngspice exited")
    assert len(iq_sweeps.failures(found)) == 1


def test_runs_at_once_are_bounded():
    lock = threading.Lock()
    running = [0, 0]

    def run_one(point):
        with lock:
            running[0] += 1
            running[1] = max(running)
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return {"run": point["run"], "status": "ok", "receives": 1}

    iq_sweeps.run_sweep(iq_sweeps.sign_plan(), run_one, 2)
    assert running[1] == 2


def test_restart_count():
    assert iq_sweeps.restarts("ngspice\nrestarts = 3\n") == 3
    for text in ["no count\n", "restarts = 1\nrestarts = 2\n", "restarts = 1.5\n",
                 "restarts = x\n"]:
        with pytest.raises(iq_sweeps.SweepError):
            iq_sweeps.restarts(text)


def test_deck_stop(tmp_path):
    assert iq_sweeps.deck_stop(stub_deck(tmp_path, "a.spice", "70n")) == pytest.approx(70e-9)
    with pytest.raises(iq_sweeps.SweepError, match="no such file"):
        iq_sweeps.deck_stop(str(tmp_path / "none.spice"))
    (tmp_path / "b.spice").write_text("title\n.tran 4p {stop}\n")
    with pytest.raises(iq_sweeps.SweepError, match="not a time"):
        iq_sweeps.deck_stop(str(tmp_path / "b.spice"))
    (tmp_path / "c.spice").write_text("title\n.tran {step_max} {80n + step_max/2}\n")
    assert iq_sweeps.deck_stop(str(tmp_path / "c.spice")) == pytest.approx(80e-9)
    (tmp_path / "d.spice").write_text("title\n.tran {step_max} {80n + step_max}\n")
    with pytest.raises(iq_sweeps.SweepError, match="not a time"):
        iq_sweeps.deck_stop(str(tmp_path / "d.spice"))


# Commands with the ngspice stand-in

def test_sign_sweep_finds_the_leading_run(fake_signoff, monkeypatch, capsys):
    deck = stub_deck(fake_signoff, "iq_start.spice", "70n",
                     ".param print_restarts = 1\n.param lead_k = 5\n")
    monkeypatch.setattr(iq_sweeps, "IQ_START", deck)
    assert iq_sweeps.command_sweep("sign", 2) == 0
    result = figures(capsys.readouterr().out)
    assert result == {"q_lags_all": 0, "q_lags_runs": 7}

    _, table = read_table(fake_signoff / "run" / "iq_sign.csv")
    assert [row["receives"] for row in table] == ["1"] * 5 + ["0"] + ["1"] * 2
    assert table[5]["q_lags"] == "0"
    assert all(row["restarts"] == "2" and row["corner"] == "ss_hot" for row in table)
    assert abs(float(table[5]["phase_error_signed_deg"])) == pytest.approx(180, abs=0.1)


def test_start_sweep_all_lagging(fake_signoff, monkeypatch, capsys):
    deck = stub_deck(fake_signoff, "iq_start.spice", "70n", ".param print_restarts = 1\n")
    monkeypatch.setattr(iq_sweeps, "IQ_START", deck)
    assert iq_sweeps.command_sweep("start", 2) == 0
    assert figures(capsys.readouterr().out) == {"q_lags_all": 1, "q_lags_runs": 4}


def test_sweep_without_restart_count_fails(fake_signoff, monkeypatch, capsys):
    monkeypatch.setattr(iq_sweeps, "IQ_START", stub_deck(fake_signoff, "iq_start.spice", "70n"))
    with pytest.raises(iq_sweeps.SweepError, match="restarts"):
        iq_sweeps.command_sweep("start", 2)
    assert " = " not in capsys.readouterr().out
    _, table = read_table(fake_signoff / "run" / "iq_start.csv")
    assert len(table) == 4
    assert all(row["status"].startswith("failed") for row in table)


@pytest.mark.parametrize("extra, words", [(".param crash = 1\n", "ngspice exited"),
                                          (".param end_early = 60e-9\n", "record ends at")])
def test_sweep_with_broken_runs_fails(fake_signoff, monkeypatch, extra, words):
    deck = stub_deck(fake_signoff, "iq_start.spice", "70n", ".param print_restarts = 1\n" + extra)
    monkeypatch.setattr(iq_sweeps, "IQ_START", deck)
    with pytest.raises(iq_sweeps.SweepError, match=words):
        iq_sweeps.command_sweep("sign", 2)
    _, table = read_table(fake_signoff / "run" / "iq_sign.csv")
    assert len(table) == 8


def test_sensitivity_needs_q_lagging(fake_signoff, monkeypatch, capsys):
    # I and Q divide from 40 mV, but Q lags only from 57 mV
    monkeypatch.setattr(iq_sweeps, "DIVIDE_IQ", stub_deck(fake_signoff, "divide_iq.spice", "24n"))
    assert iq_sweeps.command_sensitivity(4.88e9) == 0
    vin_min = figures(capsys.readouterr().out)["vin_min_mv"]
    assert 57.0 <= vin_min <= 57.0 + 190.0 / 2**7

    _, table = read_table(fake_signoff / "run" / "iq_sensitivity.csv")
    assert len(table) == 8
    assert {row["vin_min_mv"] for row in table} == {f"{vin_min:.4g}"}
    leading = [row for row in table if row["divides_q"] == "1" and row["q_lags"] == "0"]
    assert leading and all(row["receives"] == "0" for row in leading)
    dead = [row for row in table if row["divides_i"] == "0"]
    assert dead and all(row["status"].startswith("no phase") for row in dead)


def test_sensitivity_without_division_at_the_top_fails(fake_signoff, monkeypatch):
    deck = stub_deck(fake_signoff, "divide_iq.spice", "24n", ".param lead_k = 0\n")
    monkeypatch.setattr(iq_sweeps, "DIVIDE_IQ", deck)
    with pytest.raises(iq_sweeps.SweepError, match="edge lies above"):
        iq_sweeps.command_sensitivity(4.88e9)


def test_sensitivity_with_a_broken_run_fails(fake_signoff, monkeypatch):
    deck = stub_deck(fake_signoff, "divide_iq.spice", "24n", ".param crash = 1\n")
    monkeypatch.setattr(iq_sweeps, "DIVIDE_IQ", deck)
    with pytest.raises(iq_sweeps.SweepError, match="ngspice exited"):
        iq_sweeps.command_sensitivity(4.88e9)
    _, table = read_table(fake_signoff / "run" / "iq_sensitivity.csv")
    assert len(table) == 1 and table[0]["status"].startswith("failed")


@pytest.mark.parametrize("sweep", ["sensitivity", "sign", "start"])
def test_commands_fail_outside_signoff(sweep, tmp_path):
    done = subprocess.run([sys.executable, str(TOOLS / "iq_sweeps.py"), sweep],
                          capture_output=True, text=True, cwd=tmp_path,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "is not set" in done.stderr
    assert "=" not in done.stdout


# Record at every corner

def corner_rows(sweep, corner, jobs):
    return [{"corner": corner, "run": f"{sweep}/k{step}", "receives": 1, "status": "ok"}
            for step in range(2)]


def test_record_writes_every_corner(tmp_path):
    assert iq_sweeps.record("sign", 2, corner_rows, tmp_path) == 0
    first, table = read_table(tmp_path / "iq_sign.csv")
    assert first[0].startswith("# Generated by tools/iq_sweeps.py sign --record (make iq-sign)")
    assert [row["corner"] for row in table] == [c for c in iq_sweeps.CORNERS for _ in range(2)]


def test_record_keeps_a_failed_corner(tmp_path):
    def simulate(sweep, corner, jobs):
        if corner == "ss_cold":
            return iq_sweeps.rows_of_run(tmp_path / "empty", f"iq_{sweep}", corner, 1)
        return corner_rows(sweep, corner, jobs)

    (tmp_path / "empty").mkdir()
    assert iq_sweeps.record("start", 2, simulate, tmp_path) == 1
    _, table = read_table(tmp_path / "iq_start.csv")
    assert len(table) == 7
    failed = [row for row in table if row["status"].startswith("failed")]
    assert [row["corner"] for row in failed] == ["ss_cold"]
    assert "left 0 tables" in failed[0]["status"]


@pytest.mark.parametrize("sweep, corners_at_once, inner", [("sensitivity", 2, 1), ("sign", 1, 2)])
def test_record_bounds_ngspice_runs(tmp_path, sweep, corners_at_once, inner):
    lock = threading.Lock()
    running = [0, 0]
    given = set()

    def simulate(name, corner, jobs):
        given.add(jobs)
        with lock:
            running[0] += 1
            running[1] = max(running)
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return corner_rows(name, corner, jobs)

    assert iq_sweeps.record(sweep, 2, simulate, tmp_path) == 0
    assert running[1] == corners_at_once
    assert given == {inner}


def test_rows_of_a_run_that_exited_badly_keep_a_failure(tmp_path):
    table = tmp_path / "spec" / "iq_sign.csv"
    table.parent.mkdir()
    iq_sweeps.write_table(table, corner_rows("sign", "tt", 2), iq_sweeps.FIELDS)
    found = iq_sweeps.rows_of_run(tmp_path, "iq_sign", "tt", 0)
    assert len(found) == 2 and not iq_sweeps.failures(found)
    found = iq_sweeps.rows_of_run(tmp_path, "iq_sign", "tt", 1)
    assert len(found) == 3
    assert iq_sweeps.failures(found)[0]["status"].startswith("failed: signoff sim exited with 1")
