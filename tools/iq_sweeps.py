#!/usr/bin/env python3
"""Receive-mode sweeps at one corner: the sensitivity with Q lagging, the sign from Q seeds of eight phases, and the start from the I seed alone.

Run through signoff (command benches iq_sensitivity, iq_sign, iq_start), for
example python3 tools/iq_sweeps.py sign. With --record each runs its bench at
every corner and writes runs/iq_SWEEP.csv.
"""

import argparse
import concurrent.futures
import csv
import os
import re
import shutil
import subprocess
import sys

import divider_runs
import divides
import iq
import lock_map
import sensitivity

ROOT = divider_runs.ROOT
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
JOBS = 2

DIVIDE_IQ = "benches/divide_iq.spice"
IQ_START = "benches/iq_start.spice"
RECORD = "iq.dat"

# seed of the decks' I core
SEED = 20e-6
SEED_TIME = 0.5e-9

SENSITIVITY_FIN = 4.88e9

SIGN_FIN = 4.88e9
SIGN_DRIVE = 0.2
SIGN_PHASES = 8

START_FINS = [4.70e9, 5.06e9]
START_DRIVES = [0.12, 0.3]

FIELDS = ["corner", "run", "fin_ghz", "vin_mv", "seed_q_uv", "seed_q_time_ns",
          "divides_i", "divides_q", "q_lags", "receives", "phase_error_signed_deg",
          "amplitude_ratio_db", "swing_i_mv", "swing_q_mv", "restarts", "status"]
SENSITIVITY_FIELDS = FIELDS + ["vin_min_mv"]

MAKE_TARGETS = {"sensitivity": "iq-sensitivity", "sign": "iq-sign", "start": "iq-start"}


class SweepError(Exception):
    pass


# plans

def seed_q_time(step, fin, phases=SIGN_PHASES, seed_time=SEED_TIME):
    """Q seed delayed by step / phases of an output period behind the I seed."""
    return seed_time + step / phases * 2.0 / fin


def sign_plan(fin=SIGN_FIN, vin=SIGN_DRIVE):
    plan = []
    for step in range(SIGN_PHASES):
        plan.append({"run": f"sign/k{step}", "params": {
            "fin": fin, "vin": vin, "seed": SEED, "seed_time": SEED_TIME,
            "seed_q": SEED, "seed_q_time": seed_q_time(step, fin)}})
    return plan


def start_plan():
    plan = []
    for vin in START_DRIVES:
        for fin in START_FINS:
            plan.append({"run": f"start/f{fin / 1e9:.2f}GHz_v{vin * 1e3:.0f}mV", "params": {
                "fin": fin, "vin": vin, "seed": SEED, "seed_time": SEED_TIME, "seed_q": 0.0}})
    return plan


def sensitivity_point(vin_mv, fin):
    return {"run": f"sensitivity/vin_{vin_mv:.2f}mV", "params": {"fin": fin, "vin": vin_mv / 1e3}}


# runs

def deck_stop(template):
    """Stop time of a deck's .tran line."""
    path = ROOT / template
    if not path.is_file():
        raise SweepError(f"{template}: no such file")
    stops = []
    for line in path.read_text().splitlines():
        fields = line.split(maxsplit=2)
        if fields and fields[0].lower() == ".tran":
            if len(fields) < 3:
                raise SweepError(f"{template}: .tran line without a stop time")
            # the division decks stop half a step past their nominal end
            stop = fields[2].strip()
            found = re.fullmatch(r"\{\s*(\S+)\s*\+\s*step_max\s*/\s*2\s*\}", stop)
            try:
                stops.append(divides.seconds(found.group(1) if found else stop))
            except argparse.ArgumentTypeError:
                raise SweepError(f"{template}: .tran stop {stop!r} is not a time") from None
    if len(stops) != 1:
        raise SweepError(f"{template}: {len(stops)} .tran lines, expected one")
    return stops[0]


