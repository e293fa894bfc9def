#!/usr/bin/env python3
"""Trim search, as the tester runs it: the lowest code that divides at both band edges.

Run at one corner through signoff (command bench "trim"), it prints
trim_code. With --record it runs that bench on the schematic at every corner,
writes benches/trim_codes.spice, then runs the divide bench on the extracted
core at each recorded code and both edges, and writes both to runs/trim.csv.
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

ROOT = divider_runs.ROOT
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
EDGES = [4.70e9, 5.06e9]
DRIVE = 0.09
CODES = range(8)


def lowest_code(decide, codes=CODES, edges=EDGES):
    """First code for which decide(code, fin) holds at every edge, or None."""
    for code in codes:
        if all(decide(code, fin) for fin in edges):
            return code
    return None


def search(folder, header, netlist):
    def decide(code, fin):
        name = f"code{code}_{fin / 1e9:.2f}GHz"
        ok, result = divider_runs.divides_at(
            folder, name, header, netlist, {"trim_code": code, "fin": fin, "vin": DRIVE})
        print(f"trim: code {code} at {fin / 1e9:.2f} GHz divides {int(ok)} "
              f"swing {result['swing_mv']:.0f} mV")
        return ok

    return lowest_code(decide)


def extracted_result(corner, code):
    """{fin: (divides, swing_mv)} of the extracted core at both edges, or None."""
    done = subprocess.run(
        ["signoff", "sim", "signoff/rivdiv.toml", "divide", "--corner", corner,
         "--samples", "0", "-j", "2", "--out", f"build/trim/extracted/{corner}",
         "--at", "fin=" + ",".join(f"{fin:g}" for fin in EDGES),
         "--at", f"vin={DRIVE:g}", "--at", f"trim_code={code}"],
        cwd=ROOT, capture_output=True, text=True)
    try:
        found = divide_lines(done.stdout, corner)
    except (KeyError, ValueError) as error:
        print(f"trim: {corner}: unreadable divide line ({error})", file=sys.stderr)
        return None
    # signoff sim also exits non-zero when a row misses at this drive, so the
    # printed runs decide, and a missing edge fails
    if sorted(found) != sorted(EDGES):
        sys.stderr.write(done.stderr)
        return None
    return found


def divide_lines(text, corner):
    """{fin: (divides, swing_mv)} from the lines that signoff sim prints for each divide run."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"divide {corner} fin=([\d.e+]+) .*: (.*)$", line)
        if not match:
            continue
        figures = dict(item.split("=", 1) for item in match.group(2).split(", "))
        fin = float(match.group(1))
        if fin in found:
            raise ValueError(f"two divide runs at {fin:g} Hz")
        found[fin] = (int(float(figures["divides"])), float(figures["swing_mv"]))
    return found


def recorded_codes():
    """(corner, code, no search status) rows from benches/trim_codes.spice."""
    text = (ROOT / "benches" / "trim_codes.spice").read_text()
    codes = dict(re.findall(r"trim_code_(\w+)=(\d+)", text))
    if sorted(codes) != sorted(CORNERS):
        raise ValueError("benches/trim_codes.spice does not give a code for every corner")
    return [(corner, int(codes[corner]), "") for corner in CORNERS]


def check_extracted(rows):
    extracted = {}
    for corner, code, _ in rows:
        extracted[corner] = extracted_result(corner, code)
        if extracted[corner] is None:
            print(f"trim: {corner}: the extracted divide runs at code {code} failed",
                  file=sys.stderr)
            continue
        for fin, (divides, swing) in sorted(extracted[corner].items()):
            print(f"trim: {corner} extracted at code {code}, {fin / 1e9:.2f} GHz "
                  f"divides {divides} swing {swing:.0f} mV")
    write_table(rows, extracted)
    return 0 if all(extracted.values()) else 1


def record():
    def search_corner(corner):
        done = subprocess.run(
            ["signoff", "sim", "signoff/rivdiv.toml", "trim", "--corner", corner, "--schematic",
             "--out", f"build/trim/schematic/{corner}"],
            cwd=ROOT, capture_output=True, text=True)
        found = re.search(r"trim_code\s*=\s*(\d+)", done.stdout)
        return corner, int(found.group(1)) if found else None, done.returncode

    # one search a corner, each a single ngspice run at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        rows = list(pool.map(search_corner, CORNERS))
    for corner, code, _ in rows:
        print(f"trim: {corner} code {code if code is not None else 'none'}")

    missing = [corner for corner, code, _ in rows if code is None]
    if missing:
        write_table(rows, {})
        print(f"trim: no code divides at {', '.join(missing)}; "
              f"benches/trim_codes.spice is left as it was", file=sys.stderr)
        return 1

    codes = " ".join(f"trim_code_{corner}={code}" for corner, code, _ in rows)
    (ROOT / "benches" / "trim_codes.spice").write_text(
        "* Generated by tools/trim.py --record (make trim), do not edit\n"
        "* lowest code dividing at 4.70 and 5.06 GHz with 90 mV, schematic\n"
        "* trim_code is picked by corner_index (tt 0, ss_cold 1, ss_hot 2, ff_cold 3)\n"
        f".param {codes}\n")

    return check_extracted(rows)


def write_table(rows, extracted):
    """runs/trim.csv: the schematic search and the extracted check at each code."""
    header = ["corner", "code", "signoff_exit"]
    for fin in EDGES:
        header += [f"extracted_divides_{fin / 1e9:.2f}GHz", f"extracted_swing_mv_{fin / 1e9:.2f}GHz"]
    with open(ROOT / "runs" / "trim.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for corner, code, status in rows:
            row = [corner, "" if code is None else code, status]
            checked = extracted.get(corner)
            for fin in EDGES:
                row += list(checked[fin]) if checked else ["", ""]
            writer.writerow(row)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", action="store_true",
                        help="run the search at every corner and write the codes")
    parser.add_argument("--extracted-only", action="store_true",
                        help="with --record, keep the recorded codes and redo only the extracted check")
    options = parser.parse_args(argv)
    if options.record and options.extracted_only:
        return check_extracted(recorded_codes())
    if options.record:
        return record()

    try:
        header, netlist, folder = divider_runs.environment()
        code = search(folder, header, netlist)
    except divider_runs.RunError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    if code is None:
        print("trim: no code divides at both edges", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
