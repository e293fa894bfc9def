#!/usr/bin/env python3
"""Lock map of the closed loop: divides or not over fin and drive, at one corner's recorded code.

Run through signoff (command bench "map"), for example
signoff sim signoff/rivdiv.toml map --corner tt --samples 0 --out build/map/tt.
"""

import argparse
import concurrent.futures
import csv
import os
import pathlib
import re
import subprocess
import sys

import divider_runs
import divides
import trim

ROOT = divider_runs.ROOT
FINS = [round(4.4e9 + step * 0.1e9, -6) for step in range(11)]
DRIVES = [0.06, 0.09, 0.12, 0.2, 0.3]
JOBS = 3
FIELDS = ["fin_ghz", "vin_mv", "divides", "swing_mv", "period_error_pct", "phase_drift_pct", "run"]

# the stop time of benches/divide.spice
RECORD_END = 24e-9


class MapError(Exception):
    pass


def values(text):
    try:
        found = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text!r}") from None
    if not found:
        raise argparse.ArgumentTypeError("empty list")
    return found


def run_name(fin, vin):
    return f"fin{fin / 1e9:.2f}GHz_vin{vin * 1e3:.4g}mV"


def judge(record):
    """Result of one record, judged as the divide row's post script judges it."""
    try:
        time, vin, vout = divides.read_record(record)
        if time[-1] < RECORD_END - 1e-12:
            raise divides.RecordError(f"record ends at {time[-1] * 1e9:.3f} ns, "
                                      f"the bench runs to {RECORD_END * 1e9:g} ns")
        return divides.measure(time, vin, vout, 8e-9, 32)
    except divides.RecordError as error:
        raise MapError(f"{record}: {error}") from None


def simulate_point(folder, header, netlist, fin, vin):
    name = run_name(fin, vin)
    try:
        record = divider_runs.simulate(folder, name, header, netlist, {"fin": fin, "vin": vin})
    except divider_runs.RunError as error:
        raise MapError(str(error)) from None
    result = judge(record)
    return {
        "fin_ghz": fin / 1e9,
        "vin_mv": vin * 1e3,
        "divides": int(result["divides"]),
        "swing_mv": result["swing_mv"],
        "period_error_pct": result.get("period_error_pct"),
        "phase_drift_pct": result.get("phase_drift_pct"),
        "run": name,
    }


def run_map(points, run_point, jobs):
    """Results of run_point(fin, vin) over points, at most jobs at once.

    The first failure stops new runs; the runs under way finish, and every
    failure seen is raised together."""
    results = []
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        waiting = {pool.submit(run_point, fin, vin): (fin, vin) for fin, vin in points}
        for future in concurrent.futures.as_completed(waiting):
            if future.cancelled():
                continue
            try:
                result = future.result()
            except MapError as error:
                failures.append(str(error))
                for other in waiting:
                    other.cancel()
                continue
            results.append(result)
            print(f"map: {result['fin_ghz']:.2f} GHz {result['vin_mv']:.0f} mV "
                  f"divides {result['divides']} swing {result['swing_mv']:.0f} mV", flush=True)
    if failures:
        raise MapError("\n".join(failures))
    return sorted(results, key=lambda row: (row["vin_mv"], row["fin_ghz"]))


def code_revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                  "circuits", "benches", "tools", "signoff"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise MapError("git cannot name the commit of the code") from None
    return commit + (" with uncommitted changes" if changed else "")


def recorded_code(corner):
    codes = trim.recorded_codes()
    if corner not in codes:
        raise MapError(f"benches/trim_codes.spice has no code for {corner}")
    return codes[corner]


def cell(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.4g}"
    return str(value)


def write_table(path, results, title):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {title}\n")
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for row in results:
            writer.writerow([cell(row[field]) for field in FIELDS])


def write_plot(path, results, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    fin = [row["fin_ghz"] for row in results]
    vin = [row["vin_mv"] for row in results]
    swing = [row["swing_mv"] for row in results]
    good = [bool(row["divides"]) for row in results]

    top = max(max(swing), 1.0)
    shown = axes.scatter([f for f, g in zip(fin, good) if g], [v for v, g in zip(vin, good) if g],
                         c=[s for s, g in zip(swing, good) if g], cmap="viridis", vmin=0,
                         vmax=top, s=60, marker="o", label="divides")
    axes.scatter([f for f, g in zip(fin, good) if not g], [v for v, g in zip(vin, good) if not g],
                 c=[s for s, g in zip(swing, good) if not g], cmap="viridis", vmin=0, vmax=top,
                 s=60, marker="X", edgecolors="red", linewidths=0.8, label="does not divide")
    figure.colorbar(shown, ax=axes, label="output swing, mV pp")
    axes.set_xlabel("fin, GHz")
    axes.set_ylabel("vin, mV peak differential")
    axes.set_yticks(sorted(set(vin)))
    axes.set_title(title, fontsize=9)
    axes.margins(x=0.05, y=0.12)

    # the legend sits below the axes, where no point can hide under it
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=2, fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("LOCK_MAP_JOBS") or JOBS),
                        help=f"ngspice runs at once (default {JOBS})")
    parser.add_argument("--label", default=os.environ.get("LOCK_MAP_LABEL", ""),
                        help="appended to the file names, for example first_cut")
    parser.add_argument("--fin", type=values, default=os.environ.get("LOCK_MAP_FIN") or None,
                        help="only these fin, Hz, comma separated; the map then stays in "
                             "the bench's folder")
    parser.add_argument("--vin", type=values, default=os.environ.get("LOCK_MAP_VIN") or None,
                        help="only these drives, V peak differential, comma separated")
    parser.add_argument("--netlist", choices=["extracted", "schematic"],
                        default=os.environ.get("LOCK_MAP_NETLIST") or "extracted",
                        help="what signoff simulates, for the titles (default extracted)")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    if options.label and not re.fullmatch(r"[A-Za-z0-9_]+", options.label):
        parser.error("--label takes letters, digits and underscores")

    try:
        header, netlist, folder = divider_runs.environment()
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise MapError("SIGNOFF_CORNER is not set, run this through signoff")
        code = recorded_code(corner)
        revision = code_revision()

        fins = options.fin or FINS
        drives = options.vin or DRIVES
        points = [(fin, vin) for vin in drives for fin in fins]

        # two points in one run folder would overwrite each other's record
        names = [run_name(fin, vin) for fin, vin in points]
        if len(set(names)) != len(names):
            raise MapError("two points share a run folder name, space them 10 MHz and "
                           "0.1 mV apart or more")
        results = run_map(points, lambda fin, vin: simulate_point(folder, header, netlist,
                                                                  fin, vin), options.jobs)
    except (divider_runs.RunError, MapError) as error:
        print(f"map: {error}", file=sys.stderr)
        print("map: failed, no map written", file=sys.stderr)
        return 1

    subset = options.fin is not None or options.vin is not None
    target = folder if subset else ROOT / "runs"
    stem = f"lock_map_{corner}" + (f"_{options.label}" if options.label else "")
    title = (f"Generated by tools/lock_map.py (make map) from commit {revision}, "
             f"corner {corner}, trim code {code}, {options.netlist}")
    write_table(target / f"{stem}.csv", results, title)
    write_plot(target / f"{stem}.png", results,
               f"rivdiv lock map, {corner}, trim code {code}, {options.netlist}")
    print(f"map: wrote {target / stem}.csv and .png")
    print(f"map_points = {len(results)}")
    print(f"map_divides = {sum(row['divides'] for row in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
