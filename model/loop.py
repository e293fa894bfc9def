"""Division condition of the Miller loop, folded onto fout.

A tone V at harmonic j of fout at fb gives out at harmonic k as
a V + b conj(V): a is the direct path and b the conjugating one, where the
quad turns the tone round the LO. We close the loop (fb = out) and solve the
tones above fout through it. fout then sees V1 -> p V1 + q conj(V1), and the
divided mode holds where |q| = |1 - p|. The margin |q| / |1 - p| is above 1
where the mode grows. With fout and 3 fout and the main paths alone it is
|g1| / |1 - g13 g31|, and the LO phase cancels in both.

When every gain is taken for tones that grow as exp(growth t), the same
margin says whether the mode grows at least that fast.
"""

import math

import numpy as np


class LoopError(Exception):
    pass


def loop_matrices(gains, harmonics):
    size = len(harmonics)
    direct = np.zeros((size, size), complex)
    conjugate = np.zeros((size, size), complex)
    for column, j in enumerate(harmonics):
        for row, k in enumerate(harmonics):
            if (j, k) not in gains:
                raise LoopError(f"no drive at {j} fout, the margin needs it")
            direct[row, column], conjugate[row, column] = gains[j, k]
    return direct, conjugate


def real_map(direct, conjugate):
    """V -> A V + B conj(V) as a real matrix on (Re V1, Im V1, Re V3, Im V3, ...)."""
    size = len(direct)
    real = np.zeros((2 * size, 2 * size))
    for row in range(size):
        for column in range(size):
            a, b = direct[row, column], conjugate[row, column]
            real[2 * row:2 * row + 2, 2 * column:2 * column + 2] = [
                [a.real + b.real, -a.imag + b.imag],
                [a.imag + b.imag, a.real - b.real]]
    return real


def folded(gains, harmonics=(1, 3)):
    """(p, q): the loop seen from fout, with the other tones closed."""
    if harmonics[0] != 1:
        raise ValueError("fout must come first")
    loop = real_map(*loop_matrices(gains, harmonics))
    own, rest = loop[:2, :2], loop[2:, 2:]
    if len(rest):
        closed = np.eye(len(rest)) - rest
        if np.linalg.cond(closed) > 1e12:
            raise LoopError("the loop through 3 fout and 5 fout alone is at its "
                            "threshold, fout can't be folded")
        own = own + loop[:2, 2:] @ np.linalg.solve(closed, loop[2:, :2])
    p = complex(own[0, 0] + own[1, 1], own[1, 0] - own[0, 1]) / 2
    q = complex(own[0, 0] - own[1, 1], own[1, 0] + own[0, 1]) / 2
    return p, q


def margin(gains, harmonics=(1, 3)):
    p, q = folded(gains, harmonics)
    distance = abs(1.0 - p)
    return abs(q) / distance if distance > 0.0 else float("inf")


def two_tone_margin(g1, g13, g31):
    return abs(g1) / abs(1.0 - g13 * g31)


def required_growth(seed_pp, target_pp, allowed):
    """Growth rate (1/s) that takes the divided mode from seed_pp to target_pp in allowed seconds."""
    if not (seed_pp > 0.0 and target_pp > 0.0 and allowed > 0.0):
        raise LoopError(f"growth needs a positive seed, target and time, not {seed_pp:g} V, "
                        f"{target_pp:g} V and {allowed:g} s")
    return max(0.0, math.log(target_pp / seed_pp) / allowed)


def crossing(x0, margin0, x1, margin1, logarithmic_x=False):
    """Where the margin passes 1 between two points, by straight lines in log margin."""
    if margin0 <= 0.0 or margin1 <= 0.0:
        raise LoopError("a margin of zero or less has no logarithm")
    y0, y1 = math.log(margin0), math.log(margin1)
    if y0 * y1 > 0.0:
        raise LoopError(f"margins {margin0:.3g} and {margin1:.3g} are on the same side of 1")
    if y0 == y1:
        return x0
    u0, u1 = (math.log(x0), math.log(x1)) if logarithmic_x else (x0, x1)
    u = u0 + (u1 - u0) * y0 / (y0 - y1)
    return math.exp(u) if logarithmic_x else u
