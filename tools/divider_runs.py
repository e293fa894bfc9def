"""Runs of the divide deck from the command benches (sensitivity, trim, model).

Each run writes its own deck: the corner's header and cells from signoff,
then benches/divide.spice with $ROOT filled in and the chosen parameters
set last, which ngspice lets override the deck's own values.
"""

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import divides  # noqa: E402

# the settings that signoff's own runs start from
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

RUN_TIMEOUT_S = 1800


class RunError(Exception):
    pass


def environment():
    """Header and cell netlist that signoff hands a command bench."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        raise RunError(f"{missing.args[0]} is not set, run this through signoff") from None
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise RunError(f"{path}: no such file")
    return pathlib.Path(header), pathlib.Path(netlist), pathlib.Path(folder)


def write_deck(path, header, netlist, params, template="benches/divide.spice"):
    text = (ROOT / template).read_text()
    lines = text.replace("$ROOT", str(ROOT)).splitlines()
    title, body = lines[0], lines[1:]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    overrides = [f".param {name} = {value:.6g}" for name, value in params.items()]
    deck = [title, f".include {header}", f".include {netlist}", *body, *overrides, ".end", ""]
    path.write_text("\n".join(deck))


def simulate(folder, name, header, netlist, params, template="benches/divide.spice",
             record_name="divide.dat"):
    """One ngspice run in folder/name; returns the path of its record."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    record = run / record_name
    if record.exists():
        record.unlink()
    deck = run / "run.sp"
    write_deck(deck, header, netlist, params, template)
    with open(run / "run.log", "w") as log:
        try:
            # the benches' nested includes name $ROOT, which ngspice reads
            # from the environment
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT_S,
                                  env={**os.environ, "ROOT": str(ROOT)})
        except subprocess.TimeoutExpired:
            raise RunError(f"{run}: ngspice timed out") from None
    if done.returncode != 0:
        raise RunError(f"{run}: ngspice exited with {done.returncode}, see run.log")
    if not record.is_file():
        raise RunError(f"{run}: ngspice wrote no record, see run.log")
    return record


def divides_at(folder, name, header, netlist, params):
    """True when the run divides; a broken record raises."""
    record = simulate(folder, name, header, netlist, params)
    try:
        time, vin, vout = divides.read_record(record)
        result = divides.measure(time, vin, vout, divides.WINDOW_START, divides.WINDOW_PERIODS)
    except divides.RecordError as error:
        raise RunError(f"{record}: {error}") from None
    return bool(result["divides"]), result
