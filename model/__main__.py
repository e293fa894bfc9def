"""Loop-gain model of rivdiv, run as a command bench through signoff.

    python3 -m model band     lock band at 200 mV; at tt also the transistors' upper edge
    python3 -m model point    margin at SIGNOFF_FIN and SIGNOFF_VIN
    python3 -m model curve    sensitivity against input frequency
    python3 -m model record   band at every corner and curves, into runs/ (outside signoff)
"""

import argparse
import concurrent.futures
import csv
import json
import os
import subprocess
import sys

from model import blocks, loop, predict

sys.path.insert(0, str(blocks.ROOT / "tools"))

import budget  # noqa: E402
import trim  # noqa: E402
import divider_runs  # noqa: E402

# ngspice runs at once
RUNS = 4

BAND_DRIVE = 0.2
UPPER_INSIDE = 5.06e9
UPPER_BEYOND = [6.0e9, 7.0e9, 8.0e9, 9.0e9, 10.0e9, 11.0e9]
LOWER_INSIDE = 4.70e9
LOWER_BEYOND = [4.0e9, 3.4e9, 2.8e9, 2.2e9, 1.6e9]

# Bisection of the whole extracted rivdiv at 200 mV. Five steps leave a bracket
# of 0.12 GHz, so its middle is within 0.8% of an edge near 7.7 GHz.
EDGE_INSIDE = 5.06e9
EDGE_OUTSIDE = 9.0e9
EDGE_STEPS = 5

CURVE_FINS = [3.6e9, 4.4e9, 4.88e9, 5.4e9, 6.2e9, 7.0e9]


def corner_name():
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner not in budget.CORNERS:
        raise blocks.BlockError(f"corner {corner!r} is not one of {', '.join(budget.CORNERS)}")
    return corner


def parameter(name):
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise blocks.BlockError(f"SIGNOFF_{name.upper()} is not set, give {name} in the row's at")
    return float(text)


def transistor_edge(environment):
    """Upper edge of the whole extracted rivdiv at 200 mV, by the divide bench's criterion."""
    header, netlist, folder = environment
    tried = {}

    def divides_at(fin):
        name = f"transistors/f{fin / 1e9:.4f}"
        verdict, result = divider_runs.divides_at(folder, name, header, netlist,
                                                  {"fin": fin, "vin": BAND_DRIVE})
        tried[fin] = bool(verdict)
        print(f"model: transistors at {fin / 1e9:.4f} GHz divide {int(verdict)}, "
              f"swing {result['swing_mv']:.0f} mV", flush=True)
        return verdict

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        inside, outside = pool.map(divides_at, [EDGE_INSIDE, EDGE_OUTSIDE])
    if not inside:
        raise blocks.BlockError(f"the transistors do not divide at {EDGE_INSIDE / 1e9:.2f} GHz")
    if outside:
        raise blocks.BlockError(f"the transistors still divide at {EDGE_OUTSIDE / 1e9:.2f} GHz")
    edge, low, high = predict.bisect_edge(divides_at, EDGE_INSIDE, EDGE_OUTSIDE, EDGE_STEPS)
    return {"edge": edge, "inside": low, "outside": high,
            "runs": sorted([fin, verdict] for fin, verdict in tried.items())}


