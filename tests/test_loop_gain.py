"""Tests of tools/loop_gain.py on records made here with numpy."""

import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))

import divides  # noqa: E402
import loop_gain  # noqa: E402

FOUT = 2.35e9
START = 6e-9
PERIODS = 12


def polar(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


# (drive harmonic, out harmonic): (direct, conjugating), main paths and small strays
GAINS = {
    (1, 1): (polar(0.05, 20), polar(1.8, 40)),
    (1, 3): (polar(0.6, -100), polar(0.02, 10)),
    (1, 5): (0j, polar(0.03, 70)),
    (3, 1): (polar(2.2, -150), 0j),
    (3, 3): (polar(0.01, 0), polar(0.4, 30)),
    (3, 5): (polar(0.25, -160), 0j),
    (5, 1): (0j, polar(0.3, -110)),
    (5, 3): (polar(0.75, 105), 0j),
    (5, 5): (0j, polar(0.01, -100)),
}


def time_axis(length, seed):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5e-12, 3e-12, 10000))))
    return time[time <= length]


def tone(time, phasor, harmonic):
    return np.real(phasor * np.exp(2j * np.pi * harmonic * FOUT * time))


def record(gains, harmonic, phase_deg, amplitude=0.01, length=12e-9, seed=3):
    """fb and out of the opened loop, with a decaying start and a stray tone at fin."""
    time = time_axis(length, seed)
    drive = polar(amplitude, phase_deg)
    fb = tone(time, drive, harmonic)
    out = 0.02 * np.exp(-time / 0.5e-9) * np.cos(2 * np.pi * 0.7e9 * time)
    out += tone(time, 0.03, 2)
    for (j, k), (direct, conjugate) in gains.items():
        if j == harmonic:
            out += tone(time, direct * drive + conjugate * np.conj(drive), k)
    return time, fb, out


def records(gains, phases=(0.0, 90.0), harmonics=(1, 3, 5)):
    return [loop_gain.phasors(*record(gains, h, phase), FOUT, START, PERIODS)
            for h in harmonics for phase in phases]


def test_known_gains_recovered():
    found = loop_gain.gains_from(records(GAINS))
    for key, (direct, conjugate) in GAINS.items():
        assert abs(found[key][0] - direct) < 2e-3, key
        assert abs(found[key][1] - conjugate) < 2e-3, key
    named = loop_gain.named(found)
    assert named["g1"] == pytest.approx(polar(1.8, 40), abs=2e-3)
    assert named["g13"] == pytest.approx(polar(0.6, -100), abs=2e-3)
    assert named["g31"] == pytest.approx(polar(2.2, -150), abs=2e-3)
    assert named["g33"] == pytest.approx(polar(0.4, 30), abs=2e-3)


def test_a_sign_is_kept():
    flipped = dict(GAINS)
    flipped[3, 1] = (-GAINS[3, 1][0], 0j)
    found = loop_gain.gains_from(records(flipped))
    assert found[3, 1][0] == pytest.approx(-GAINS[3, 1][0], abs=2e-3)
    assert found[3, 1][0] != pytest.approx(GAINS[3, 1][0], abs=0.5)


@pytest.mark.parametrize("phases", [(15.0, 70.0), (70.0, 15.0), (-120.0, 160.0)])
def test_unequal_phases_in_either_order(phases):
    found = loop_gain.gains_from(records(GAINS, phases))
    for key, (direct, conjugate) in GAINS.items():
        assert abs(found[key][0] - direct) < 2e-3, key
        assert abs(found[key][1] - conjugate) < 2e-3, key


def test_phases_too_close_fail():
    with pytest.raises(divides.RecordError, match="too close"):
        loop_gain.gains_from(records(GAINS, (30.0, 35.0)))
    with pytest.raises(divides.RecordError, match="too close"):
        loop_gain.gains_from(records(GAINS, (30.0, 210.0)))


def test_one_phase_only_fails():
    with pytest.raises(divides.RecordError, match="exactly two phases"):
        loop_gain.gains_from(records(GAINS, (0.0,)))


