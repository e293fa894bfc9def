#!/usr/bin/env python3
"""Smallest input at which the divider still divides, by bisection on vin."""

import argparse
import os
import sys

import divider_runs

sys.path.insert(0, str(divider_runs.ROOT))

from model import predict  # noqa: E402

LOW_MV = 10.0
HIGH_MV = 200.0
STEPS = 7


def bisect(decide, low, high, steps):
    """Bisection for the smallest passing value in [low, high].

    decide(value) is True when value passes. high must pass and low must
    fail; the result is the lowest passing value seen, within
    (high - low) / 2**steps of the edge."""
    _, lowest_passing, _ = predict.bisect_edge(decide, high, low, steps)
    return lowest_passing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fin", type=float, default=float(os.environ.get("SIGNOFF_FIN", 4.88e9)))
    parser.add_argument("--steps", type=int, default=STEPS)
    options = parser.parse_args(argv)

    try:
        header, netlist, folder = divider_runs.environment()
        runs = []

        def decide(vin_mv):
            name = f"vin_{vin_mv:.2f}mV"
            ok, result = divider_runs.divides_at(
                folder, name, header, netlist, {"vin": vin_mv / 1e3, "fin": options.fin})
            runs.append((vin_mv, ok))
            print(f"sensitivity: {name} divides {int(ok)} swing {result['swing_mv']:.0f} mV")
            return ok

        # no upper bound to bisect from, so no figure
        if not decide(HIGH_MV):
            print(f"sensitivity: no division at {HIGH_MV:g} mV, the edge lies above it",
                  file=sys.stderr)
            return 1
        vin_min = bisect(decide, LOW_MV, HIGH_MV, options.steps)
    except divider_runs.RunError as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1

    print(f"vin_min_mv = {vin_min:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
