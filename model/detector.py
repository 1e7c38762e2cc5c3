from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr

from eye import (CONDITION_B0, CONDITION_B1, PROBABILITY_FLOOR, SIGMA_JITTER, SIGMA_NOISE,
                 TABLE_FULL_SCALE, TABLE_MAX, _positive, _vector, statistical_eye)


# DETECTOR TABLES

@dataclass
class Tables:
    phase: np.ndarray       # phase index of each slicer
    threshold: np.ndarray   # V
    llr: np.ndarray         # nats, [slicer, prev, out]
    table: np.ndarray       # int8, [slicer, prev, out]
    scale: float            # table counts per nat


def quantise(llr, full_scale=None):
    """Signed 8-bit tables with one scale for every slicer; full_scale (nats) maps to 127.

    By default the largest entry sets the full scale, up to TABLE_FULL_SCALE, and larger entries
    saturate. The floor on probabilities lets an entry reach 69 nats, and a scale set by it would
    leave about two counts a nat for the entries that decide."""
    llr = np.asarray(llr, dtype=float)
    if llr.size == 0 or not np.all(np.isfinite(llr)):
        raise ValueError("log-likelihoods are empty or non-finite")
    if full_scale is None:
        full_scale = min(max(float(np.max(np.abs(llr))), 1.0), TABLE_FULL_SCALE)
    full_scale = _positive("full_scale", full_scale)
    scale = TABLE_MAX / full_scale
    table = np.clip(np.rint(llr * scale), -TABLE_MAX, TABLE_MAX).astype(np.int8)
    return table, scale


def _llr(p_one, p_zero):
    return np.log(np.maximum(p_one, PROBABILITY_FLOOR)) - np.log(np.maximum(p_zero, PROBABILITY_FLOOR))


def llr_tables(eyes, thresholds, full_scale=None):
    """Tables for slicers at thresholds[p] (V) sampling the eye eyes[p]; slicers are phase-major."""
    if eyes is None or thresholds is None or len(eyes) == 0:
        raise ValueError("eyes and thresholds are missing")
    if len(eyes) != len(thresholds):
        raise ValueError(f"{len(eyes)} eyes but {len(thresholds)} threshold sets")
    phase, threshold, llr = [], [], []
    for p, (eye, values) in enumerate(zip(eyes, thresholds)):
        values = np.atleast_1d(np.asarray(values, dtype=float))
        if values.size == 0:
            continue
        _vector(f"thresholds of phase {p}", values)
        above = eye.above(values)
        below = eye.below(values)
        entry = np.empty((values.size, 2, 2))
        entry[:, :, 1] = _llr(above[1], above[0]).T
        entry[:, :, 0] = _llr(below[1], below[0]).T
        phase.append(np.full(values.size, p))
        threshold.append(values)
        llr.append(entry)
    if not llr:
        raise ValueError("no slicer thresholds given")
    llr = np.concatenate(llr)
    table, scale = quantise(llr, full_scale)
    return Tables(np.concatenate(phase), np.concatenate(threshold), llr, table, scale)


GROUPS = ("a0", "a1", "b0", "b1")   # phase A and B, even and odd UI


def group_tables(h, dt, ui, instants, thresholds, sigma_noise=SIGMA_NOISE,
                 sigma_jitter=SIGMA_JITTER, s_init=0.0, full_scale=None):
    """int8 tables [slicer, prev, out] of the twelve slicers, slicer 3 * group + level, and their scale.

    instants (s) and thresholds (V, three per group) are keyed by group name, so that the
    even and odd groups of a phase can carry their own clock skew and DAC codes.
    """
    if instants is None or thresholds is None:
        raise ValueError("instants and thresholds are missing")
    missing = [g for g in GROUPS if g not in instants or g not in thresholds]
    if missing:
        raise ValueError(f"groups {missing} are missing")
    eyes = [statistical_eye(h, dt, instants[g], ui, sigma_noise, sigma_jitter, s_init) for g in GROUPS]
    tables = llr_tables(eyes, [thresholds[g] for g in GROUPS], full_scale)
    return tables.table, tables.scale