def test_missing_drive_at_3fout_fails():
    found = loop_gain.gains_from(records(GAINS, harmonics=(1,)))
    with pytest.raises(divides.RecordError, match="no drive at 3 fout"):
        loop_gain.named(found)
    with pytest.raises(loop_gain.LoopError, match="no drive at 3 fout"):
        loop_gain.margin(found, (1, 3))


def main_paths(g1, g13, g31):
    gains = {key: (0j, 0j) for key in [(1, 1), (1, 3), (3, 1), (3, 3)]}
    gains[1, 1] = (0j, g1)
    gains[1, 3] = (g13, 0j)
    gains[3, 1] = (g31, 0j)
    return gains


@pytest.mark.parametrize("g1, g13, g31, expected", [
    (2.0, 0.5, 1.0, 4.0),                        # 2 / |1 - 0.5|
    (2.0, -0.5, 1.0, 2.0 / 1.5),                 # sign of the round trip
    (polar(1.2, 77), polar(0.8, 50), polar(3.0, 58), 1.2 / abs(1 - polar(2.4, 108))),
])
def test_margin_of_main_paths(g1, g13, g31, expected):
    gains = main_paths(g1, g13, g31)
    assert loop_gain.margin(gains, (1, 3)) == pytest.approx(expected, rel=1e-9)
    assert loop_gain.two_tone_margin(g1, g13, g31) == pytest.approx(expected, rel=1e-9)


def into_fout_scaled(gains, scale):
    return {(j, k): (scale * a, scale * b) if k == 1 else (a, b)
            for (j, k), (a, b) in gains.items()}


def test_margin_of_one_is_a_steady_state_of_three_tones():
    # scale every path into fout until the margin is 1
    low, high = 0.01, 10.0
    for _ in range(80):
        middle = math.sqrt(low * high)
        if loop_gain.margin(into_fout_scaled(GAINS, middle), (1, 3, 5)) < 1.0:
            low = middle
        else:
            high = middle
    tones = (1, 3, 5)

    # the closed loop I - K, on (Re V, Im V), is singular there and nowhere near
    def smallest_singular(scale):
        loop = loop_gain.real_map(*loop_gain.loop_matrices(into_fout_scaled(GAINS, scale), tones))
        return np.linalg.svd(np.eye(6) - loop, compute_uv=False)[-1]

    assert smallest_singular(low) < 1e-9
    assert smallest_singular(1.1 * low) > 1e-3
    assert smallest_singular(low / 1.1) > 1e-3


def test_fifth_harmonic_moves_the_margin():
    assert loop_gain.margin(GAINS, (1, 3, 5)) != pytest.approx(
        loop_gain.margin(GAINS, (1, 3)), rel=0.01)


def lo_paths(lo_phase):
    """Gains of a mixer loop whose LO harmonics carry the VCO's phase."""
    first = cmath.exp(1j * lo_phase)
    third = cmath.exp(3j * lo_phase)
    return {
        (1, 1): (0j, polar(1.9, 30) * first),
        (1, 3): (polar(0.8, -60) * first, 0j),
        (1, 5): (0j, polar(0.05, 10) * third),
        (3, 1): (polar(2.5, 150) * np.conj(first), 0j),
        (3, 3): (0j, polar(0.35, -40) * third),
        (3, 5): (polar(0.3, 20) * first, 0j),
        (5, 1): (0j, polar(0.2, 80) * third),
        (5, 3): (polar(0.7, -90) * np.conj(first), 0j),
        (5, 5): (0j, 0j),
    }