def restarts(log_text):
    """The iq_start deck's restart count from its log."""
    found = re.findall(r"^restarts\s*=\s*(\S+)\s*$", log_text, re.M)
    if len(found) != 1:
        raise SweepError(f"{len(found)} restarts lines in the log, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise SweepError(f"restarts is not a number: {found[0]!r}") from None
    if value < 0 or value != int(value):
        raise SweepError(f"restarts is not a count: {found[0]!r}")
    return int(value)


def base_row(corner, point):
    params = point["params"]
    row = dict.fromkeys(FIELDS, "")
    row.update(corner=corner, run=point["run"], fin_ghz=f"{params['fin'] / 1e9:.3f}",
               vin_mv=f"{params['vin'] * 1e3:.4g}")
    if "seed_q" in params:
        row["seed_q_uv"] = f"{params['seed_q'] * 1e6:.4g}"
    if "seed_q_time" in params:
        row["seed_q_time_ns"] = f"{params['seed_q_time'] * 1e9:.4f}"
    return row


def judge(record, stop, last):
    """Row figures of one record; a broken record raises divides.RecordError."""
    time, vin, out_i, out_q = iq.read_record(record)
    if time[-1] < stop - 1e-12:
        raise divides.RecordError(f"record ends at {time[-1] * 1e9:.3f} ns, the deck runs to "
                                  f"{stop * 1e9:g} ns")
    result = iq.measure(time, vin, out_i, out_q, divides.WINDOW_START, divides.WINDOW_PERIODS,
                        last)
    row = {"divides_i": int(result["divides_i"]), "divides_q": int(result["divides_q"]),
           "swing_i_mv": f"{result['swing_i_mv']:.1f}", "swing_q_mv": f"{result['swing_q_mv']:.1f}",
           "status": "ok"}
    try:
        found = iq.figures(result)
    except iq.NoSwingError as error:
        # an output without fout does not divide, so the verdict stands without a phase
        if result["divides_i"] and result["divides_q"]:
            raise
        row.update(q_lags="", receives=0, status=f"no phase: {error}")
        return row
    row.update(q_lags=found["q_lags"], receives=int(iq.receives(result)),
               phase_error_signed_deg=f"{found['phase_error_signed_deg']:.3f}",
               amplitude_ratio_db=f"{found['amplitude_ratio_db']:.3f}")
    return row


def run_point(setting, point, template, last, count_restarts):
    """One run of a receive deck as a table row; a run that fails raises."""
    header, netlist, folder, corner = setting
    stop = deck_stop(template)
    row = base_row(corner, point)
    record = divider_runs.simulate(folder, point["run"], header, netlist, point["params"],
                                   template=template, record_name=RECORD)
    try:
        row.update(judge(record, stop, last))
    except divides.RecordError as error:
        raise SweepError(f"{record}: {error}") from None
    if count_restarts:
        row["restarts"] = restarts((record.parent / "run.log").read_text())
    return row


def failed_row(corner, point, error):
    row = base_row(corner, point)
    row["status"] = f"failed: {error}"
    return row


def run_sweep(plan, run_one, jobs, corner=""):
    """Rows of run_one over the plan, in its order, at most jobs at once; a
    run that fails gives a failed row and the others go on."""
    def guarded(point):
        try:
            return run_one(point)
        except (divider_runs.RunError, SweepError, divides.RecordError, OSError) as error:
            return failed_row(corner, point, error)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(guarded, plan))


def failures(rows):
    return [row for row in rows if str(row["status"]).startswith("failed")]


def verdict(rows):
    """(q_lags_all, q_lags_runs) of a finished sweep; a failed run raises."""
    if not rows:
        raise SweepError("no runs")
    broken = failures(rows)
    if broken:
        raise SweepError(f"{len(broken)} of {len(rows)} runs failed: "
                         + "; ".join(f"{row['run']} {row['status']}" for row in broken))
    passing = sum(int(row["receives"]) for row in rows)
    return int(passing == len(rows)), passing


def describe(row):
    return (f"{row['run']} {row['fin_ghz']} GHz {row['vin_mv']} mV divides "
            f"{row['divides_i'] or '-'} {row['divides_q'] or '-'} q_lags {row['q_lags'] or '-'} "
            f"phase_error {row['phase_error_signed_deg'] or '-'} deg "
            f"restarts {row['restarts'] if row['restarts'] != '' else '-'} {row['status']}")


def write_table(path, rows, fields, first_line=None):
    with open(path, "w", newline="") as handle:
        if first_line:
            handle.write(f"# {first_line}\n")
        writer = csv.DictWriter(handle, fields, extrasaction="raise")
        writer.writeheader()
        for row in rows:
            writer.writerow({field: row.get(field, "") for field in fields})


# commands at one corner

def setting():
    header, netlist, folder = divider_runs.environment()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise divider_runs.RunError("SIGNOFF_CORNER is not set, run this through signoff")
    return header, netlist, folder, corner


def command_sweep(sweep, jobs):
    plan = sign_plan() if sweep == "sign" else start_plan()
    where = setting()
    rows = run_sweep(plan, lambda point: run_point(where, point, IQ_START, True, True),
                     jobs, where[3])
    write_table(where[2] / f"iq_{sweep}.csv", rows, FIELDS)
    for row in rows:
        print(f"iq_{sweep}: {describe(row)}", flush=True)
    lags_all, lags_runs = verdict(rows)
    print(f"q_lags_all = {lags_all}")
    print(f"q_lags_runs = {lags_runs}")
    return 0


