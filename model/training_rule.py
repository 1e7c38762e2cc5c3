import numpy as np

from prbs import prbs7

LEVEL_ORDER = (1, 0, 2)     # middle, low, high
CODE_MIN, CODE_MAX = -64, 63
TABLE_LIMIT = 127


# MAP ERROR OF COUNTS

def map_error(counts):
    """Errors of a MAP decision on joint counts n[b0][b1][pattern]: sum of min(n0, n1)."""
    counts = np.asarray(counts)
    if counts.ndim != 3 or counts.shape[:2] != (2, 2) or counts.shape[2] == 0:
        raise ValueError(f"counts must be shaped (2, 2, patterns), got {counts.shape}")
    if not np.all(np.isfinite(counts)) or np.any(counts < 0):
        raise ValueError("counts must be finite and not negative")
    return np.minimum(counts[0], counts[1]).sum()


# TIE RULE

def pick(errors, taken=()):
    """Index of the candidate the training takes: least error, then the longest run of
    consecutive least-error candidates (a taken index splits runs, the first run wins
    equal lengths), then that run's middle, the lower one for an even length."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or np.any(np.isnan(errors)):
        raise ValueError("errors must be a non-empty vector without NaN")
    free = np.ones(errors.size, dtype=bool)
    for index in taken:
        if not 0 <= int(index) < errors.size:
            raise ValueError(f"taken index {index} is outside the candidates")
        free[int(index)] = False
    if not free.any():
        raise ValueError("every candidate is taken")
    least = errors[free].min()
    tied = free & (errors == least)

    best_start, best_length = None, 0
    start = None
    for i in range(errors.size + 1):
        inside = i < errors.size and tied[i]
        if inside and start is None:
            start = i
        elif not inside and start is not None:
            if i - start > best_length:
                best_start, best_length = start, i - start
            start = None
    return best_start + (best_length - 1) // 2


# GREEDY PLACEMENT OF ONE GROUP

def place_group(counts, candidates, order=LEVEL_ORDER, skip=()):
    """Offsets t of one group's slicers, placed one at a time.

    counts(placed, level, t) gives n[b0][b1][pattern] for the slicers in `placed`
    (level: t) with `level` added at t. Levels in `skip` are left out. Returns
    ({level: t}, {level: errors over candidates}).
    """
    candidates = np.asarray(candidates)
    if candidates.ndim != 1 or candidates.size == 0 or np.any(np.diff(candidates) != 1):
        raise ValueError("candidates must be consecutive integers")
    placed, trace = {}, {}
    for level in order:
        if level in skip:
            continue
        taken = [int(np.flatnonzero(candidates == t)[0]) for t in placed.values() if t in candidates]
        errors = np.array([np.inf if i in taken else map_error(counts(placed, level, int(t)))
                           for i, t in enumerate(candidates)])
        placed[level] = int(candidates[pick(errors, taken)])
        trace[level] = errors
    return placed, trace


# MODEL PROBABILITIES

def region_probabilities(eye, thresholds):
    """P(sample in region r | b0, b1) for sorted region edges, shape (2, 2, len + 1).
    The group's slicers see one sample, so their outputs form a thermometer code."""
    edges = np.sort(np.asarray(thresholds, dtype=float))
    below = eye.below(edges) if edges.size else np.zeros((2, 2, 0))
    cumulative = np.concatenate((np.zeros((2, 2, 1)), below, np.ones((2, 2, 1))), axis=2)
    return np.maximum(np.diff(cumulative, axis=2), 0.0)


def expected_counts(probabilities, bits):
    """Counts of a window of `bits` UIs of the group, a quarter for each (b0, b1), rounded as a counter sees them."""
    return np.rint(np.asarray(probabilities) * bits / 4.0)


def reference_group(eye, transfer, trims, bits, limit, skip=()):
    """The training's placement rule applied to the model's probabilities for one group.

    transfer[level] = (offset V, step V/code) of the slicer; trims[level] its trimmed code;
    a candidate t sets the code to trim + t, saturated to -64..63. Returns ({level: t},
    {level: threshold V}).
    """
    def threshold(level, t):
        offset, step = transfer[level]
        return offset + step * min(CODE_MAX, max(CODE_MIN, trims[level] + t))

    def counts(placed, level, t):
        edges = [threshold(other, value) for other, value in placed.items()] + [threshold(level, t)]
        return expected_counts(region_probabilities(eye, edges), bits)

    placed, _ = place_group(counts, np.arange(-limit, limit + 1), skip=skip)
    return placed, {level: threshold(level, t) for level, t in placed.items()}


# TABLES

def table_entries(hits, totals, scale):
    """Entries [prev][out] of one slicer from its hits h[b0][b1] and UIs N[b0][b1], each floored at one."""
    hits = np.asarray(hits, dtype=float)
    totals = np.asarray(totals, dtype=float)
    if hits.shape != (2, 2) or totals.shape != (2, 2):
        raise ValueError("hits and totals must be 2 x 2")
    if np.any(totals <= 0) or np.any(hits < 0) or np.any(hits > totals):
        raise ValueError("every condition needs UIs, and hits within 0..N")
    one = np.maximum(hits, 1) / totals
    zero = np.maximum(totals - hits, 1) / totals
    entries = np.empty((2, 2))
    for prev in (0, 1):
        entries[prev, 1] = np.log2(one[1, prev]) - np.log2(one[0, prev])
        entries[prev, 0] = np.log2(zero[1, prev]) - np.log2(zero[0, prev])
    return np.clip(np.rint(scale * entries), -TABLE_LIMIT, TABLE_LIMIT).astype(int)


def condition_counts(cycles, period=127):
    """UIs N[b0][b1] that one group sees in a table count of `cycles` CKL cycles.

    A group sees two UIs a cycle, and over a whole number of PRBS7 periods every
    position of the pattern is seen equally often, so N is exact whatever the
    count's start: 32 times a period for each pair but (0, 0), which has 31.
    """
    cycles = int(cycles)
    if cycles <= 0 or cycles % period:
        raise ValueError(f"a table count of {cycles} cycles is not a whole number of {period}-cycle periods")
    bits = prbs7(period)
    sent, previous = bits, np.roll(bits, 1)
    pairs = np.array([[np.sum((sent == b0) & (previous == b1)) for b1 in (0, 1)] for b0 in (0, 1)])
    return pairs * (2 * cycles // period)


def reference_tables(eye, thresholds, cycles, scale):
    """Entries [level][prev][out] of one group from the model's probability of a one at each
    threshold, with the exact condition counts of a table count of `cycles` CKL cycles."""
    above = eye.above(np.asarray(thresholds, dtype=float))
    totals = condition_counts(cycles).astype(float)
    return np.array([table_entries(np.rint(above[:, :, i] * totals), totals, scale)
                     for i in range(len(thresholds))])

