"""Tests of tools/divides.py on records made here with numpy."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "divides.py"
sys.path.insert(0, str(SCRIPT.parent))

import divides  # noqa: E402
HEADER = " time            v(in_p)-v(in_n) v(out_p)-v(out_n)"


def make_record(path, fin, length, ratio=2.0, swing=0.6, invert=False, swap=False,
                stop_at=None, square=True, feedthrough=0.06, feed_phase=1.1, seed=1):
    """Write a record like the bench's wrdata: 200 mV input sine, an output at
    fin / ratio (a rounded square, or a sine) with input feedthrough given as a
    share of its peak-to-peak, and time steps of 0.5 to 4 ps drawn at random."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-12, 4e-12, size=int(length / 0.5e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= length]

    vin = 0.2 * np.sin(2 * np.pi * fin * time)
    shape = np.sin(2 * np.pi * fin / ratio * time + 0.4)
    if square:
        shape = np.tanh(3 * shape) / np.tanh(3)
    vout = swing / 2 * (shape + feedthrough * np.sin(2 * np.pi * fin * time + feed_phase))
    if invert:
        vout = -vout
    if stop_at is not None:
        # the output sticks at the level it had
        vout = np.where(time < stop_at, vout, vout[np.searchsorted(time, stop_at)])
    if swap:
        vin, vout = vout, vin

    rows = "\n".join(f" {t:.8e} {a:.8e} {b:.8e} " for t, a, b in zip(time, vin, vout))
    path.write_text(HEADER + "\n" + rows + "\n")
    return path


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, env=env, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            found[name] = float(value)
    return found


def assert_fails(result, words):
    assert result.returncode != 0
    assert "divides =" not in result.stdout
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1
    assert words in message


# Dividing records

@pytest.mark.parametrize("fin", [4.88e9, 4.4e9, 5.3e9])
def test_clean_half_rate_divides(tmp_path, fin):
    result = figures(run(make_record(tmp_path / "divide.dat", fin, 24e-9)))
    assert result["divides"] == 1
    assert result["period_error_pct"] < 0.1
    assert result["phase_drift_pct"] < 0.2
    assert result["swing_mv"] == pytest.approx(600 * 1.0, rel=0.08)


def test_inverted_output_divides(tmp_path):
    result = figures(run(make_record(tmp_path / "divide.dat", 4.88e9, 24e-9, invert=True)))
    assert result["divides"] == 1
    assert result["period_error_pct"] < 0.1


def test_strong_feedthrough_divides(tmp_path):
    # feedthrough at 70% of a sine output turns back through the mean on each
    # rising edge, which must still count as one crossing
    record = make_record(tmp_path / "divide.dat", 4.88e9, 24e-9, square=False,
                         feedthrough=0.7, feed_phase=np.pi + 0.8)
    result = figures(run(record))
    assert result["divides"] == 1
    assert result["period_error_pct"] < 0.1


def test_default_record_in_run_folder(tmp_path):
    make_record(tmp_path / "divide.dat", 4.88e9, 24e-9)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert figures(run(env=env))["divides"] == 1


def test_later_start_and_fewer_periods(tmp_path):
    record = make_record(tmp_path / "divide.dat", 4.88e9, 24e-9)
    result = figures(run(record, "--start", "12n", "--periods", "16"))
    assert result["divides"] == 1
    assert_fails(run(record, "--start", "12n", "--periods", "32"), "does not fit")


# Records that do not divide

def test_slightly_off_half_rate_drifts(tmp_path):
    # each period is 0.3% short, well inside the period limit, but over
    # 32 periods the phase walks by about 9.6% of a period
    result = figures(run(make_record(tmp_path / "divide.dat", 4.88e9, 24e-9, ratio=2 / 1.003)))
    assert result["divides"] == 0
    assert 0.2 < result["period_error_pct"] < 0.4
    assert 8.0 < result["phase_drift_pct"] < 11.0


def test_swapped_columns_do_not_divide(tmp_path):
    # fin is then read from the half-rate column, so the window is twice as long
    result = figures(run(make_record(tmp_path / "divide.dat", 4.88e9, 40e-9, swap=True)))
    assert result["divides"] == 0
    assert result["period_error_pct"] == pytest.approx(75, abs=2)


def test_output_at_input_rate_does_not_divide(tmp_path):
    result = figures(run(make_record(tmp_path / "divide.dat", 4.88e9, 24e-9, ratio=1.0)))
    assert result["divides"] == 0
    assert result["period_error_pct"] == pytest.approx(50, abs=2)


def test_third_rate_does_not_divide(tmp_path):
    result = figures(run(make_record(tmp_path / "divide.dat", 4.88e9, 24e-9, ratio=3.0)))
    assert result["divides"] == 0
    assert result["period_error_pct"] == pytest.approx(50, abs=2)


def test_small_swing_does_not_divide(tmp_path):
    result = figures(run(make_record(tmp_path / "divide.dat", 4.88e9, 24e-9, swing=0.05)))
    assert result["divides"] == 0
    assert result["swing_mv"] == pytest.approx(50, rel=0.08)
    assert result["period_error_pct"] < 0.1


