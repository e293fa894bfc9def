#!/usr/bin/env python3
"""Complex loop gains of the divider from open_loop records, and the division margin.

Every record holds fb and out of the loop opened at fb, with fb driven by one
tone at an odd harmonic of fout that is locked to the VCO. A tone at harmonic
j of fout at fb gives out at harmonic k as Y = a V + b conj(V): a is the
direct path, b the conjugating one. Two records at the same harmonic and
two drive phases give both.

The loop closes with fb = out. With the tones above fout closed through the
loop (a real linear system, since they hold conjugates), fout alone sees
V1 -> p V1 + q conj(V1), and the divided mode has a steady state where
|q| = |1 - p|. The margin is |q| / |1 - p|, and the mode grows where it
exceeds 1. With fout and 3 fout and the main paths only it is
|g1| / |1 - g13 g31|. The LO phase cancels in p and in |q|.
"""

import argparse
import os
import sys

import numpy as np

import divides

HARMONICS = (1, 3, 5, 7)
POINTS_PER_PERIOD = 400

# a second harmonic at fb above this share of the drive means a broken record
STRAY_DRIVE = 0.02

# drives closer in phase than this (or 180 degrees minus it) can't split the paths
PHASE_SPLIT_DEG = 20.0


class Record:
    """Phasors of one open-loop run: the drive at fb and out at each harmonic."""

    def __init__(self, harmonic, drive, out):
        self.harmonic = harmonic
        self.drive = drive
        self.out = out

    @property
    def phase_deg(self):
        return float(np.degrees(np.angle(self.drive)))


def phasor(grid, signal, frequency):
    return 2.0 * np.mean(signal * np.exp(-2j * np.pi * frequency * grid))


def phasors(time, fb, out, fout, start, periods):
    """Record of one run, over a whole number of fout periods from start."""
    if periods < 1:
        raise divides.RecordError("the window needs at least one period")
    stop = start + periods / fout
    if start < time[0] or stop > time[-1] + 1e-15:
        raise divides.RecordError(
            f"window {start * 1e9:g} ns + {periods} periods of fout does not fit in the "
            f"record, which runs from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")

    grid = np.linspace(start, stop, periods * POINTS_PER_PERIOD, endpoint=False)
    fb_grid = np.interp(grid, time, fb)
    out_grid = np.interp(grid, time, out)
    at_fb = {k: phasor(grid, fb_grid, k * fout) for k in HARMONICS}
    harmonic = max(HARMONICS, key=lambda k: abs(at_fb[k]))
    drive = at_fb[harmonic]
    if abs(drive) == 0.0:
        raise divides.RecordError("no drive at fout, 3 fout or 5 fout in the window")
    stray = [k for k in HARMONICS if k != harmonic and abs(at_fb[k]) > STRAY_DRIVE * abs(drive)]
    if stray:
        raise divides.RecordError(
            f"fb holds more than one tone: {harmonic} fout and {stray[0]} fout")
    return Record(harmonic, drive, {k: phasor(grid, out_grid, k * fout) for k in HARMONICS})


def split(first, second):
    """Direct and conjugating gain to each out harmonic from two drives at one harmonic."""
    if first.harmonic != second.harmonic:
        raise divides.RecordError(
            f"drives at {first.harmonic} fout and {second.harmonic} fout can't be paired")
    spread = np.sin(np.angle(second.drive) - np.angle(first.drive))
    if abs(spread) < np.sin(np.radians(PHASE_SPLIT_DEG)):
        raise divides.RecordError(
            f"drives at {first.harmonic} fout are {first.phase_deg:.1f} and "
            f"{second.phase_deg:.1f} degrees, too close to split the paths")
    drives = np.array([[first.drive, np.conj(first.drive)],
                       [second.drive, np.conj(second.drive)]])
    gains = {}
    for k in HARMONICS:
        direct, conjugate = np.linalg.solve(drives, [first.out[k], second.out[k]])
        gains[first.harmonic, k] = (complex(direct), complex(conjugate))
    return gains


def gains_from(records):
    """Every gain (j, k): (direct, conjugating) from pairs of records at each harmonic."""
    by_harmonic = {}
    for record in records:
        by_harmonic.setdefault(record.harmonic, []).append(record)
    gains = {}
    for harmonic, pair in sorted(by_harmonic.items()):
        if len(pair) != 2:
            raise divides.RecordError(
                f"{len(pair)} records at {harmonic} fout, the split needs exactly two phases")
        gains.update(split(*pair))
    return gains