def test_quarter_period_delay_of_the_vco_moves_no_margin():
    # a delay of a quarter of the VCO period turns the LO's fundamental by -90 degrees
    before = loop_gain.gains_from(records(lo_paths(0.0)))
    after = loop_gain.gains_from(records(lo_paths(-math.pi / 2)))
    for tones in [(1, 3), (1, 3, 5)]:
        assert loop_gain.margin(after, tones) == pytest.approx(
            loop_gain.margin(before, tones), rel=1e-3)
    assert loop_gain.margin(before, (1, 3, 5)) == pytest.approx(
        loop_gain.margin(lo_paths(0.0), (1, 3, 5)), rel=1e-3)

    # the product g1 g13 carries the LO phase twice and flips its sign
    wrong_before = before[1, 1][1] * before[1, 3][0]
    wrong_after = after[1, 1][1] * after[1, 3][0]
    assert wrong_after == pytest.approx(-wrong_before, abs=0.01)
    assert before[3, 1][0] * before[1, 3][0] == pytest.approx(
        after[3, 1][0] * after[1, 3][0], abs=0.01)


def test_single_drive_gains():
    found = loop_gain.phasors(*record(GAINS, 1, 30.0), FOUT, START, PERIODS)
    assert found.harmonic == 1
    assert abs(found.drive) == pytest.approx(0.01, rel=1e-3)
    assert found.phase_deg == pytest.approx(30.0, abs=0.1)
    expected = GAINS[1, 3][0] * found.drive + GAINS[1, 3][1] * np.conj(found.drive)
    assert abs(found.out[3]) == pytest.approx(abs(expected), rel=0.01)


def test_window_too_long_fails():
    with pytest.raises(divides.RecordError, match="does not fit"):
        loop_gain.phasors(*record(GAINS, 1, 0.0, length=8e-9), FOUT, START, PERIODS)


def test_no_drive_fails():
    time, fb, out = record(GAINS, 1, 0.0)
    with pytest.raises(divides.RecordError, match="no drive"):
        loop_gain.phasors(time, 0.0 * fb, out, FOUT, START, PERIODS)


def test_two_tones_at_fb_fail():
    time, fb, out = record(GAINS, 1, 0.0)
    fb = fb + tone(time, 0.002, 3)
    with pytest.raises(divides.RecordError, match="more than one tone"):
        loop_gain.phasors(time, fb, out, FOUT, START, PERIODS)


def write(path, time, fb, out):
    lines = [" time fb_diff out_diff"]
    lines += [f" {t:.10e} {a:.10e} {b:.10e}" for t, a, b in zip(time, fb, out)]
    path.write_text("\n".join(lines) + "\n")


def run_tool(*arguments):
    return subprocess.run([sys.executable, str(TOOLS / "loop_gain.py"), "--fout", str(FOUT),
                           *map(str, arguments)], capture_output=True, text=True)


def test_tool_prints_margin(tmp_path):
    paths = []
    for harmonic in (1, 3):
        for phase in (0.0, 90.0):
            path = tmp_path / f"h{harmonic}_p{phase:.0f}.dat"
            write(path, *record(main_paths(2.0, 0.5, 1.0), harmonic, phase))
            paths.append(path)
    done = run_tool("--tones", "1,3", *paths)
    assert done.returncode == 0, done.stderr
    assert "margin = 4" in done.stdout
    assert "g1_mag = 2" in done.stdout


def test_missing_record_fails(tmp_path):
    done = run_tool(tmp_path / "open_loop.dat")
    assert done.returncode != 0
    assert "gain_fout" not in done.stdout


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "open_loop.dat"
    write(path, *record(GAINS, 1, 0.0))
    lines = path.read_text().splitlines()
    lines[500] = " 1.2e-09 0.0031 nonsense"
    path.write_text("\n".join(lines) + "\n")
    done = run_tool(path)
    assert done.returncode != 0
    assert "does not parse" in done.stderr
    assert "gain_fout" not in done.stdout


def test_missing_pair_fails(tmp_path):
    paths = []
    for harmonic, phase in [(1, 0.0), (1, 90.0), (3, 0.0)]:
        path = tmp_path / f"h{harmonic}_p{phase:.0f}.dat"
        write(path, *record(GAINS, harmonic, phase))
        paths.append(path)
    done = run_tool("--tones", "1,3", *paths)
    assert done.returncode != 0
    assert "margin" not in done.stdout
