#!/usr/bin/env python3
"""Open-loop gain of the divider loop from an open_loop record: out at fout and 3 fout against fb at fout."""

import argparse
import os
import sys

import numpy as np

import divides


def phasor(time, signal, frequency):
    return 2.0 * np.mean(signal * np.exp(-2j * np.pi * frequency * time))


def measure(time, drive, out, fout, start, periods):
    stop = start + periods / fout
    if stop > time[-1] + 1e-15:
        raise divides.RecordError(f"window {start * 1e9:g} ns + {periods} periods does not fit "
                                  f"in the record, which ends at {time[-1] * 1e9:.3f} ns")
    grid = np.linspace(start, stop, periods * 200, endpoint=False)
    drive_grid = np.interp(grid, time, drive)
    out_grid = np.interp(grid, time, out)
    reference = phasor(grid, drive_grid, fout)
    if abs(reference) == 0.0:
        raise divides.RecordError("no drive at fout in the window")
    first = phasor(grid, out_grid, fout)
    third = phasor(grid, out_grid, 3 * fout)
    return {"gain_fout": abs(first) / abs(reference),
            "gain_3fout": abs(third) / abs(reference),
            "drive_mv": abs(reference) * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?")
    parser.add_argument("--fout", type=float, default=None,
                        help="loop frequency, default SIGNOFF_FIN/2 or 2.44 GHz")
    parser.add_argument("--start", type=float, default=6e-9)
    parser.add_argument("--periods", type=int, default=12)
    options = parser.parse_args(argv)

    path = options.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "open_loop.dat")
    fout = options.fout or float(os.environ.get("SIGNOFF_FIN", 4.88e9)) / 2
    try:
        time, drive, out = divides.read_record(path)
        result = measure(time, drive, out, fout, options.start, options.periods)
    except divides.RecordError as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1
    print(f"gain_fout = {result['gain_fout']:.4g}")
    print(f"gain_3fout = {result['gain_3fout']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
