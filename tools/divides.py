#!/usr/bin/env python3
"""Decide from a divider bench's record whether the run divides by two."""

import argparse
import math
import os
import sys

import numpy as np

PERIOD_LIMIT_PCT = 1.0
DRIFT_LIMIT_PCT = 2.0
SWING_LIMIT_MV = 100.0

# window of the divide bench
WINDOW_START = 8e-9
WINDOW_PERIODS = 32

# Crossings are taken only after the signal has been this share of its
# peak-to-peak below the level, so ripple near the level is not counted twice.
HYSTERESIS = 0.1

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class RecordError(Exception):
    pass


def seconds(text):
    text = text.strip().lower().removesuffix("s")
    scale = 1.0
    if text and text[-1] in SUFFIXES:
        scale = SUFFIXES[text[-1]]
        text = text[:-1]
    try:
        value = float(text) * scale
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a time: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a time: {text!r}")
    return value


def read_record(path, labels=("time", "vin", "vout"), exact=False):
    """Columns of a wrdata record, one array per label.

    Extra columns are ignored unless exact is set."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None

    rows = []
    width = None
    names = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            # the first line holds the vector names
            if number == 1:
                names = fields
                continue
            raise RecordError(f"{path}:{number}: line does not parse") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: value is not finite")
        if width is None:
            width = len(values)
            if width < len(labels) or (exact and width != len(labels)):
                raise RecordError(f"{path}:{number}: {width} columns, need "
                                  f"{', '.join(labels[:-1])} and {labels[-1]}")
        elif len(values) != width:
            raise RecordError(f"{path}:{number}: {len(values)} columns, expected {width}")
        rows.append(values)

    if not rows:
        raise RecordError(f"{path}: no data")
    if names is not None and len(names) != width:
        raise RecordError(f"{path}:1: {len(names)} names for {width} columns")
    if len(rows) < 3:
        raise RecordError(f"{path}: only {len(rows)} rows")

    data = np.asarray(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 2
        raise RecordError(f"{path}: time goes back at data row {row}")

    # ngspice writes a breakpoint, such as the last time point, twice
    keep = np.concatenate(([True], steps > 0))
    data = data[keep]
    if len(data) < 3:
        raise RecordError(f"{path}: only {len(data)} distinct time points")
    return tuple(data[:, column] for column in range(len(labels)))


def rising_crossings(time, signal, level, hysteresis):
    """Interpolated times at which signal rises through level, each one armed
    by a dip below level - hysteresis."""
    below = signal < level
    armed = False
    found = []
    for index in range(len(signal) - 1):
        if signal[index] < level - hysteresis:
            armed = True
        if armed and below[index] and not below[index + 1]:
            fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
            found.append(time[index] + fraction * (time[index + 1] - time[index]))
            armed = False
    return np.asarray(found)


def input_frequency(time, vin, start, stop):
    inside = (time >= start) & (time <= stop)
    swing = np.ptp(vin[inside]) if np.any(inside) else 0.0
    crossings = rising_crossings(time[inside], vin[inside], 0.0, HYSTERESIS * swing)
    if len(crossings) < 3:
        raise RecordError(f"input has {len(crossings)} rising zero crossings after "
                          f"{start * 1e9:g} ns, too few to give fin")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def measure(time, vin, vout, start, periods):
    if time[0] > start:
        raise RecordError(f"window does not fit, the record starts at {time[0] * 1e9:g} ns")

    # fin over the rest of the record, then over the window itself
    fin = input_frequency(time, vin, start, time[-1])
    for _ in range(2):
        stop = start + periods * 2.0 / fin
        if stop > time[-1]:
            raise RecordError(f"window {start * 1e9:g} ns + {periods} x 2/fin does not fit, it "
                              f"ends at {stop * 1e9:.3f} ns and the record at "
                              f"{time[-1] * 1e9:.3f} ns")
        fin = input_frequency(time, vin, start, stop)
    stop = start + periods * 2.0 / fin
    if stop > time[-1]:
        raise RecordError(f"window does not fit, it ends at {stop * 1e9:.3f} ns and the record "
                          f"at {time[-1] * 1e9:.3f} ns")

    target = 2.0 / fin
    inside = (time >= start) & (time <= stop)
    swing = float(np.ptp(vout[inside]))
    level = float(np.mean(vout[inside]))

    # Search from one period early so that a crossing just after the start is
    # already armed, and on past the stop so that a crossing between the last
    # point inside and the first point after is still found.
    searched = (time >= start - target) & (time <= stop + target)
    crossings = rising_crossings(time[searched], vout[searched], level, HYSTERESIS * swing)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]

    result = {"fin": fin, "swing_mv": swing * 1e3, "crossings": len(crossings)}
    if len(crossings) < 2:
        result["divides"] = 0
        return result

    errors = np.abs(np.diff(crossings) - target) / target * 100.0
    residual = crossings - np.arange(len(crossings)) * target
    result["period_error_pct"] = float(errors.max())
    result["phase_drift_pct"] = float(np.ptp(residual) / target * 100.0)

    # the output must keep its periods all through the window
    complete = len(crossings) - 1 >= periods - 1
    result["divides"] = int(
        complete
        and result["period_error_pct"] <= PERIOD_LIMIT_PCT
        and result["phase_drift_pct"] < DRIFT_LIMIT_PCT
        and result["swing_mv"] > SWING_LIMIT_MV
    )
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?",
                        help="wrdata file of time, vin, vout (default $SIGNOFF_DIR/divide.dat)")
    parser.add_argument("--start", type=seconds, default=WINDOW_START,
                        help="window start, seconds with an optional suffix (default 8n)")
    parser.add_argument("--periods", type=int, default=WINDOW_PERIODS,
                        help="output periods in the window (default 32)")
    options = parser.parse_args(argv)

    path = options.record
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("divides: no record given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "divide.dat")
    if options.periods < 2:
        print("divides: --periods must be at least 2", file=sys.stderr)
        return 2

    try:
        time, vin, vout = read_record(path)
        result = measure(time, vin, vout, options.start, options.periods)
    except RecordError as error:
        print(f"divides: {error}", file=sys.stderr)
        return 1

    print(f"divides = {result['divides']}")
    if "period_error_pct" in result:
        print(f"period_error_pct = {result['period_error_pct']:.4g}")
        print(f"phase_drift_pct = {result['phase_drift_pct']:.4g}")
    else:
        print(f"divides: {result['crossings']} output crossings in the window, no period")
    print(f"swing_mv = {result['swing_mv']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
