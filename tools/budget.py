#!/usr/bin/env python3
"""Loop budget of the divider: complex gains at fout, 3 fout and 5 fout and the division margin.

Run at one corner through signoff (command bench "budget"), it drives the
opened loop of benches/open_loop.spice at every point and prints each margin.
With --record it runs that bench at each corner and writes runs/loop_budget.md.
"""

import argparse
import concurrent.futures
import datetime
import json
import math
import os
import pathlib
import shlex
import subprocess
import sys

import numpy as np

import divider_runs
import divides
import loop_gain
import trim

ROOT = divider_runs.ROOT
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
FINS = [4.70e9, 5.06e9]
DRIVES = [0.09, 0.2, 0.3]
TONES = (1, 3, 5)
PHASES = (0.0, 90.0)
FB_DRIVE = 0.01
START = 6e-9
PERIODS = 12
WORKERS = 3
TABLE = ROOT / "runs" / "loop_budget.md"


def point_name(fin, vin):
    return f"f{fin / 1e9:.2f}_v{vin * 1e3:.0f}".replace(".", "p")


def budget(records, tones=TONES):
    """The point's figures from its phasor records."""
    gains = loop_gain.gains_from(records)
    main = loop_gain.named(gains)
    figures = {name: [value.real, value.imag] for name, value in main.items()}
    figures["g35_g53"] = abs(gains[3, 5][0] * gains[5, 3][0]) if (5, 3) in gains else None
    figures["margin_two_tone"] = loop_gain.two_tone_margin(main["g1"], main["g13"], main["g31"])
    figures["margin"] = loop_gain.margin(gains, tones)
    figures["tones"] = list(tones)
    figures["grows"] = figures["margin"] > 1.0
    figures["gains"] = {f"{j}>{k}": [[a.real, a.imag], [b.real, b.imag]]
                        for (j, k), (a, b) in sorted(gains.items())}
    return figures


def run_point(pool, folder, header, netlist, code, fin, vin, tones, drive_phase=0.0):
    """Submit the point's drives; returns futures of their phasor records."""
    name = point_name(fin, vin)
    futures = []
    for harmonic in tones:
        for base in PHASES:
            phase = base + drive_phase
            params = {"fin": fin, "vin": vin, "vfb": FB_DRIVE, "fb_harmonic": harmonic,
                      "fb_phase": phase, "trim_code": code}

            def one(params=params, run=f"{name}/h{harmonic}_p{phase:.0f}"):
                record = divider_runs.simulate(folder, run, header, netlist, params,
                                               "benches/open_loop.spice", "open_loop.dat")
                try:
                    return loop_gain.read(record, fin / 2, START, PERIODS)
                except (divides.RecordError, loop_gain.LoopError) as error:
                    raise divider_runs.RunError(f"{record}: {error}") from None

            futures.append(pool.submit(one))
    return futures


def corner_code():
    """The trim code given to the run, or else the one recorded for its corner_index."""
    if "SIGNOFF_TRIM_CODE" in os.environ:
        return int(float(os.environ["SIGNOFF_TRIM_CODE"]))
    index = int(float(os.environ["SIGNOFF_CORNER_INDEX"]))
    return trim.recorded_codes()[CORNERS[index]]


def corner_budget(corner, points, tones=TONES, drive_phase=0.0):
    header, netlist, folder = divider_runs.environment()
    code = corner_code()
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        pending = [(fin, vin, run_point(pool, folder, header, netlist, code, fin, vin, tones,
                                        drive_phase))
                   for fin, vin in points]
        for fin, vin, futures in pending:
            records = [future.result() for future in futures]
            try:
                figures = budget(records, tones)
            except (divides.RecordError, loop_gain.LoopError) as error:
                raise divider_runs.RunError(f"{point_name(fin, vin)}: {error}") from None
            figures.update(corner=corner, trim_code=code, fin=fin, vin=vin,
                           drive_phase=drive_phase)
            results.append(figures)
            print(f"budget: {corner} {fin / 1e9:.2f} GHz {vin * 1e3:.0f} mV "
                  f"margin {figures['margin']:.3f} (fout and 3 fout alone "
                  f"{figures['margin_two_tone']:.3f})", flush=True)
    (folder / "budget.json").write_text(json.dumps(results, indent=1))
    return results


