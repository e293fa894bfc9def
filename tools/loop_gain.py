#!/usr/bin/env python3
"""Complex loop gains of the divider from open_loop records.

Every record holds fb and out of the loop opened at fb, with fb driven by one
tone at an odd harmonic of fout that is locked to the VCO. A tone at harmonic
j of fout at fb gives out at harmonic k as Y = a V + b conj(V): a is the
direct path, b the conjugating one. Two records at the same harmonic and
two drive phases give both. model/loop.py closes the loop on them.
"""

import argparse
import os
import pathlib
import sys

import numpy as np

import divides

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model.loop import (LoopError, folded, loop_matrices, margin, real_map,  # noqa: E402,F401
                        two_tone_margin)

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


def growing_phasors(grid, signal, fout, growth):
    """Phasors at the odd harmonics of fout of tones that grow as exp(growth (t - grid[0])).

    A least-squares fit, because the growing tones are not orthogonal to the
    steady ones (the offset and the LO's feedthrough at even harmonics)."""
    envelope = np.exp(growth * (grid - grid[0]))
    columns = [np.ones_like(grid)]
    for k in range(1, max(HARMONICS) + 1):
        turn = 2j * np.pi * k * fout * grid
        scale = envelope if k in HARMONICS else 1.0
        columns += [scale * np.cos(turn.imag), scale * np.sin(turn.imag)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), signal, rcond=None)
    found = {}
    for k in HARMONICS:
        cosine, sine = solution[2 * k - 1], solution[2 * k]
        found[k] = complex(cosine, -sine)
    return found


def phasors(time, fb, out, fout, start, periods, growth=0.0):
    """Record of one run, over a whole number of fout periods from start.

    With growth, the tones grow as exp(growth t) and the phasors are taken at
    the start of the window."""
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
    if growth:
        at_fb = growing_phasors(grid, fb_grid, fout, growth)
        at_out = growing_phasors(grid, out_grid, fout, growth)
    else:
        at_fb = {k: phasor(grid, fb_grid, k * fout) for k in HARMONICS}
        at_out = {k: phasor(grid, out_grid, k * fout) for k in HARMONICS}
    harmonic = max(HARMONICS, key=lambda k: abs(at_fb[k]))
    drive = at_fb[harmonic]
    if abs(drive) == 0.0:
        raise divides.RecordError("no drive at fout, 3 fout or 5 fout in the window")
    stray = [k for k in HARMONICS if k != harmonic and abs(at_fb[k]) > STRAY_DRIVE * abs(drive)]
    if stray:
        raise divides.RecordError(
            f"fb holds more than one tone: {harmonic} fout and {stray[0]} fout")
    return Record(harmonic, drive, at_out)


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


def read(path, fout, start, periods, growth=0.0):
    time, fb, out = divides.read_record(path)
    return phasors(time, fb, out, fout, start, periods, growth)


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
    except (divides.RecordError, LoopError) as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1

    for name, value in budget.items():
        print(f"{name}_mag = {abs(value):.4g}")
    print(f"g13_g31_deg = {np.degrees(np.angle(budget['g13'] * budget['g31'])):.4g}")
    print(f"margin = {found:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