def band(corner, runs):
    points = []

    def margin_at(fin):
        found = corner.point(fin, BAND_DRIVE)
        points.append(found)
        print(f"model: {fin / 1e9:.4f} GHz {BAND_DRIVE * 1e3:.0f} mV margin "
              f"{found['margin']:.3f} growth {found['growth'] / 1e9:.3f}/ns", flush=True)
        return found["margin"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        upper = pool.submit(predict.band_edge, margin_at, UPPER_INSIDE, UPPER_BEYOND)
        lower = pool.submit(predict.band_edge, margin_at, LOWER_INSIDE, LOWER_BEYOND)
        (high, *_), (low, *_) = upper.result(), lower.result()
    return {"band_low": low, "band_high": high, "points": points}


def command_band(runs):
    environment = divider_runs.environment()
    corner = corner_runs(runs, environment)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as side:
        transistors = side.submit(transistor_edge, environment) if corner.corner == "tt" else None
        result = band(corner, runs)
        if transistors:
            result["transistors"] = transistors.result()

    print(f"band_low_ghz = {result['band_low'] / 1e9:.4g}")
    print(f"band_high_ghz = {result['band_high'] / 1e9:.4g}")
    if transistors:
        edge = result["transistors"]["edge"]
        result["edge_error_pct"] = abs(result["band_high"] - edge) / edge * 100.0
        print(f"transistor_edge_ghz = {edge / 1e9:.4g}")
        print(f"edge_error_pct = {result['edge_error_pct']:.3g}")
    return result


def corner_runs(runs, environment=None):
    name = corner_name()
    return blocks.Corner(name, runs, trim.recorded_codes()[name], environment)


def command_point(runs):
    corner = corner_runs(runs)
    found = corner.point(parameter("fin"), parameter("vin"))
    print(f"margin = {found['margin']:.4g}")
    print(f"growth_per_ns = {found['growth'] / 1e9:.4g}")
    print(f"seed_mv = {found['seed_pp'] * 1e3:.4g}")
    return found


def command_curve(runs):
    corner = corner_runs(runs)
    fins = [parameter("fin")] if "SIGNOFF_FIN" in os.environ else CURVE_FINS
    curve = []
    for fin in fins:
        try:
            vin_min, *_ = predict.sensitivity(
                lambda vin, fin=fin: corner.point(fin, vin)["margin"])
        except predict.AboveSearch as error:
            # above the band at every drive the curve has no point there
            print(f"model: {fin / 1e9:.3f} GHz no division: {error}", flush=True)
            curve.append([fin, None])
            continue
        curve.append([fin, vin_min])
        print(f"model: {fin / 1e9:.3f} GHz sensitivity {vin_min * 1e3:.1f} mV", flush=True)
    found = [(fin, vin_min) for fin, vin_min in curve if vin_min is not None]
    if not found:
        raise loop.LoopError("the model divides at none of the curve's frequencies")
    for fin, vin_min in found:
        print(f"vin_min_mv_{fin / 1e6:.0f}mhz = {vin_min * 1e3:.4g}")
    return {"curve": curve}


COMMANDS = {"band": command_band, "point": command_point, "curve": command_curve}

# record

CURVE_CORNERS = ["tt", "ss_hot"]
RECORD_JOBS = 2
RUNS_FOLDER = blocks.ROOT / "runs"


def signoff_sim(bench, corner, keep=False):
    """The bench's result at a corner. Away from tt signoff sim exits 1 for model_agreement,
    which has no edge to read there, so the bench's own result file decides."""
    out = blocks.ROOT / "build" / "model" / f"{bench}_{corner}"
    name = f"model_{'band' if bench == 'model' else 'curve'}.json"
    found = sorted(out.rglob(name)) if keep else []
    if not found:
        arguments = ["signoff", "sim", "signoff/rivdiv.toml", bench, "--corner", corner,
                     "--samples", "0", "-j", "1", "--out", str(out.relative_to(blocks.ROOT))]
        done = subprocess.run(arguments, cwd=blocks.ROOT, capture_output=True, text=True)
        out.mkdir(parents=True, exist_ok=True)
        (out / "signoff_sim.log").write_text(done.stdout + done.stderr)
        found = sorted(out.rglob(name))
        if not found:
            raise blocks.BlockError(f"{bench} at {corner}: no result, signoff sim exited with "
                                    f"{done.returncode}, see {out}/signoff_sim.log")
    if len(found) != 1:
        raise blocks.BlockError(f"{bench} at {corner}: {len(found)} results under {out}")
    result = json.loads(found[0].read_text())
    if result.get("corner") != corner:
        raise blocks.BlockError(f"{found[0]}: not of corner {corner}")
    return result


def band_table(bands, state):
    lines = [
        "Generated by python3 -m model record (make model-record), do not edit.",
        "",
        "# Loop-gain model",
        "",
        f"Run here on {state}, on the extracted core at each corner's recorded trim code. "
        "Every edge is the model's, from block runs of the loop opened at fb with the drive "
        "growing at the rate the divide bench needs (model/blocks.py), except the "
        "transistors' edge, which is a bisection of the whole extracted rivdiv with the "
        "divide bench's criterion. The drive is 200 mV peak differential at the source.",
        "",
        "| Corner | Lower edge, model (GHz) | Upper edge, model (GHz) "
        "| Upper edge, transistors (GHz) | Error |",
        "|---|---|---|---|---|",
    ]
    for result in bands:
        transistors = result.get("transistors")
        edge = f"{transistors['edge'] / 1e9:.3f} (between {transistors['inside'] / 1e9:.3f} " \
               f"and {transistors['outside'] / 1e9:.3f})" if transistors else "not run"
        error = f"{result['edge_error_pct']:.1f}%" if transistors else ""
        lines.append(f"| {result['corner']} | {result['band_low'] / 1e9:.3f} "
                     f"| {result['band_high'] / 1e9:.3f} | {edge} | {error} |")
    lines += ["", "Points of the model at 200 mV:", "",
              "| Corner | fin (GHz) | Margin | Growth needed (1/ns) | Seed (mV) | Tones |",
              "|---|---|---|---|---|---|"]
    for result in bands:
        for point in sorted(result["points"], key=lambda point: point["fin"]):
            lines.append(f"| {result['corner']} | {point['fin'] / 1e9:.3f} "
                         f"| {point['margin']:.3f} | {point['growth'] / 1e9:.3f} "
                         f"| {point['seed_pp'] * 1e3:.2f} "
                         f"| {', '.join(str(k) for k in point['harmonics'])} |")
    return "\n".join(lines) + "\n"


def command_record(keep):
    state = budget.code_state()
    jobs = [("model", corner) for corner in budget.CORNERS]
    jobs += [("model_curve", corner) for corner in CURVE_CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=RECORD_JOBS) as pool:
        results = list(pool.map(lambda job: signoff_sim(*job, keep), jobs))
    bands = results[:len(budget.CORNERS)]
    curves = dict(zip(CURVE_CORNERS, results[len(budget.CORNERS):]))

    RUNS_FOLDER.mkdir(exist_ok=True)
    (RUNS_FOLDER / "model.md").write_text(band_table(bands, state))
    with open(RUNS_FOLDER / "model_curve.csv", "w", newline="") as handle:
        handle.write(f"# Generated by python3 -m model record (make model-record) on {state}, "
                     "model figures, do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "fin_ghz", "vin_min_mv"])
        for corner, curve in curves.items():
            for fin, vin_min in curve["curve"]:
                shown = "none" if vin_min is None else f"{vin_min * 1e3:.1f}"
                writer.writerow([corner, f"{fin / 1e9:.3f}", shown])
    print(f"model: wrote {RUNS_FOLDER / 'model.md'} and {RUNS_FOLDER / 'model_curve.csv'}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description=__doc__.splitlines()[0])
    parser.add_argument("command", choices=sorted([*COMMANDS, "record"]))
    parser.add_argument("--keep", action="store_true",
                        help="record: keep the results that build/model already holds")
    options = parser.parse_args(argv)
    if options.command == "record":
        try:
            return command_record(options.keep)
        except (blocks.BlockError, divider_runs.RunError) as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=RUNS) as runs:
            result = COMMANDS[options.command](runs)
    except (blocks.BlockError, loop.LoopError, divider_runs.RunError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, f"model_{options.command}.json"), "w") as handle:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER"), **result}, handle, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