def selected_points():
    fins = [float(os.environ["SIGNOFF_FIN"])] if "SIGNOFF_FIN" in os.environ else FINS
    drives = [float(os.environ["SIGNOFF_VIN"])] if "SIGNOFF_VIN" in os.environ else DRIVES
    return [(fin, vin) for fin in fins for vin in drives]


def command():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner or "SIGNOFF_CORNER_INDEX" not in os.environ:
        print("budget: no corner or corner_index, run this through signoff", file=sys.stderr)
        return 1
    # harmonics kept, as digits (135)
    digits = os.environ.get("SIGNOFF_BUDGET_TONES")
    tones = tuple(int(k) for k in str(int(float(digits)))) if digits else TONES
    drive_phase = float(os.environ.get("SIGNOFF_DRIVE_PHASE", 0.0))
    try:
        results = corner_budget(corner, selected_points(), tones, drive_phase)
    except divider_runs.RunError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    for figures in results:
        print(f"margin_{point_name(figures['fin'], figures['vin'])} = {figures['margin']:.4g}")
    print(f"margin_min = {min(figures['margin'] for figures in results):.4g}")
    return 0


# table

def magnitude(pair):
    return abs(complex(*pair))


def product_angle(figures):
    return math.degrees(np.angle(complex(*figures["g13"]) * complex(*figures["g31"])))


def code_state():
    def git(*args):
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise divider_runs.RunError(f"git {' '.join(args)}: {done.stderr.strip()}")
        return done.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    date = git("log", "-1", "--format=%cs")
    changed = git("status", "--porcelain", "--", "circuits", "benches", "tools")
    state = f"commit {commit} of {date}"
    if changed:
        state += ", with uncommitted changes in circuits/, benches/ or tools/"
    return state


