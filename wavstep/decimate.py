import numpy as np

from .loop import LEVELS, VREF, feedback

FULL_SCALE_CODE = 32768


def weights(cycles):
    """A[n] = n(n-1)/2 for n = 0 .. P+1."""
    n = np.arange(cycles + 2, dtype=np.int64)
    return n * (n - 1) // 2


def weight_energy(cycles):
    return int(np.sum(weights(cycles) ** 2))


def matched_sum(decisions):
    """sum(A[n] Z[n]) of one conversion's decisions m[0..P+1], in integers."""
    levels = np.asarray(decisions, dtype=np.int64)
    if levels.ndim != 1 or len(levels) < 3 or np.any((levels < 0) | (levels > LEVELS)):
        raise ValueError(f"a conversion needs at least three decisions between 0 and {LEVELS}, got {list(decisions)}")
    first, second, total = 0, 0, 0
    for n, m in enumerate(levels):
        v = 2 * int(m) - LEVELS
        z = v + second
        total += (n * (n - 1) // 2) * z
        first, second = first + v, second + first + 2 * v
    return total


def code(decisions):
    """The 16-bit signed result: +-VREF maps to +-32768, rounded half up, saturated."""
    cycles = len(decisions) - 2
    numerator = FULL_SCALE_CODE * matched_sum(decisions)
    denominator = LEVELS * weight_energy(cycles)
    value = (2 * numerator + denominator) // (2 * denominator)
    return max(-FULL_SCALE_CODE, min(FULL_SCALE_CODE - 1, value))


def estimate(decisions, vref=VREF):
    """The input in volts, unrounded."""
    cycles = len(decisions) - 2
    return vref * matched_sum(decisions) / (LEVELS * weight_energy(cycles))


def from_residue(decisions, x2, vref=VREF):
    """The input in volts from the decisions and the x2 that the final decision reads.

    After N = P + 1 loop cycles the loop leaves x2[N] = u N(N-1)/4 - 1/2 sum_k sum_j<k v[j] - sum_k v[k],
    with no quantization error, so the last decision itself is not used.
    """
    levels = np.asarray(decisions, dtype=np.int64)
    if levels.ndim != 1 or len(levels) < 3 or np.any((levels < 0) | (levels > LEVELS)):
        raise ValueError(f"a conversion needs at least three decisions between 0 and {LEVELS}, got {list(decisions)}")
    if x2 is None or not np.isfinite(x2):
        raise ValueError(f"the final x2 is missing or not a number: {x2}")
    v = feedback(levels[:-1], vref)
    cycles = len(v)
    running = np.concatenate(([0.0], np.cumsum(v)[:-1]))
    return 4 * (x2 + 0.5 * np.sum(running) + np.sum(v)) / (cycles * (cycles - 1))
