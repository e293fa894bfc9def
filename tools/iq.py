#!/usr/bin/env python3
"""Quadrature of the receive mode: whether I and Q divide, and the phase and amplitude of Q against I at fout."""

import argparse
import math
import os
import sys

import numpy as np

import divides

LABELS = ("time", "vin", "vout", "voutq")

# Below this fout amplitude (peak) the phase of an output means nothing.
PHASOR_FLOOR_MV = 1.0

# The window of --last ends this share of an output period before the record
# does. Its own fin must still fit, and a crossing just before the window's end
# needs a point after it.
LAST_GUARD = 0.1


class NoSwingError(divides.RecordError):
    pass


def read_record(path):
    return divides.read_record(path, LABELS, exact=True)


def last_start(time, vin, periods):
    """Start of the last periods output periods of the record."""
    half = time[0] + 0.5 * (time[-1] - time[0])
    fin = divides.input_frequency(time, vin, half, time[-1])
    return time[-1] - (periods + LAST_GUARD) * 2.0 / fin


def phasor(time, signal, frequency, start, stop):
    """Complex amplitude at frequency over [start, stop], A exp(j phi) for A cos(w t + phi).

    The signal is taken as linear between the record's own points, and each
    piece is integrated exactly against exp(-j w t)."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, signal)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([ends[0]], signal[inside], [ends[1]]))

    omega = 2.0 * np.pi * frequency
    width = np.diff(t)
    slope = np.diff(v) / width
    first = np.exp(-1j * omega * t[:-1])
    last = np.exp(-1j * omega * t[1:])
    pieces = (1j * v[:-1] * (last - first) / omega
              + slope * (1j * width * last / omega + (last - first) / omega**2))
    return 2.0 * pieces.sum() / (stop - start)


def wrap_degrees(angle):
    """angle into (-180, 180]."""
    wrapped = math.fmod(angle, 360.0)
    if wrapped <= -180.0:
        wrapped += 360.0
    elif wrapped > 180.0:
        wrapped -= 360.0
    return wrapped


def measure(time, vin, out_i, out_q, start, periods, last=False):
    """Division of both outputs and their fout phasors over one window."""
    if last:
        start = last_start(time, vin, periods)
    found_i = divides.measure(time, vin, out_i, start, periods)
    found_q = divides.measure(time, vin, out_q, start, periods)
    fin = found_i["fin"]
    stop = start + periods * 2.0 / fin
    return {
        "fin": fin, "start": start, "stop": stop,
        "divides_i": found_i["divides"], "divides_q": found_q["divides"],
        "swing_i_mv": found_i["swing_mv"], "swing_q_mv": found_q["swing_mv"],
        "phasor_i": phasor(time, out_i, fin / 2.0, start, stop),
        "phasor_q": phasor(time, out_q, fin / 2.0, start, stop),
    }


def figures(result):
    """The printed figures of a measurement; an output without fout raises NoSwingError."""
    for name in ("i", "q"):
        amplitude_mv = abs(result[f"phasor_{name}"]) * 1e3
        if not amplitude_mv >= PHASOR_FLOOR_MV:
            raise NoSwingError(f"{name.upper()} output has {amplitude_mv:.3g} mV at fout, "
                               f"no usable swing (at least {PHASOR_FLOOR_MV:g} mV)")

    # lag of Q behind I at fout
    lag = wrap_degrees(math.degrees(np.angle(result["phasor_i"]) - np.angle(result["phasor_q"])))
    error = wrap_degrees(lag - 90.0)
    ratio_db = 20.0 * math.log10(abs(result["phasor_q"]) / abs(result["phasor_i"]))
    return {
        "iq_divides": int(result["divides_i"] and result["divides_q"]),
        "divides_i": int(result["divides_i"]),
        "divides_q": int(result["divides_q"]),
        "q_lags": int(0.0 < lag < 180.0),
        "phase_error_deg": abs(error),
        "phase_error_signed_deg": error,
        "amplitude_error_db": abs(ratio_db),
        "amplitude_ratio_db": ratio_db,
        "swing_i_mv": result["swing_i_mv"],
        "swing_q_mv": result["swing_q_mv"],
    }


def receives(result):
    """Both outputs divide and Q lags I."""
    if not (result["divides_i"] and result["divides_q"]):
        return False
    return bool(figures(result)["q_lags"])


def text(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    if name.startswith("swing"):
        return f"{name} = {value:.4g}"
    # fixed decimals, so that a small error is not printed as a bare exponent
    return f"{name} = {round(value, 4) + 0.0:.4f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?",
                        help="wrdata file of time, vin, vout, voutq (default $SIGNOFF_DIR/iq.dat)")
    window = parser.add_mutually_exclusive_group()
    window.add_argument("--start", type=divides.seconds, default=divides.WINDOW_START,
                        help="window start, seconds with an optional suffix (default 8n)")
    window.add_argument("--last", action="store_true",
                        help="take the window as the last output periods of the record")
    parser.add_argument("--periods", type=int, default=divides.WINDOW_PERIODS,
                        help="output periods in the window (default 32)")
    options = parser.parse_args(argv)

    path = options.record
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("iq: no record given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "iq.dat")
    if options.periods < 2:
        print("iq: --periods must be at least 2", file=sys.stderr)
        return 2

    try:
        time, vin, out_i, out_q = read_record(path)
        result = measure(time, vin, out_i, out_q, options.start, options.periods, options.last)
        found = figures(result)
    except divides.RecordError as error:
        print(f"iq: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(text(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