# DETECTOR

def slicer_outputs(samples, tables):
    """Slicer bits from sampled values, samples[p] at each UI's phase p, shape (slicers, UI)."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim == 1:
        samples = samples[None, :]
    if samples.size == 0 or not np.all(np.isfinite(samples)):
        raise ValueError("samples are empty or non-finite")
    if samples.shape[0] <= tables.phase.max():
        raise ValueError(f"samples hold {samples.shape[0]} phases, tables need {tables.phase.max() + 1}")
    return (samples[tables.phase] > tables.threshold[:, None]).astype(np.int8)


def detect(outputs, tables, prev=0, quantised=True):
    """Decision-feedback per-bit MAP: both sums ahead, then the previous decision selects."""
    outputs = np.asarray(outputs)
    if outputs.ndim != 2 or outputs.size == 0:
        raise ValueError("outputs must be a non-empty (slicers, UI) array")
    if outputs.shape[0] != len(tables.phase):
        raise ValueError(f"outputs hold {outputs.shape[0]} slicers, tables {len(tables.phase)}")
    if not np.all((outputs == 0) | (outputs == 1)):
        raise ValueError("outputs must hold only 0 and 1")
    entries = tables.table.astype(np.int64) if quantised else tables.llr
    slicer = np.arange(outputs.shape[0])[:, None]
    sums = [entries[slicer, p, outputs.astype(np.int64)].sum(axis=0) for p in (0, 1)]
    candidates = np.stack([sums[0] > 0, sums[1] > 0]).astype(np.int8)
    decisions = np.empty(outputs.shape[1], dtype=np.int8)
    decision = int(prev)
    for i in range(outputs.shape[1]):
        decision = candidates[decision, i]
        decisions[i] = decision
    return decisions


# ERROR RATE FROM THE JOINT EYE

def _region_sums(entries, order):
    # Detector sum for each region of one phase: slicers below the region read 1
    entries = entries[order]
    count = len(order)
    sums = np.empty((2, count + 1))
    for prev in (0, 1):
        ones = np.concatenate(([0.0], np.cumsum(entries[:, prev, 1])))
        zeros = np.concatenate((np.cumsum(entries[::-1, prev, 0])[::-1], [0.0]))
        sums[prev] = ones + zeros
    return sums


def sum_distribution(samples, thresholds, sigma, entries, whole=True):
    """Distribution of one phase's detector sum, given its noiseless sample values.

    Each slicer adds its own independent noise (sigma, V rms) and reads 1 above its threshold;
    entries[k] = (table value for output 0, for output 1) are integers, or any finite values
    when whole is false. Returns the reachable sums and their probabilities, shape
    (len(samples), number of sums).
    """
    samples = np.asarray(samples, dtype=float)
    thresholds = np.atleast_1d(np.asarray(thresholds, dtype=float))
    entries = np.asarray(entries)
    if entries.shape != (thresholds.size, 2) or not np.all(np.isfinite(entries)):
        raise ValueError("entries must be finite pairs, one for each threshold")
    if whole:
        if not np.all(entries == np.round(entries)):
            raise ValueError("entries must be integer pairs, one for each threshold")
        entries = entries.astype(np.int64)
    else:
        entries = entries.astype(float)
    sigma = _positive("slicer sigma", sigma)

    # Only the reachable sums are carried, at most two to the number of slicers, where the whole
    # span of sums can be thousands wide.
    sums = np.zeros(1, dtype=entries.dtype)
    probability = np.ones((samples.size, 1))
    for threshold, (zero, one) in zip(thresholds, entries):
        z = (samples - threshold) / sigma
        reached = np.union1d(sums + zero, sums + one)
        step = np.zeros((samples.size, reached.size))
        for value, weight in ((zero, ndtr(-z)), (one, ndtr(z))):
            step[:, np.searchsorted(reached, sums + value)] += weight[:, None] * probability
        sums, probability = reached, step
    return sums, probability


def error_rate(joint, tables, quantised=True):
    """Detector error per bit from the joint eye, with correct feedback and the tables' own thresholds.

    The front end's noise and the jitter are in the joint eye's grid; each slicer's own noise is
    independent, so every pattern of slicer outputs is counted, not only the ordered ones. With
    quantised false the detector sums the unquantised log-likelihoods.
    """
    if tables.phase.max() > 1:
        raise ValueError("the joint eye holds two phases at most")
    members = [np.flatnonzero(tables.phase == p) for p in (0, 1)]
    entries = tables.table.astype(np.int64) if quantised else tables.llr
    error = 0.0
    for c in range(4):
        prev, b0 = CONDITION_B1[c], CONDITION_B0[c]
        sums, probability = [], []
        for p in (0, 1):
            if members[p].size == 0:
                sums.append(np.zeros(1, dtype=entries.dtype))
                probability.append(np.ones((joint.size[p], 1)))
                continue
            values, share = sum_distribution(joint.grid(p, c), tables.threshold[members[p]],
                                             joint.sigma[p, c], entries[members[p], prev], quantised)
            sums.append(values)
            probability.append(share)
        wrong = ((sums[0][:, None] + sums[1][None, :]) > 0) != b0
        if members[1].size == 0:
            pattern = joint.marginal[0][c] @ probability[0]
            error += 0.25 * pattern[wrong[:, 0]].sum()
            continue
        pair = probability[0].T @ (joint.skewed[c].T @ probability[1])
        error += 0.25 * pair[wrong].sum()
    return float(error)


PATTERN_SLICERS = 8         # slicers of one phase whose joint patterns are counted, at most


def pattern_distribution(samples, thresholds, sigma):
    """Distribution of the pattern of slicer outputs, each slicer with its own noise (sigma, V rms),
    given the noiseless sample values; bit k of a pattern is slicer k's output, shape (len(samples), 2**slicers)."""
    samples = np.asarray(samples, dtype=float)
    thresholds = np.atleast_1d(np.asarray(thresholds, dtype=float))
    if thresholds.size > PATTERN_SLICERS:
        raise ValueError(f"{thresholds.size} slicers at one phase, patterns are counted for {PATTERN_SLICERS} at most")
    sigma = _positive("slicer sigma", sigma)
    probability = np.ones((samples.size, 1))
    for threshold in thresholds:
        z = (samples - threshold) / sigma
        probability = np.concatenate((probability * ndtr(-z)[:, None], probability * ndtr(z)[:, None]), axis=1)
    return probability


def pattern_error_rate(joint, thresholds):
    """Error per bit of the joint-count detector, which decides by MAP on the joint pattern of every
    slicer's output and the previous bit, as counts of those patterns would give it, with correct
    feedback. It is the least error that any detector of these slicers' bits can reach, so it bounds
    the summed detector, whose tables add the slicers' log-likelihoods as if they were independent."""
    thresholds = [np.atleast_1d(np.asarray(t, dtype=float)) for t in thresholds]
    if not 1 <= len(thresholds) <= 2:
        raise ValueError("one or two threshold sets are needed")
    while len(thresholds) < 2:
        thresholds.append(np.empty(0))
    pair = []
    for c in range(4):
        patterns = [pattern_distribution(joint.grid(p, c), thresholds[p], joint.sigma[p, c]) for p in (0, 1)]
        pair.append(patterns[0].T @ (joint.skewed[c].T @ patterns[1]))
    error = 0.0
    for prev in (0, 1):
        error += 0.25 * np.minimum(pair[prev], pair[2 + prev]).sum()
    return float(error)