def table(results, command_line, state, netlist="the extracted core"):
    lines = [
        "Generated by tools/budget.py --record (make budget), do not edit.",
        "",
        "# Loop budget",
        "",
        f"Run here with `{command_line}` on {state}, on {netlist} at each corner's "
        "recorded trim code. The loop is opened at fb (benches/open_loop.spice) and fb is "
        f"driven with {FB_DRIVE * 1e3:.0f} mV peak differential at fout, 3 fout and 5 fout, "
        "each at 0 and 90 degrees against the VCO source. Phasors are taken over "
        f"{PERIODS} periods of fout from {START * 1e9:.0f} ns. The drive (vin) is peak "
        "differential at the 50 ohm source." + phase_note(results),
        "",
        "The closed loop (fb = out) is folded onto fout: 3 fout and 5 fout are closed "
        "through the loop, which is a real linear system in their phasors and conjugates, "
        "and fout then sees V1 to p V1 + q conj(V1). The divided mode has a steady state "
        "where |q| = |1 - p|, and the margin is |q| / |1 - p| (tools/loop_gain.py). The "
        "mode grows where the margin exceeds 1. With fout and 3 fout and their main paths "
        "alone the margin is |g1| / |1 - g13 g31|, given beside it.",
        "",
        "| Corner | Code | fin (GHz) | vin (mV) | g1 | g13 | g31 | angle g13 g31 (deg) "
        "| g33 | g35 g53 | margin, fout and 3 fout | margin | grows |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for figures in results:
        round_trip = figures["g35_g53"]
        lines.append(
            f"| {figures['corner']} | {figures['trim_code']} | {figures['fin'] / 1e9:.2f} "
            f"| {figures['vin'] * 1e3:.0f} | {magnitude(figures['g1']):.3f} "
            f"| {magnitude(figures['g13']):.3f} | {magnitude(figures['g31']):.3f} "
            f"| {product_angle(figures):.1f} | {magnitude(figures['g33']):.3f} "
            f"| {'' if round_trip is None else f'{round_trip:.3f}'} "
            f"| {figures['margin_two_tone']:.3f} | {figures['margin']:.3f} "
            f"| {'yes' if figures['grows'] else 'no'} |")

    lines += ["", "Gains are magnitudes. The smallest margin at each corner:", "",
              "| Corner | Smallest margin | At |", "|---|---|---|"]
    for corner, worst in smallest(results):
        lines.append(f"| {corner} | {worst['margin']:.3f} | {worst['fin'] / 1e9:.2f} GHz, "
                     f"{worst['vin'] * 1e3:.0f} mV |")
    return "\n".join(lines) + "\n"


def phase_note(results):
    phases = sorted({figures.get("drive_phase", 0.0) for figures in results})
    if phases == [0.0]:
        return ""
    return (" Here the drives are turned by " + " and ".join(f"{phase:g}" for phase in phases)
            + " degrees.")


def smallest(results):
    """(corner, point with the smallest margin) in corner order."""
    worst = {}
    for figures in results:
        corner = figures["corner"]
        if corner not in worst or figures["margin"] < worst[corner]["margin"]:
            worst[corner] = figures
    return [(corner, worst[corner]) for corner in CORNERS if corner in worst]


def run_corner(corner, fins, drives, tones, drive_phase, out, schematic=False):
    arguments = ["signoff", "sim", "signoff/rivdiv.toml", "budget", "--corner", corner,
                 "--samples", "0", "-j", "1", "--out", str(out.relative_to(ROOT))]
    if schematic:
        arguments.append("--schematic")
    if fins:
        arguments += ["--at", "fin=" + ",".join(f"{fin:g}" for fin in fins)]
    if drives:
        arguments += ["--at", "vin=" + ",".join(f"{vin:g}" for vin in drives)]
    if tones != TONES:
        arguments += ["--at", "budget_tones=" + "".join(str(k) for k in tones)]
    if drive_phase:
        arguments += ["--at", f"drive_phase={drive_phase:g}"]
    done = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    if done.returncode != 0:
        sys.stderr.write(done.stderr)
        raise divider_runs.RunError(f"{corner}: signoff sim exited with {done.returncode}")

    return collect(out, len(fins or FINS) * len(drives or DRIVES), corner)


def collect(out, expected, corner):
    """Every point that the corner's runs wrote under out, sorted by fin and vin."""
    found = sorted(out.rglob("budget.json"))
    if not found:
        raise divider_runs.RunError(f"{corner}: no budget.json under {out}")
    results = []
    for path in found:
        try:
            results += json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise divider_runs.RunError(f"{path}: {error}") from None
    if len(results) != expected:
        raise divider_runs.RunError(f"{corner}: {len(results)} points, expected {expected}")
    if any(figures.get("corner") != corner for figures in results):
        raise divider_runs.RunError(f"{corner}: a point under {out} is of another corner")
    return sorted(results, key=lambda figures: (figures["fin"], figures["vin"]))


def record(options, argv):
    corners = options.corner or CORNERS
    whole = not (options.corner or options.fin or options.vin or options.drive_phase)
    whole = whole and options.tones == TONES
    whole_table = TABLE.with_name("loop_budget_schematic.md") if options.schematic else TABLE
    target = options.table or (whole_table if whole else ROOT / "build" / "budget" / "loop_budget.md")
    state = code_state()
    results = []
    for corner in corners:
        out = ROOT / "build" / "budget" / ("whole" if whole else "part") / corner
        results += run_corner(corner, options.fin, options.vin, options.tones,
                              options.drive_phase, out, options.schematic)
    command_line = " ".join(["python3 tools/budget.py", *map(shlex.quote, argv)])
    target.parent.mkdir(parents=True, exist_ok=True)
    netlist = "the schematic" if options.schematic else "the extracted core"
    target.write_text(table(results, command_line, state, netlist))
    print(f"budget: wrote {target} ({datetime.date.today().isoformat()})")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record", action="store_true",
                        help="run the bench at each corner and write the table")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="only this corner (repeatable)")
    parser.add_argument("--fin", action="append", type=float,
                        help="only this input frequency in Hz (repeatable)")
    parser.add_argument("--vin", action="append", type=float,
                        help="only this drive in V peak differential (repeatable)")
    parser.add_argument("--tones", type=lambda text: tuple(int(k) for k in text.split(",")),
                        default=TONES, help="harmonics of fout kept, default 1,3,5")
    parser.add_argument("--drive-phase", type=float, default=0.0,
                        help="drive fb at this many degrees and 90 more, default 0")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the schematic in place of the extracted core")
    parser.add_argument("--table", type=lambda text: pathlib.Path(text).resolve(),
                        help="table to write, default runs/loop_budget.md for the whole "
                             "budget and build/budget/loop_budget.md otherwise")
    options = parser.parse_args(argv)
    if not options.record:
        return command()
    try:
        return record(options, argv)
    except divider_runs.RunError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
