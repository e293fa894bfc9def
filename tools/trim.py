#!/usr/bin/env python3
"""Trim search, as the tester runs it: the lowest code that divides at both band edges.

Run at one corner through signoff (command bench "trim"), it prints
trim_found, trim_code when one is found, and trim_recorded, which is 1 when
the search ends on the code that benches/trim_codes.spice holds for the
corner's corner_index. With --record it runs that bench at every corner on rivdiv with the
extracted core, and on the bare schematic for comparison, writes the first
search's codes to benches/trim_codes.spice, and both searches to runs/trim.csv
and runs/trim_steps.csv.
"""

import argparse
import concurrent.futures
import csv
import os
import re
import subprocess
import sys

import divider_runs

ROOT = divider_runs.ROOT
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
EDGES = [4.70e9, 5.06e9]
DRIVE = 0.09
CODES = range(8)


def recorded_codes(path=ROOT / "benches" / "trim_codes.spice"):
    """The recorded code of each corner, by name."""
    found = dict(re.findall(r"trim_code_([a-z_]+)\s*=\s*(\d+)", path.read_text()))
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise divider_runs.RunError(f"{path}: no trim code for {', '.join(missing)}")
    return {corner: int(code) for corner, code in found.items()}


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


STEP = re.compile(r"trim: code (\d+) at ([\d.]+) GHz divides ([01]) swing ([\d.]+) mV$")


def search_steps(text):
    """(code, fin, divides, swing_mv) of every step, and the code found or None."""
    steps = []
    for line in text.splitlines():
        if not line.startswith("trim: code "):
            continue
        match = STEP.match(line)
        if not match:
            raise ValueError(f"unreadable step: {line!r}")
        code, fin, divides, swing = match.groups()
        steps.append((int(code), round(float(fin) * 1e9, -6), int(divides), float(swing)))
    found = re.findall(r"^trim_code = (\d+)$", text, re.MULTILINE)
    if len(found) > 1:
        raise ValueError("more than one trim_code line")
    return steps, int(found[0]) if found else None


def run_search(corner, netlist):
    """The trim bench at one corner, on the extracted core or on the bare schematic."""
    command = ["signoff", "sim", "signoff/rivdiv.toml", "trim", "--corner", corner,
               "--out", f"build/trim/{netlist}/{corner}"]
    if netlist == "schematic":
        command.append("--schematic")

    # signoff prints only the figure; the steps are in the bench's own log
    log = ROOT / "build" / "trim" / netlist / corner / "spec" / "trim" / corner / "command.log"
    log.unlink(missing_ok=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    try:
        text = log.read_text()
        steps, code = search_steps(text)
    except (OSError, ValueError) as error:
        print(f"trim: {corner} {netlist}: {error}", file=sys.stderr)
        sys.stderr.write(done.stdout[-2000:] + done.stderr[-2000:])
        return [], None, False

    # a search that ended without a code and without saying so crashed
    completed = code is not None or "no code divides at both edges" in text
    if not completed:
        print(f"trim: {corner} {netlist}: the search did not finish", file=sys.stderr)
        sys.stderr.write(done.stdout[-2000:] + done.stderr[-2000:])
    return steps, code, completed


def record():
    # the recorded search runs on the netlist that every row is judged on, the
    # rivdiv schematic whose core carries its extracted wire loads; the bare
    # schematic's search is kept beside it for comparison
    jobs = [(corner, netlist) for netlist in ("extracted", "schematic") for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        found = dict(zip(jobs, pool.map(lambda job: run_search(*job), jobs)))

    codes = {corner: found[(corner, "extracted")][1] for corner in CORNERS}
    finished = all(completed for _, _, completed in found.values())
    for corner in CORNERS:
        bare = found[(corner, "schematic")][1]
        print(f"trim: {corner} code {show(codes[corner])} (bare schematic {show(bare)})")
    write_tables(found)

    missing = [corner for corner in CORNERS if codes[corner] is None]
    if missing or not finished:
        print(f"trim: no code found at {', '.join(missing) or 'every corner'}, or a search "
              f"did not finish; benches/trim_codes.spice is left as it was", file=sys.stderr)
        return 1

    text = " ".join(f"trim_code_{corner}={codes[corner]}" for corner in CORNERS)
    (ROOT / "benches" / "trim_codes.spice").write_text(
        "* Generated by tools/trim.py --record (make trim), do not edit\n"
        "* lowest code dividing at 4.70 and 5.06 GHz with 90 mV, rivdiv with the extracted core\n"
        "* trim_code is picked by corner_index (tt 0, ss_cold 1, ss_hot 2, ff_cold 3)\n"
        f".param {text}\n")
    return 0


def show(code):
    return "none" if code is None else str(code)


def write_tables(found):
    """runs/trim.csv, the codes and the recorded code's edges; runs/trim_steps.csv, every step."""
    first = "# Generated by tools/trim.py --record (make trim)\n"
    with open(ROOT / "runs" / "trim.csv", "w", newline="") as handle:
        handle.write(first)
        writer = csv.writer(handle)
        header = ["corner", "code", "bare_schematic_code"]
        for fin in EDGES:
            header += [f"divides_{fin / 1e9:.2f}GHz", f"swing_mv_{fin / 1e9:.2f}GHz"]
        writer.writerow(header)
        for corner in CORNERS:
            steps, code, _ = found[(corner, "extracted")]
            row = [corner, show(code), show(found[(corner, "schematic")][1])]
            for fin in EDGES:
                at_code = [step for step in steps if step[0] == code and step[1] == fin]
                row += [at_code[0][2], at_code[0][3]] if at_code else ["", ""]
            writer.writerow(row)

    with open(ROOT / "runs" / "trim_steps.csv", "w", newline="") as handle:
        handle.write(first)
        writer = csv.writer(handle)
        writer.writerow(["netlist", "corner", "code", "fin_ghz", "divides", "swing_mv"])
        for (corner, netlist), (steps, _, _) in sorted(found.items(), key=lambda item: item[0][::-1]):
            for code, fin, divides, swing in steps:
                writer.writerow([netlist, corner, code, f"{fin / 1e9:.2f}", divides, swing])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", action="store_true",
                        help="run the search at every corner and write the codes")
    options = parser.parse_args(argv)
    if options.record:
        return record()

    if "SIGNOFF_CORNER_INDEX" not in os.environ:
        print("trim: SIGNOFF_CORNER_INDEX is not set, run this through signoff", file=sys.stderr)
        return 1
    try:
        recorded = recorded_codes()[CORNERS[int(float(os.environ["SIGNOFF_CORNER_INDEX"]))]]
        header, netlist, folder = divider_runs.environment()
        code = search(folder, header, netlist)
    except divider_runs.RunError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    # a search that ends without a code is a result, not a failed run
    if code is None:
        print("trim: no code divides at both edges", file=sys.stderr)
    else:
        print(f"trim_code = {code}")
    print(f"trim_found = {int(code is not None)}")
    print(f"trim_recorded = {int(code == recorded)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