def named(gains):
    """The budget's gains: g1, g13, g31 and g33 (complex); missing drives raise."""
    for harmonic in (1, 3):
        if (harmonic, 1) not in gains:
            raise divides.RecordError(f"no drive at {harmonic} fout, the budget needs it")
    return {"g1": gains[1, 1][1], "g13": gains[1, 3][0],
            "g31": gains[3, 1][0], "g33": gains[3, 3][1]}


def loop_matrices(gains, harmonics):
    size = len(harmonics)
    direct = np.zeros((size, size), complex)
    conjugate = np.zeros((size, size), complex)
    for column, j in enumerate(harmonics):
        for row, k in enumerate(harmonics):
            if (j, k) not in gains:
                raise divides.RecordError(f"no drive at {j} fout, the margin needs it")
            direct[row, column], conjugate[row, column] = gains[j, k]
    return direct, conjugate


def real_map(direct, conjugate):
    """V -> A V + B conj(V) as a real matrix on (Re V1, Im V1, Re V3, Im V3, ...)."""
    size = len(direct)
    real = np.zeros((2 * size, 2 * size))
    for row in range(size):
        for column in range(size):
            a, b = direct[row, column], conjugate[row, column]
            real[2 * row:2 * row + 2, 2 * column:2 * column + 2] = [
                [a.real + b.real, -a.imag + b.imag],
                [a.imag + b.imag, a.real - b.real]]
    return real


def folded(gains, harmonics=(1, 3)):
    """(p, q): the loop seen from fout, V1 -> p V1 + q conj(V1), the other tones closed."""
    if harmonics[0] != 1:
        raise ValueError("fout must come first")
    loop = real_map(*loop_matrices(gains, harmonics))
    own, rest = loop[:2, :2], loop[2:, 2:]
    if len(rest):
        closed = np.eye(len(rest)) - rest
        if np.linalg.cond(closed) > 1e12:
            raise divides.RecordError("the loop through 3 fout and 5 fout alone is at its "
                                      "threshold, fout can't be folded")
        own = own + loop[:2, 2:] @ np.linalg.solve(closed, loop[2:, :2])
    p = complex(own[0, 0] + own[1, 1], own[1, 0] - own[0, 1]) / 2
    q = complex(own[0, 0] - own[1, 1], own[1, 0] + own[0, 1]) / 2
    return p, q


def margin(gains, harmonics=(1, 3)):
    """|q| / |1 - p| of the folded loop, which has a steady divided mode where it is 1."""
    p, q = folded(gains, harmonics)
    distance = abs(1.0 - p)
    return abs(q) / distance if distance > 0.0 else float("inf")


def two_tone_margin(g1, g13, g31):
    return abs(g1) / abs(1.0 - g13 * g31)


def read(path, fout, start, periods):
    time, fb, out = divides.read_record(path)
    return phasors(time, fb, out, fout, start, periods)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("records", nargs="*",
                        help="open_loop records (default $SIGNOFF_DIR/open_loop.dat)")
    parser.add_argument("--fout", type=float, default=None,
                        help="loop frequency, default SIGNOFF_FIN/2 or 2.44 GHz")
    parser.add_argument("--start", type=divides.seconds, default=6e-9)
    parser.add_argument("--periods", type=int, default=12)
    parser.add_argument("--tones", default="1,3,5",
                        help="harmonics of fout kept in the margin, default 1,3,5")
    options = parser.parse_args(argv)

    paths = options.records or [os.path.join(os.environ.get("SIGNOFF_DIR", "."), "open_loop.dat")]
    fout = options.fout or float(os.environ.get("SIGNOFF_FIN", 4.88e9)) / 2
    try:
        records = [read(path, fout, options.start, options.periods) for path in paths]
        if len(records) == 1:
            record = records[0]
            print(f"drive_harmonic = {record.harmonic}")
            print(f"drive_mv = {abs(record.drive) * 1e3:.4g}")
            for k in HARMONICS:
                name = "fout" if k == 1 else f"{k}fout"
                print(f"gain_{name} = {abs(record.out[k]) / abs(record.drive):.4g}")
            return 0
        gains = gains_from(records)
        budget = named(gains)
        found = margin(gains, tuple(int(k) for k in options.tones.split(",")))
    except divides.RecordError as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1

    for name, value in budget.items():
        print(f"{name}_mag = {abs(value):.4g}")
    print(f"g13_g31_deg = {np.degrees(np.angle(budget['g13'] * budget['g31'])):.4g}")
    print(f"margin = {found:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