def command_sensitivity(fin):
    where = setting()
    rows = []

    def decide(vin_mv):
        point = sensitivity_point(vin_mv, fin)
        try:
            row = run_point(where, point, DIVIDE_IQ, True, False)
        except (divider_runs.RunError, SweepError, OSError) as error:
            rows.append(failed_row(where[3], point, error))
            raise SweepError(f"{point['run']}: {error}") from None
        rows.append(row)
        print(f"iq_sensitivity: {describe(row)}", flush=True)
        return bool(row["receives"])

    table = where[2] / "iq_sensitivity.csv"
    try:
        # no upper bound to bisect from, so no figure
        if not decide(sensitivity.HIGH_MV):
            raise SweepError(f"Q does not divide lagging I at {sensitivity.HIGH_MV:g} mV, "
                             "the edge lies above it")
        vin_min = sensitivity.bisect(decide, sensitivity.LOW_MV, sensitivity.HIGH_MV,
                                     sensitivity.STEPS)
    finally:
        write_table(table, rows, SENSITIVITY_FIELDS)

    for row in rows:
        row["vin_min_mv"] = f"{vin_min:.4g}"
    write_table(table, rows, SENSITIVITY_FIELDS)
    print(f"vin_min_mv = {vin_min:.4g}")
    return 0


# record at every corner

def signoff_sim(sweep, corner, jobs):
    """Rows of the sweep's bench at one corner; a bench that left no table gives a failed row."""
    bench = f"iq_{sweep}"
    out = ROOT / "build" / "iq" / sweep / corner
    if out.exists():
        shutil.rmtree(out)
    arguments = ["signoff", "sim", "signoff/rivdiv.toml", bench, "--corner", corner,
                 "--samples", "0", "-j", "1", "--out", str(out.relative_to(ROOT))]
    done = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "IQ_JOBS": str(jobs)})
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff_sim.log").write_text(done.stdout + done.stderr)
    return rows_of_run(out, bench, corner, done.returncode)


def rows_of_run(out, bench, corner, returncode):
    fields = SENSITIVITY_FIELDS if bench == "iq_sensitivity" else FIELDS
    where = f"see {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}/signoff_sim.log"
    found = sorted(out.rglob(f"{bench}.csv"))
    if len(found) != 1:
        row = dict.fromkeys(fields, "")
        row.update(corner=corner, status=f"failed: signoff sim exited with {returncode} and "
                                         f"left {len(found)} tables, {where}")
        return [row]
    with open(found[0], newline="") as handle:
        rows = list(csv.DictReader(handle))
    for row in rows:
        row["corner"] = corner
    if returncode != 0 and not failures(rows):
        row = dict.fromkeys(fields, "")
        row.update(corner=corner, status=f"failed: signoff sim exited with {returncode}, {where}")
        rows.append(row)
    return rows


def record(sweep, jobs, simulate_corner=signoff_sim, folder=None):
    try:
        revision = lock_map.code_revision()
    except lock_map.MapError as error:
        print(f"iq_{sweep}: {error}", file=sys.stderr)
        return 1

    # A sensitivity search runs one ngspice at a time, so corners run side
    # by side; a sweep runs jobs of its own, so corners run in turn.
    side_by_side = jobs if sweep == "sensitivity" else 1
    inner = 1 if sweep == "sensitivity" else jobs
    with concurrent.futures.ThreadPoolExecutor(max_workers=side_by_side) as pool:
        found = list(pool.map(lambda corner: simulate_corner(sweep, corner, inner), CORNERS))
    rows = [row for corner_rows in found for row in corner_rows]

    target = (folder or ROOT / "runs") / f"iq_{sweep}.csv"
    fields = SENSITIVITY_FIELDS if sweep == "sensitivity" else FIELDS
    write_table(target, rows, fields,
                f"Generated by tools/iq_sweeps.py {sweep} --record (make {MAKE_TARGETS[sweep]}) "
                f"from commit {revision}, extracted core, do not edit")
    print(f"iq_{sweep}: wrote {target}")
    broken = failures(rows)
    for row in broken:
        print(f"iq_{sweep}: {row['corner']} {row['run'] or 'bench'} {row['status']}",
              file=sys.stderr)
    if broken:
        print(f"iq_{sweep}: {len(broken)} failures, recorded as such", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sweep", choices=["sensitivity", "sign", "start"])
    parser.add_argument("--record", action="store_true",
                        help="run the bench at every corner and write runs/iq_SWEEP.csv")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("IQ_JOBS") or JOBS),
                        help=f"ngspice runs at once (default {JOBS})")
    parser.add_argument("--fin", type=float,
                        default=float(os.environ.get("SIGNOFF_FIN", SENSITIVITY_FIN)),
                        help="sensitivity: input frequency, Hz (default 4.88e9)")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    if options.record:
        return record(options.sweep, options.jobs)
    try:
        if options.sweep == "sensitivity":
            return command_sensitivity(options.fin)
        return command_sweep(options.sweep, options.jobs)
    except (divider_runs.RunError, SweepError) as error:
        print(f"iq_{options.sweep}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