def test_output_stopping_in_window_does_not_divide(tmp_path):
    result = figures(run(make_record(tmp_path / "divide.dat", 4.88e9, 24e-9, stop_at=15e-9)))
    assert result["divides"] == 0


def test_flat_output_does_not_divide(tmp_path):
    result = figures(run(make_record(tmp_path / "divide.dat", 4.88e9, 24e-9, swing=0.0)))
    assert result["divides"] == 0
    assert result["swing_mv"] == 0


# Measurement failures

def test_short_record_fails(tmp_path):
    # 8 ns + 32 x 2 / 4.7 GHz is 21.6 ns
    record = make_record(tmp_path / "divide.dat", 4.7e9, 20e-9)
    assert_fails(run(record), "does not fit")


def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path / "nothing.dat"), "no such file")


def test_no_file_and_no_run_folder_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert_fails(run(env=env), "SIGNOFF_DIR")


def test_empty_file_fails(tmp_path):
    record = tmp_path / "divide.dat"
    record.write_text("")
    assert_fails(run(record), "no data")


def test_header_only_fails(tmp_path):
    record = tmp_path / "divide.dat"
    record.write_text(HEADER + "\n")
    assert_fails(run(record), "no data")


def test_garbled_line_fails(tmp_path):
    record = make_record(tmp_path / "divide.dat", 4.88e9, 24e-9)
    lines = record.read_text().splitlines()
    lines[500] = lines[500][:20] + "#x" + lines[500][22:]
    record.write_text("\n".join(lines) + "\n")
    assert_fails(run(record), ":501:")


def test_two_columns_fail(tmp_path):
    record = make_record(tmp_path / "divide.dat", 4.88e9, 24e-9)
    lines = [" ".join(line.split()[:2]) for line in record.read_text().splitlines()]
    record.write_text("\n".join(lines) + "\n")
    assert_fails(run(record), "columns")


def test_time_going_back_fails(tmp_path):
    record = make_record(tmp_path / "divide.dat", 4.88e9, 24e-9)
    lines = record.read_text().splitlines()
    lines[300], lines[301] = lines[301], lines[300]
    record.write_text("\n".join(lines) + "\n")
    assert_fails(run(record), "time goes back")


def test_repeated_last_time_point_is_read(tmp_path):
    # ngspice writes the final breakpoint twice
    record = make_record(tmp_path / "divide.dat", 4.88e9, 24e-9)
    lines = record.read_text().splitlines()
    record.write_text("\n".join(lines + [lines[-1]]) + "\n")
    assert figures(run(record))["divides"] == 1


def test_dead_input_fails(tmp_path):
    record = make_record(tmp_path / "divide.dat", 4.88e9, 24e-9)
    rows = [line.split() for line in record.read_text().splitlines()[1:]]
    text = "\n".join(f"{row[0]} 0.0 {row[2]}" for row in rows)
    record.write_text(HEADER + "\n" + text + "\n")
    assert_fails(run(record), "too few to give fin")


def test_record_columns_by_label(tmp_path):
    sys.path.insert(0, str(SCRIPT.parent))
    import divides

    record = tmp_path / "iq.dat"
    record.write_text("time a b c\n0 1 2 3\n1e-12 4 5 6\n2e-12 7 8 9\n2e-12 7 8 9\n")
    assert len(divides.read_record(record)) == 3
    time, first, second, third = divides.read_record(record, ("time", "a", "b", "c"), exact=True)
    assert list(time) == [0, 1e-12, 2e-12]
    assert list(third) == [3, 6, 9]
    with pytest.raises(divides.RecordError, match="4 columns, need time and a"):
        divides.read_record(record, ("time", "a"), exact=True)


def test_crossing_just_before_the_window_end_counts():
    # 8 ps points offset by 3 ps, and an output crossing 2 ps before the
    # window's end, between the last point inside and the first after it
    fin, step, start, periods = 5e9, 8e-12, 8e-9, 32
    stop = start + periods * 2.0 / fin
    time = np.arange(int(24e-9 / step)) * step + 3e-12
    vin = 0.2 * np.sin(2 * np.pi * fin * time)
    crossing = stop - 2e-12
    vout = 0.3 * np.sin(2 * np.pi * fin / 2 * (time - crossing))
    found = divides.measure(time, vin, vout, start, periods)
    assert found["crossings"] == periods
    assert found["divides"] == 1


def test_crossing_just_after_the_window_end_is_left_out():
    fin, step, start, periods = 5e9, 8e-12, 8e-9, 32
    stop = start + periods * 2.0 / fin
    time = np.arange(int(24e-9 / step)) * step + 3e-12
    vin = 0.2 * np.sin(2 * np.pi * fin * time)
    crossing = stop + 2e-12
    vout = 0.3 * np.sin(2 * np.pi * fin / 2 * (time - crossing))
    found = divides.measure(time, vin, vout, start, periods)
    assert found["crossings"] == periods
