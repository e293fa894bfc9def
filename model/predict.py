"""Lock band and sensitivity from the margin of the divided mode.

margin_at(fin, vin) is the model at one point. The band edge at a drive is
where the margin passes 1 beyond a frequency that divides, and the
sensitivity is the drive at which it passes 1. Both are found on a few
points and straight lines in log margin between them, so each costs a
handful of block runs.
"""

import concurrent.futures

from model import loop

# refinement stops when the bracket is this fraction of the edge
TOLERANCE = 0.02
REFINE_STEPS = 3

# a new point stays this fraction of the bracket away from its ends
GUARD = 0.1


def evaluate(margin_at, xs, workers):
    """margin_at at every x, a few at once; returns margins in the order of xs."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(margin_at, xs))


def refine(margin_at, inside, outside, logarithmic_x=False):
    """Narrow (x, margin) brackets about the crossing; returns the crossing and the brackets."""
    for _ in range(REFINE_STEPS):
        guess = loop.crossing(*inside, *outside, logarithmic_x)
        width = abs(outside[0] - inside[0])
        if width <= TOLERANCE * guess:
            break
        low, high = sorted((inside[0], outside[0]))
        guess = min(max(guess, low + GUARD * width), high - GUARD * width)
        found = margin_at(guess)
        if found >= 1.0:
            inside = (guess, found)
        else:
            outside = (guess, found)
    return loop.crossing(*inside, *outside, logarithmic_x), inside, outside


def band_edge(margin_at, inside, beyond, workers=1):
    """Edge of the band from inside outwards through the frequencies in beyond.

    beyond runs away from inside, and is tried workers points at a time until
    one of them no longer divides."""
    last = (inside, margin_at(inside))
    if last[1] < 1.0:
        raise loop.LoopError(f"the model does not divide at {inside / 1e9:.3f} GHz, "
                             f"margin {last[1]:.3g}")
    outside = None
    for first in range(0, len(beyond), workers):
        batch = beyond[first:first + workers]
        for fin, found in zip(batch, evaluate(margin_at, batch, workers)):
            if found < 1.0:
                outside = (fin, found)
                break
            last = (fin, found)
        if outside:
            break
    if outside is None:
        raise loop.LoopError(f"the model still divides at {beyond[-1] / 1e9:.3f} GHz, "
                             "the edge lies further out")
    return refine(margin_at, last, outside)


class AboveSearch(loop.LoopError):
    """No drive up to the top of the search divides."""


def sensitivity(margin_at, start=0.09, ratio=1.5, lowest=0.02, highest=0.45):
    """Smallest drive that divides, stepping by ratio from start until it is bracketed."""
    drive, found = start, margin_at(start)
    step = 1.0 / ratio if found >= 1.0 else ratio
    while True:
        following = drive * step
        if not lowest <= following <= highest:
            side = "below" if step < 1.0 else "above"
            error = loop.LoopError if step < 1.0 else AboveSearch
            raise error(f"the model's sensitivity lies {side} "
                        f"{drive * 1e3:.0f} mV, outside the search")
        margin = margin_at(following)
        if (margin >= 1.0) != (found >= 1.0):
            break
        drive, found = following, margin
    inside, outside = ((drive, found), (following, margin)) if found >= 1.0 else \
        ((following, margin), (drive, found))
    return refine(margin_at, inside, outside, logarithmic_x=True)


def bisect_edge(divides_at, inside, outside, steps):
    """Edge between a frequency that divides and one that does not, by bisection."""
    for _ in range(steps):
        middle = 0.5 * (inside + outside)
        if divides_at(middle):
            inside = middle
        else:
            outside = middle
    return 0.5 * (inside + outside), inside, outside
