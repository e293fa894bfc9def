"""Tests of the loop-gain model's arithmetic (model/), with stand-ins for the simulator."""

import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import divides  # noqa: E402
import loop_gain  # noqa: E402
from model import blocks, loop, predict  # noqa: E402

FOUT = 2.44e9


def polar(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


def main_paths(g1, g13, g31, g33=0j):
    gains = {key: (0j, 0j) for key in [(1, 1), (1, 3), (3, 1), (3, 3)]}
    gains[1, 1] = (0j, g1)
    gains[1, 3] = (g13, 0j)
    gains[3, 1] = (g31, 0j)
    gains[3, 3] = (0j, g33)
    return gains


# margins

@pytest.mark.parametrize("g1, g13, g31, expected", [
    (2.0, 0.25, 2.0, 4.0),                       # 2 / |1 - 0.5|
    (2.0, -0.25, 2.0, 2.0 / 1.5),                # the round trip's sign counts
    (1.0, 0.0, 3.0, 1.0),                        # no 3 fout path: |g1| alone
    (polar(1.5, 60), polar(0.5, 40), polar(1.0, 50), 1.5 / abs(1 - polar(0.5, 90))),
])
def test_known_loop_gives_known_margin(g1, g13, g31, expected):
    assert loop.margin(main_paths(g1, g13, g31)) == pytest.approx(expected, rel=1e-9)
    assert loop.two_tone_margin(g1, g13, g31) == pytest.approx(expected, rel=1e-9)


def test_margin_ignores_the_phase_of_g1():
    first = loop.margin(main_paths(polar(1.3, 0), 0.2, 1.5))
    turned = loop.margin(main_paths(polar(1.3, 135), 0.2, 1.5))
    assert turned == pytest.approx(first, rel=1e-9)


def test_missing_path_fails():
    gains = main_paths(2.0, 0.25, 2.0)
    del gains[3, 1]
    with pytest.raises(loop.LoopError, match="no drive at 3 fout"):
        loop.margin(gains)


# growth needed by the divide bench

def test_required_growth():
    assert loop.required_growth(1e-3, 0.1, 7e-9) == pytest.approx(math.log(100) / 7e-9)
    assert loop.required_growth(2e-3, 0.1, 7e-9) == pytest.approx(math.log(50) / 7e-9)
    assert loop.required_growth(0.2, 0.1, 7e-9) == 0.0


@pytest.mark.parametrize("seed, target, allowed", [(0.0, 0.1, 7e-9), (1e-3, 0.1, 0.0),
                                                   (-1e-3, 0.1, 7e-9)])
def test_required_growth_needs_positive_figures(seed, target, allowed):
    with pytest.raises(loop.LoopError):
        loop.required_growth(seed, target, allowed)


def test_divide_bench_read_from_its_decks():
    bench = blocks.divide_bench()
    assert bench["seed_time"] == pytest.approx(0.5e-9)
    assert bench["seed_length"] == pytest.approx(1e-9)
    assert bench["seed_current"] == pytest.approx(20e-6)
    assert bench["window_start"] == pytest.approx(8e-9)
    assert bench["target_pp"] == pytest.approx(0.1)


def test_divide_bench_without_seed_time_fails(tmp_path):
    drive = tmp_path / "drive.spice"
    drive.write_text("* no seed here\n.param vin = 0.2\n")
    with pytest.raises(blocks.BlockError, match="no seed_time"):
        blocks.divide_bench(drive_deck=drive)


def test_garbled_seed_wave_fails(tmp_path):
    seed = tmp_path / "seed.spice"
    seed.write_text("VSEEDWAVE seed_wave 0 pwl(\n+ zero one\n+ ) td={seed_time}\n")
    with pytest.raises(blocks.BlockError, match="no seed wave"):
        blocks.divide_bench(seed_deck=seed)


# phasors of growing tones

def growing_record(gains, harmonic, phase_deg, growth, length=8e-9, start=3e-9):
    time = np.linspace(0.0, length, 16001)
    envelope = np.exp(growth * (time - start))
    drive = polar(0.01, phase_deg)
    fb = np.real(drive * envelope * np.exp(2j * np.pi * harmonic * FOUT * time))
    out = 0.004 + 0.03 * np.cos(2 * np.pi * 2 * FOUT * time + 0.3)
    for (j, k), (direct, conjugate) in gains.items():
        if j == harmonic:
            tone = direct * drive + conjugate * np.conj(drive)
            out = out + np.real(tone * envelope * np.exp(2j * np.pi * k * FOUT * time))
    return time, fb, out


GAINS = {(1, 1): (polar(0.05, 10), polar(1.7, 35)), (1, 3): (polar(0.5, -80), 0j),
         (3, 1): (polar(2.0, -140), 0j), (3, 3): (0j, polar(0.2, 20))}


@pytest.mark.parametrize("growth", [0.4e9, 0.9e9])
def test_growing_tones_give_their_gains(growth):
    records = [loop_gain.phasors(*growing_record(GAINS, k, phase, growth), FOUT, 3e-9, 8,
                                 growth)
               for k in (1, 3) for phase in (0.0, 90.0)]
    found = loop_gain.gains_from(records)
    for key, (direct, conjugate) in GAINS.items():
        assert abs(found[key][0] - direct) < 1e-3, key
        assert abs(found[key][1] - conjugate) < 1e-3, key


@pytest.mark.parametrize("taken", [0.0, 0.9e9])
def test_growth_taken_wrong_is_not_a_pass(taken):
    # either fb no longer fits one growing tone, or the gains come out wrong
    try:
        records = [loop_gain.phasors(*growing_record(GAINS, k, phase, 0.45e9), FOUT, 3e-9, 8,
                                     taken)
                   for k in (1, 3) for phase in (0.0, 90.0)]
        found = loop_gain.gains_from(records)
    except divides.RecordError as error:
        assert "more than one tone" in str(error)
        return
    assert abs(found[1, 1][1] - GAINS[1, 1][1]) > 0.05 or \
        abs(found[3, 1][0] - GAINS[3, 1][0]) > 0.05


def test_seed_amplitude_takes_the_largest_period():
    time = np.linspace(0.0, 2e-9, 4001)
    out = 0.001 * np.cos(2 * np.pi * FOUT * time) * (time > 1e-9)
    assert blocks.seed_amplitude(time, out, FOUT, 1.5e-9) == pytest.approx(0.002, rel=0.01)


def test_seed_window_outside_the_record_fails():
    time = np.linspace(0.2e-9, 2e-9, 101)
    with pytest.raises(blocks.BlockError, match="not in the record"):
        blocks.seed_amplitude(time, np.zeros_like(time), FOUT, 1.5e-9)


def test_garbled_block_record_fails(tmp_path):
    record = tmp_path / "open_loop.dat"
    record.write_text("time fb_diff out_diff\n0 0 0\n1e-12 nan 0\n")
    with pytest.raises(divides.RecordError):
        loop_gain.read(record, FOUT, 3e-9, 8, 0.5e9)
    with pytest.raises(divides.RecordError):
        loop_gain.read(tmp_path / "missing.dat", FOUT, 3e-9, 8, 0.5e9)


# band edges and sensitivity

def falling(edge, scale=0.5e9):
    """Margin that falls through 1 at edge as fin rises."""
    return lambda fin: math.exp((edge - fin) / scale)


def test_upper_edge_found():
    tried = []

    def margin_at(fin):
        tried.append(fin)
        return falling(7.8e9)(fin)

    edge, inside, outside = predict.band_edge(margin_at, 5.06e9,
                                              [6e9, 7e9, 8e9, 9e9, 10e9, 11e9], workers=2)
    assert edge == pytest.approx(7.8e9, rel=1e-6)
    assert inside[1] >= 1.0 > outside[1]
    assert 10e9 not in tried


def test_lower_edge_found_going_down():
    edge, *_ = predict.band_edge(lambda fin: math.exp((fin - 3.1e9) / 0.4e9), 4.7e9,
                                 [4.0e9, 3.4e9, 2.8e9, 2.2e9])
    assert edge == pytest.approx(3.1e9, rel=1e-6)


@pytest.mark.parametrize("edge", [6.5e9, 7.5e9])
def test_edge_in_either_point_of_a_batch(edge):
    # the batch (6, 7) GHz holds the edge in its first or its second point
    curved = lambda fin: math.exp((edge - fin) / 0.5e9) ** 1.5  # noqa: E731
    found, inside, outside = predict.band_edge(curved, 5.06e9, [6e9, 7e9, 8e9, 9e9], workers=2)
    assert abs(outside[0] - inside[0]) <= predict.TOLERANCE * found or \
        found == pytest.approx(edge, rel=1e-3)
    assert found == pytest.approx(edge, rel=5e-3)


def test_no_edge_in_range_fails():
    with pytest.raises(loop.LoopError, match="further out"):
        predict.band_edge(falling(20e9), 5.06e9, [6e9, 7e9])


def test_no_division_inside_fails():
    with pytest.raises(loop.LoopError, match="does not divide"):
        predict.band_edge(falling(4e9), 5.06e9, [6e9, 7e9])


@pytest.mark.parametrize("edge", [0.035, 0.07, 0.2])
def test_sensitivity_found_on_log_drive(edge):
    # margin proportional to the drive, exactly 1 at the edge, below and above the start
    vin_min, inside, outside = predict.sensitivity(lambda vin: vin / edge)
    assert vin_min == pytest.approx(edge, rel=1e-6)
    assert inside[0] >= edge >= outside[0]


def test_sensitivity_outside_the_search_fails():
    with pytest.raises(loop.LoopError, match="lies below"):
        predict.sensitivity(lambda vin: vin / 0.01)
    with pytest.raises(loop.LoopError, match="lies above"):
        predict.sensitivity(lambda vin: vin / 0.6)


@pytest.mark.parametrize("edge", [6.1e9, 8.3e9])
def test_bisection_of_the_transistors(edge):
    found, inside, outside = predict.bisect_edge(lambda fin: fin < edge, 5.06e9, 9e9, 5)
    assert inside < edge <= outside
    assert outside - inside == pytest.approx((9e9 - 5.06e9) / 32)
    assert abs(found - edge) <= (9e9 - 5.06e9) / 64


# the command

def test_command_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    for command in ("band", "point", "curve"):
        done = subprocess.run([sys.executable, "-m", "model", command], capture_output=True,
                              text=True, env=environment, cwd=tmp_path)
        assert done.returncode != 0, command
        assert "=" not in done.stdout


# the sensitivity curve

class LinearCorner:
    """A loop whose margin grows as the drive, dividing only below top_fin."""

    def __init__(self, top_fin):
        self.top_fin = top_fin

    def point(self, fin, vin):
        return {"margin": vin / 0.05 if fin < self.top_fin else 0.1}


def test_curve_marks_frequencies_above_the_band(monkeypatch, capsys):
    import model.__main__ as command
    monkeypatch.delenv("SIGNOFF_FIN", raising=False)
    monkeypatch.setattr(command, "corner_runs", lambda runs: LinearCorner(6.5e9))
    curve = dict(command.command_curve(None)["curve"])
    assert curve[7.0e9] is None
    assert curve[6.2e9] == pytest.approx(0.05, rel=0.02)
    assert curve[3.6e9] == pytest.approx(0.05, rel=0.02)
    assert "vin_min_mv_7000mhz" not in capsys.readouterr().out


def test_curve_with_no_division_fails(monkeypatch):
    import model.__main__ as command
    monkeypatch.delenv("SIGNOFF_FIN", raising=False)
    monkeypatch.setattr(command, "corner_runs", lambda runs: LinearCorner(1e9))
    with pytest.raises(loop.LoopError):
        command.command_curve(None)
