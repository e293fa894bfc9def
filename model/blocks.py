"""Block simulations of the model, run at the corner through signoff's header and netlist.

The loop is opened at fb (benches/open_loop.spice): the core takes fb from a
drive at fout, 3 fout or 5 fout that grows at the rate the divide bench
needs, the input buffer drives the quad at fin, and out is loaded by a
second core's fb. The same deck with fb quiet and the divide bench's seed
current gives the size of the mode when the loop starts.
"""

import math
import pathlib
import re
import sys
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import divider_runs  # noqa: E402
import divides  # noqa: E402
import loop_gain  # noqa: E402

from model import loop  # noqa: E402

# drive at fb, peak differential at the centre of the window
DRIVE = 0.01
PHASES = (0.0, 90.0)

# window of the open-loop runs
SETTLE = 3e-9
LEAST_PERIODS = 8
LEAST_WINDOW = 2e-9

# 3 fout to 3 fout gain above which 5 fout is kept
THIRD_SELF = 0.3


class BlockError(Exception):
    pass


def si_value(text):
    try:
        return divides.seconds(text)
    except Exception:
        raise BlockError(f"not a time: {text!r}") from None


def deck_parameter(deck, name):
    found = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", deck.read_text(), re.M)
    if not found:
        raise BlockError(f"{deck}: no {name}")
    return found.group(1)


def divide_bench(drive_deck=ROOT / "benches" / "drive.spice",
                 setup_deck=ROOT / "benches" / "setup.spice",
                 seed_deck=ROOT / "benches" / "seed.spice"):
    """The divide bench's seed and window, from its decks."""
    seed_time = si_value(deck_parameter(drive_deck, "seed_time"))
    seed_current = si_value(deck_parameter(setup_deck, "seed"))

    points = re.findall(r"^\+\s*([0-9.eE+-]+)\s+[0-9.eE+-]+\s*$", seed_deck.read_text(), re.M)
    if len(points) < 2:
        raise BlockError(f"{seed_deck}: no seed wave")
    seed_length = float(points[-1])
    if not seed_length > 0.0:
        raise BlockError(f"{seed_deck}: the seed wave has no length")
    return {"seed_time": seed_time, "seed_length": seed_length, "seed_current": seed_current,
            "window_start": divides.WINDOW_START,
            "target_pp": divides.SWING_LIMIT_MV * 1e-3}


def window(fout):
    periods = max(LEAST_PERIODS, math.ceil(LEAST_WINDOW * fout))
    return SETTLE, periods


def seed_amplitude(time, out, fout, seed_end):
    """Largest peak-to-peak size at fout of out over one output period, from the start to the seed's end."""
    periods = max(1, round(seed_end * fout))
    if time[0] > 0.0 or periods / fout > time[-1]:
        raise BlockError(f"the seed's window, 0 to {periods / fout * 1e9:.3f} ns, "
                         "is not in the record")
    sizes = []
    for period in range(periods):
        grid = np.linspace(period / fout, (period + 1) / fout, loop_gain.POINTS_PER_PERIOD,
                           endpoint=False)
        sizes.append(2.0 * abs(loop_gain.phasor(grid, np.interp(grid, time, out), fout)))
    return max(sizes)


class Corner:
    """Block runs at one corner, each in its own folder under the bench's folder."""

    def __init__(self, corner, pool, code, environment=None):
        self.corner = corner
        self.pool = pool
        self.code = code
        self.header, self.netlist, self.folder = environment or divider_runs.environment()
        self.bench = divide_bench()
        self.seeds = {}
        self.seed_lock = threading.Lock()

    def run(self, name, params, template, record_name):
        return divider_runs.simulate(self.folder, name, self.header, self.netlist,
                                     {**params, "trim_code": self.code}, template, record_name)

    def seed_pp(self, fin, vin):
        """Peak-to-peak differential size of the mode at fout when the loop starts."""
        with self.seed_lock:
            if (fin, vin) not in self.seeds:
                self.seeds[fin, vin] = self.pool.submit(self._seed_pp, fin, vin)
        return self.seeds[fin, vin].result()

    def _seed_pp(self, fin, vin):
        bench = self.bench
        seed_end = bench["seed_time"] + bench["seed_length"]
        params = {"fin": fin, "vin": vin, "vfb": 0.0, "seed": bench["seed_current"],
                  "tstop": seed_end + 0.5e-9}
        record = self.run(f"seed_f{fin / 1e9:.4f}_v{vin * 1e3:.1f}", params,
                          "benches/open_loop.spice", "open_loop.dat")
        time, _, out = divides.read_record(record)
        return seed_amplitude(time, out, fin / 2, seed_end)

    def growth(self, fin, vin):
        bench = self.bench
        allowed = bench["window_start"] - (bench["seed_time"] + bench["seed_length"]) / 2
        return loop.required_growth(self.seed_pp(fin, vin), bench["target_pp"], allowed)

    def drives(self, fin, vin, harmonic, growth):
        """Futures of the two open-loop records with fb driven at one harmonic."""
        fout = fin / 2
        start, periods = window(fout)
        stop = start + periods / fout
        futures = []
        for phase in PHASES:
            params = {"fin": fin, "vin": vin, "vfb": DRIVE, "fb_harmonic": harmonic,
                      "fb_phase": phase, "growth": growth,
                      "growth_time": (start + stop) / 2, "tstop": stop + 0.2e-9}
            name = f"f{fin / 1e9:.4f}_v{vin * 1e3:.1f}/h{harmonic}_p{phase:.0f}"

            def one(params=params, name=name):
                record = self.run(name, params, "benches/open_loop.spice", "open_loop.dat")
                try:
                    return loop_gain.read(record, fout, start, periods, growth)
                except divides.RecordError as error:
                    raise BlockError(f"{record}: {error}") from None

            futures.append(self.pool.submit(one))
        return futures

    def point(self, fin, vin):
        """The model at one input frequency and drive."""
        growth = self.growth(fin, vin)
        pending = {k: self.drives(fin, vin, k, growth) for k in (1, 3)}
        records = [future.result() for futures in pending.values() for future in futures]
        try:
            gains = loop_gain.gains_from(records)
            harmonics = (1, 3)
            if abs(gains[3, 3][1]) > THIRD_SELF:
                records += [future.result() for future in self.drives(fin, vin, 5, growth)]
                gains = loop_gain.gains_from(records)
                harmonics = (1, 3, 5)
            named = loop_gain.named(gains)
            found = loop.margin(gains, harmonics)
        except (divides.RecordError, loop.LoopError) as error:
            raise BlockError(f"{self.corner} {fin / 1e9:.3f} GHz {vin * 1e3:.0f} mV: "
                             f"{error}") from None
        return {"corner": self.corner, "fin": fin, "vin": vin, "margin": found,
                "growth": growth, "seed_pp": self.seed_pp(fin, vin), "harmonics": list(harmonics),
                **{name: [value.real, value.imag] for name, value in named.items()}}
