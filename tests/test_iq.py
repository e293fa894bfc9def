"""Tests of tools/iq.py on records made here with numpy."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
SCRIPT = TOOLS / "iq.py"
HEADER = " time            vin_diff        vout_diff       voutq_diff"

sys.path.insert(0, str(TOOLS))

import iq  # noqa: E402


def output(time, fin, phase, swing, ratio=2.0, feed_phase=1.1):
    """Rounded square at fin / ratio with 6% input feedthrough."""
    shape = np.tanh(3 * np.sin(2 * np.pi * fin / ratio * time + phase)) / np.tanh(3)
    return swing / 2 * (shape + 0.06 * np.sin(2 * np.pi * fin * time + feed_phase))


def make_record(path, fin=4.88e9, length=24e-9, lag_deg=90.0, swing_i=0.6, swing_q=0.6,
                ratio_q=2.0, swap=False, flip_at=None, repeat_last=False, seed=1, step=None):
    """Write a record like the bench's wrdata: 200 mV input sine, I and Q outputs
    with Q lag_deg behind I at fout, and time steps of 0.5 to 4 ps drawn at
    random, or all of one step. After flip_at, Q moves by 180 degrees."""
    if step is None:
        rng = np.random.default_rng(seed)
        steps = rng.uniform(0.5e-12, 4e-12, size=int(length / 0.5e-12) + 10)
        time = np.concatenate(([0.0], np.cumsum(steps)))
        time = time[time <= length]
    else:
        time = np.arange(int(round(length / step)) + 1) * step

    vin = 0.2 * np.sin(2 * np.pi * fin * time)
    out_i = output(time, fin, 0.4, swing_i)
    phase_q = 0.4 - np.radians(lag_deg)
    if flip_at is not None:
        phase_q = np.where(time < flip_at, phase_q, phase_q + np.pi)
    out_q = output(time, fin, phase_q, swing_q, ratio=ratio_q, feed_phase=2.3)
    if swap:
        out_i, out_q = out_q, out_i

    rows = [f" {t:.8e} {a:.8e} {b:.8e} {c:.8e} " for t, a, b, c in zip(time, vin, out_i, out_q)]
    if repeat_last:
        rows.append(rows[-1])
    path.write_text(HEADER + "\n" + "\n".join(rows) + "\n")
    return path


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, env=env, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        assert sep, line
        found[name] = float(value)
    return found


def assert_fails(result, words):
    assert result.returncode != 0
    assert result.stdout == ""
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1
    assert words in message


# Phase and sign

def test_q_lagging_by_90_degrees(tmp_path):
    result = figures(run(make_record(tmp_path / "iq.dat")))
    assert result["iq_divides"] == 1
    assert result["divides_i"] == 1 and result["divides_q"] == 1
    assert result["q_lags"] == 1
    assert abs(result["phase_error_signed_deg"]) < 0.02
    assert result["amplitude_error_db"] < 0.01
    assert result["swing_i_mv"] == pytest.approx(600, rel=0.08)
    assert result["swing_q_mv"] == pytest.approx(600, rel=0.08)


@pytest.mark.parametrize("lag, lags, error", [
    (60.0, 1, -30.0), (120.0, 1, 30.0), (-60.0, 0, -150.0), (-120.0, 0, 150.0),
    (200.0, 0, 110.0), (170.0, 1, 80.0)])
def test_lag_and_lead_in_both_orders(tmp_path, lag, lags, error):
    result = figures(run(make_record(tmp_path / "iq.dat", lag_deg=lag)))
    assert result["q_lags"] == lags
    assert result["phase_error_signed_deg"] == pytest.approx(error, abs=0.05)
    assert result["phase_error_deg"] == pytest.approx(abs(error), abs=0.05)


@pytest.mark.parametrize("lag, error", [(91.5, 1.5), (88.5, -1.5)])
def test_small_phase_error(tmp_path, lag, error):
    result = figures(run(make_record(tmp_path / "iq.dat", lag_deg=lag)))
    assert result["phase_error_signed_deg"] == pytest.approx(error, abs=0.05)
    assert result["phase_error_deg"] == pytest.approx(1.5, abs=0.05)
    assert result["q_lags"] == 1


def test_q_leading_by_90_degrees(tmp_path):
    result = figures(run(make_record(tmp_path / "iq.dat", lag_deg=-90.0)))
    assert result["q_lags"] == 0
    assert result["phase_error_deg"] == pytest.approx(180.0, abs=0.05)
    assert result["iq_divides"] == 1


def test_swapped_outputs_lead(tmp_path):
    result = figures(run(make_record(tmp_path / "iq.dat", swap=True)))
    assert result["q_lags"] == 0
    assert result["phase_error_deg"] == pytest.approx(180.0, abs=0.05)


def test_exact_quadrature_with_repeated_last_point(tmp_path):
    # ngspice's own uneven steps, and the final breakpoint written twice
    record = make_record(tmp_path / "iq.dat", repeat_last=True, seed=7)
    result = figures(run(record))
    assert result["q_lags"] == 1
    assert result["phase_error_deg"] < 0.02


# Amplitude

@pytest.mark.parametrize("swing_i, swing_q, ratio_db", [(0.4, 0.8, 6.02), (0.8, 0.4, -6.02)])
def test_amplitude_ratio_in_both_orders(tmp_path, swing_i, swing_q, ratio_db):
    result = figures(run(make_record(tmp_path / "iq.dat", swing_i=swing_i, swing_q=swing_q)))
    assert result["amplitude_ratio_db"] == pytest.approx(ratio_db, abs=0.01)
    assert result["amplitude_error_db"] == pytest.approx(6.02, abs=0.01)
    assert result["phase_error_deg"] < 0.02


# Division

@pytest.mark.parametrize("swing_i, swing_q, divides_i, divides_q",
                         [(0.05, 0.6, 0, 1), (0.6, 0.05, 1, 0)])
def test_one_output_not_dividing_still_measures(tmp_path, swing_i, swing_q, divides_i, divides_q):
    result = figures(run(make_record(tmp_path / "iq.dat", swing_i=swing_i, swing_q=swing_q)))
    assert result["iq_divides"] == 0
    assert result["divides_i"] == divides_i and result["divides_q"] == divides_q
    assert result["q_lags"] == 1
    assert result["phase_error_deg"] < 0.05


def test_q_at_a_third_does_not_divide(tmp_path):
    result = figures(run(make_record(tmp_path / "iq.dat", ratio_q=3.0)))
    assert result["divides_i"] == 1
    assert result["divides_q"] == 0
    assert result["iq_divides"] == 0


def test_receives_needs_both_outputs_and_a_lag(tmp_path):
    def judged(**options):
        time, vin, out_i, out_q = iq.read_record(make_record(tmp_path / "iq.dat", **options))
        return iq.receives(iq.measure(time, vin, out_i, out_q, 8e-9, 32))

    assert judged()
    assert not judged(lag_deg=-90.0)
    assert not judged(swap=True)
    assert not judged(swing_q=0.05)
    assert not judged(swing_i=0.0)


# Window

def test_last_window_reads_the_end(tmp_path):
    # Q leads at first, then turns to lag at 40 ns
    record = make_record(tmp_path / "iq.dat", length=70e-9, lag_deg=-90.0, flip_at=40e-9)
    assert figures(run(record))["q_lags"] == 0
    result = figures(run(record, "--last"))
    assert result["q_lags"] == 1
    assert result["phase_error_deg"] < 0.05
    assert result["iq_divides"] == 1


def test_last_window_at_any_record_end():
    # 8 ps points and record ends at every point of one output period, so that
    # in some of them a Q crossing falls just before the window's end
    fin, step = 4.70e9, 8e-12
    time = np.arange(int(round(70e-9 / step)) + 1) * step
    vin = 0.2 * np.sin(2 * np.pi * fin * time)
    out_i = output(time, fin, 0.4, 0.6)
    out_q = output(time, fin, 0.4 - np.pi / 2, 0.6, feed_phase=2.3)
    ends = np.searchsorted(time, 69e-9) + np.arange(int(2 / fin / step) + 1)
    for end in ends:
        found = iq.measure(time[:end + 1], vin[:end + 1], out_i[:end + 1], out_q[:end + 1],
                           0.0, 32, last=True)
        assert found["divides_i"] and found["divides_q"], time[end]


def test_last_window_spans_the_flip(tmp_path):
    # with the flip inside the last 32 periods, Q does not divide there
    record = make_record(tmp_path / "iq.dat", length=70e-9, flip_at=62e-9)
    result = figures(run(record, "--last"))
    assert result["divides_i"] == 1
    assert result["divides_q"] == 0


def test_last_and_start_exclude_each_other(tmp_path):
    record = make_record(tmp_path / "iq.dat")
    result = run(record, "--last", "--start", "8n")
    assert result.returncode != 0
    assert result.stdout == ""


def test_later_start_and_fewer_periods(tmp_path):
    record = make_record(tmp_path / "iq.dat")
    assert figures(run(record, "--start", "12n", "--periods", "16"))["iq_divides"] == 1
    assert_fails(run(record, "--start", "12n", "--periods", "32"), "does not fit")


def test_default_record_in_run_folder(tmp_path):
    make_record(tmp_path / "iq.dat")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert figures(run(env=env))["q_lags"] == 1


# Measurement failures

def test_short_record_fails(tmp_path):
    # 8 ns + 32 x 2 / 4.7 GHz is 21.6 ns
    assert_fails(run(make_record(tmp_path / "iq.dat", fin=4.7e9, length=20e-9)), "does not fit")


def test_short_record_fails_with_last(tmp_path):
    assert_fails(run(make_record(tmp_path / "iq.dat", length=10e-9), "--last"), "does not fit")


def test_flat_output_fails(tmp_path):
    assert_fails(run(make_record(tmp_path / "iq.dat", swing_q=0.0)), "no usable swing")


def test_garbled_line_fails(tmp_path):
    record = make_record(tmp_path / "iq.dat")
    lines = record.read_text().splitlines()
    lines[500] = lines[500][:20] + "#x" + lines[500][22:]
    record.write_text("\n".join(lines) + "\n")
    assert_fails(run(record), ":501:")


def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path / "nothing.dat"), "no such file")


def test_no_file_and_no_run_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert_fails(run(env=env), "SIGNOFF_DIR")


@pytest.mark.parametrize("keep", [3, 5])
def test_wrong_column_count_fails(tmp_path, keep):
    record = make_record(tmp_path / "iq.dat")
    lines = []
    for line in record.read_text().splitlines()[1:]:
        fields = line.split()
        lines.append(" ".join((fields + fields[-1:])[:keep]))
    record.write_text("\n".join(lines) + "\n")
    assert_fails(run(record), f"{keep} columns, need time, vin, vout and voutq")
