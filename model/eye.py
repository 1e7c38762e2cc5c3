from dataclasses import dataclass, field

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view
from scipy.special import ndtr

UI = 0.8e-9                 # s, 1.25 GBd
UI_HALF_SPEED = 1.6e-9      # s, 625 MBd
SIGMA_NOISE = 1.5e-3        # V rms at the slicer input
SIGMA_JITTER = 8e-12        # s rms
THRESHOLD_LIMIT = 0.12      # V, usable DAC range
THRESHOLD_STEP = 1e-3       # V, candidate grid
EYE_STEP = 0.05e-3          # V, single-phase eye
JOINT_STEP = 0.1e-3         # V, joint eye of two phases for error rates
PLACE_STEP = 0.2e-3         # V, joint eye while placing
SCAN_STEP = 1e-3            # V, joint eye during the phase scan
SCAN_THRESHOLD_STEP = 2e-3  # V, candidate grid during the phase scan
THRESHOLD_SIGMA = 5e-3      # V rms, threshold error assumed while placing
PROBABILITY_FLOOR = 1e-30   # bounds every table entry to 69 nats
TABLE_MAX = 127

# Conditions are indexed c = 2*b0 + b1, so prev = c % 2 and b0 = c // 2.
CONDITION_B0 = np.array([0, 0, 1, 1])
CONDITION_B1 = np.array([0, 1, 0, 1])


# INPUT CHECKS

def _vector(name, values, minimum_length=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum_length:
        raise ValueError(f"{name} needs at least {minimum_length} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _positive(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and positive, got {value}")
    return value


def _non_negative(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    value = float(value)
    if not np.isfinite(value) or value < 0:
        raise ValueError(f"{name} must be finite and not negative, got {value}")
    return value


def _bits(name, values, minimum_length=1):
    array = _vector(name, values, minimum_length)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.int8)


def _pulse(h, dt):
    return _vector("pulse h", h, 2), _positive("dt", dt)


def _instant(h, dt, t):
    t = float(t)
    if not np.isfinite(t) or t < 0 or t > (len(h) - 1) * dt:
        raise ValueError(f"sampling instant {t} s is outside the pulse grid")
    return t


# CURSORS

@dataclass
class Cursors:
    index: np.ndarray   # bit n relative to the current one, 1 = previous, -1 = next
    value: np.ndarray   # V per unit symbol
    slope: np.ndarray   # V/s


def cursors(h, dt, ui, t, index=None):
    h, dt = _pulse(h, dt)
    ui = _positive("ui", ui)
    t = _instant(h, dt, t)
    span = (len(h) - 1) * dt
    if index is None:
        index = np.arange(int(np.ceil(-t / ui)), int(np.floor((span - t) / ui)) + 1)
    grid = dt * np.arange(len(h))
    times = t + index * ui
    value = np.interp(times, grid, h, left=0.0, right=0.0)
    slope = np.interp(times, grid, np.gradient(h, dt), left=0.0, right=0.0)
    return Cursors(np.asarray(index), value, slope)


def _split(cursor_value, cursor_slope, index, sigma_noise, sigma_jitter, s_init):
    # Jitter enters through each cursor's local slope: exactly for b0 and b1,
    # and for the other bits by their rms slope, which is pattern-averaged.
    main = index == 0
    previous = index == 1
    others = ~(main | previous)
    h0 = cursor_value[main].sum()
    h1 = cursor_value[previous].sum()
    s0 = 2.0 * CONDITION_B0 - 1.0
    s1 = 2.0 * CONDITION_B1 - 1.0
    level = s0 * h0 + s1 * h1 - s_init * cursor_value.sum()
    edge = s0 * cursor_slope[main].sum() + s1 * cursor_slope[previous].sum()
    variance = sigma_noise**2 + sigma_jitter**2 * (edge**2 + np.sum(cursor_slope[others] ** 2))
    return level, np.sqrt(variance), others


# GRID CONVOLUTION

def _spread(shift, step):
    # Mean-preserving split over two bins
    position = shift / step
    low = int(np.floor(position))
    fraction = position - low
    pairs = [(low, 1.0 - fraction)]
    if fraction > 0:
        pairs.append((low + 1, fraction))
    return pairs


def _half_width(shifts, step):
    return int(np.sum(np.ceil(np.abs(shifts) / step))) + 1


def _convolve_isi(du, dv, step):
    """Distribution of sum s_k (du_k, dv_k) over equiprobable s_k = +-1, on a grid."""
    width_u = _half_width(du, step)
    width_v = _half_width(dv, step)
    current = np.zeros((2 * width_u + 1, 2 * width_v + 1))
    buffer = np.zeros_like(current)
    current[width_u, width_v] = 1.0
    low_u = high_u = width_u
    low_v = high_v = width_v

    # Small cursors go first, so that the occupied box stays small for most steps.
    for k in np.argsort(np.maximum(np.abs(du), np.abs(dv))):
        moves = []
        for sign in (1.0, -1.0):
            for move_u, weight_u in _spread(sign * du[k], step):
                for move_v, weight_v in _spread(sign * dv[k], step):
                    moves.append((move_u, move_v, 0.5 * weight_u * weight_v))
        new_low_u = low_u + min(m[0] for m in moves)
        new_high_u = high_u + max(m[0] for m in moves)
        new_low_v = low_v + min(m[1] for m in moves)
        new_high_v = high_v + max(m[1] for m in moves)
        buffer[new_low_u:new_high_u + 1, new_low_v:new_high_v + 1] = 0.0
        source = current[low_u:high_u + 1, low_v:high_v + 1]
        for move_u, move_v, weight in moves:
            buffer[low_u + move_u:high_u + 1 + move_u, low_v + move_v:high_v + 1 + move_v] += weight * source
        current[low_u:high_u + 1, low_v:high_v + 1] = 0.0
        current, buffer = buffer, current
        low_u, high_u, low_v, high_v = new_low_u, new_high_u, new_low_v, new_high_v
    return current, width_u, width_v


# REGION PROBABILITIES

def _region(below_low, above_low, below_high, above_high):
    # Subtract the tail that is small, so that a region deep in a tail keeps its
    # relative accuracy. Between the edges the region is not small, and either works.
    if np.isscalar(below_low) and below_low == 0.0:
        return below_high
    if np.isscalar(above_high) and above_high == 0.0:
        return above_low
    return np.where(below_high < 0.5, below_high - below_low, above_low - above_high)


def _regions(edges, y, sigma):
    """P(edges[r-1] < y + noise < edges[r]) for each region r, edges sorted, shape (len+1, len(y))."""
    bounds = np.concatenate(([-np.inf], np.sort(edges), [np.inf]))[:, None]
    below = ndtr((bounds - y) / sigma)
    above = ndtr((y - bounds) / sigma)
    return np.maximum(_region(below[:-1], above[:-1], below[1:], above[1:]), 0.0)


# SINGLE-PHASE EYE

@dataclass
class Eye:
    time: float             # s from the pulse grid origin
    ui: float               # s
    level: np.ndarray       # V, mean level per condition c = 2*b0 + b1
    sigma: np.ndarray       # V rms, noise and jitter per condition
    voltage: np.ndarray     # V, grid of the other bits' contribution
    isi: np.ndarray         # probability per bin of the other bits' contribution
    spread: float           # V, sum of |cursor| over the other bits

    def above(self, thresholds):
        """P(y > t | b0, b1), shape (2, 2, len(t))."""
        thresholds = np.atleast_1d(np.asarray(thresholds, dtype=float))
        result = np.empty((4, thresholds.size))
        for c in range(4):
            result[c] = ndtr((self.level[c] + self.voltage[None, :] - thresholds[:, None])
                             / self.sigma[c]) @ self.isi
        return result.reshape(2, 2, -1)

    def below(self, thresholds):
        thresholds = np.atleast_1d(np.asarray(thresholds, dtype=float))
        result = np.empty((4, thresholds.size))
        for c in range(4):
            result[c] = ndtr((thresholds[:, None] - self.level[c] - self.voltage[None, :])
                             / self.sigma[c]) @ self.isi
        return result.reshape(2, 2, -1)

    def density(self, voltage):
        """Probability density of the noisy sample at the given voltages, shape (2, 2, n), 1/V."""
        voltage = np.atleast_1d(np.asarray(voltage, dtype=float))
        result = np.empty((4, voltage.size))
        for c in range(4):
            z = (voltage[:, None] - self.level[c] - self.voltage[None, :]) / self.sigma[c]
            result[c] = np.exp(-0.5 * z**2) @ self.isi / (self.sigma[c] * np.sqrt(2 * np.pi))
        return result.reshape(2, 2, -1)

    @property
    def margin(self):
        """Worst-case one-tap conditioned opening without noise, V, negative when closed."""
        level = self.level.reshape(2, 2)
        return float(np.min(level[1] - level[0]) / 2 - self.spread)


def statistical_eye(h, dt, t, ui=UI, sigma_noise=SIGMA_NOISE, sigma_jitter=SIGMA_JITTER,
                    s_init=0.0, step=EYE_STEP):
    """Statistical eye at instant t (s). s_init = 0 is the settled state of balanced data."""
    sigma_noise = _non_negative("sigma_noise", sigma_noise)
    sigma_jitter = _non_negative("sigma_jitter", sigma_jitter)
    step = _positive("step", step)
    table = cursors(h, dt, ui, t)
    level, sigma, others = _split(table.value, table.slope, table.index,
                                  sigma_noise, sigma_jitter, s_init)
    if np.any(sigma <= 0):
        raise ValueError("noise and jitter are both zero, so the eye has no spread")
    isi, width, _ = _convolve_isi(table.value[others], np.zeros(others.sum()), step)
    return Eye(time=float(t), ui=float(ui), level=level, sigma=sigma,
               voltage=step * (np.arange(isi.shape[0]) - width), isi=isi.sum(axis=1),
               spread=float(np.abs(table.value[others]).sum()))


# DETECTOR TABLES

@dataclass
class Tables:
    phase: np.ndarray       # phase index of each slicer
    threshold: np.ndarray   # V
    llr: np.ndarray         # nats, [slicer, prev, out]
    table: np.ndarray       # int8, [slicer, prev, out]
    scale: float            # table counts per nat


def quantise(llr, full_scale=None):
    """Signed 8-bit tables with one scale for every slicer; full_scale (nats) maps to 127."""
    llr = np.asarray(llr, dtype=float)
    if llr.size == 0 or not np.all(np.isfinite(llr)):
        raise ValueError("log-likelihoods are empty or non-finite")
    if full_scale is None:
        full_scale = max(float(np.max(np.abs(llr))), 1.0)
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


# WAVEFORMS

def superpose(bits, h, dt, ui, s_init):
    """y(n dt) = sum_k (s_k - s_init) h(n dt - k ui), s = 2b - 1, from a start settled at s_init."""
    bits = _bits("bits", bits)
    h, dt = _pulse(h, dt)
    ui = _positive("ui", ui)
    s_init = float(s_init)
    if not np.isfinite(s_init):
        raise ValueError("s_init must be finite")
    symbols = 2.0 * bits - 1.0 - s_init
    count = int(np.ceil(((len(bits) - 1) * ui) / dt)) + len(h)
    y = np.zeros(count)
    ratio = ui / dt
    whole = int(round(ratio))
    if abs(ratio - whole) < 1e-9:
        impulses = np.zeros(count)
        impulses[np.arange(len(bits)) * whole] = symbols
        return np.convolve(impulses, h)[:count]
    grid = dt * np.arange(len(h))
    for k, symbol in enumerate(symbols):
        if symbol == 0:
            continue
        start = int(np.ceil(k * ratio - 1e-9))
        stop = min(count, start + len(h) + 1)
        t = dt * np.arange(start, stop) - k * ui
        y[start:stop] += symbol * np.interp(t, grid, h, left=0.0, right=0.0)
    return y


def sample(y, times, dt):
    """Linear interpolation of a waveform on the grid n dt at the given times (s)."""
    y = _vector("waveform", y, 2)
    dt = _positive("dt", dt)
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)):
        raise ValueError("sampling times are empty or non-finite")
    if np.any(times < 0) or np.any(times > (len(y) - 1) * dt):
        raise ValueError("sampling times fall outside the waveform")
    return np.interp(times, dt * np.arange(len(y)), y)


# SAMPLING MARGIN

def sampling_margin(values, bits, previous=None):
    """Half the one-tap conditioned opening of sampled values, V, the worst over prev and phases.

    values[..., i] belongs to bits[i], and its previous bit is bits[i - 1], so the first value
    is left out; with previous given, previous[i] is that bit and every value counts.
    """
    if values is None:
        raise ValueError("values are missing")
    if previous is None:
        bits = _bits("bits", bits, 2)
        current, previous = bits[1:], bits[:-1]
        first = 1
    else:
        current = _bits("current bits", bits)
        previous = _bits("previous bits", previous)
        if len(previous) != len(current):
            raise ValueError(f"{len(current)} current bits but {len(previous)} previous bits")
        first = 0
    values = np.asarray(values, dtype=float)
    if values.ndim == 1:
        values = values[None, :]
    if values.ndim != 2 or values.shape[1] != len(current) + first:
        raise ValueError(f"values of shape {values.shape} do not match {len(current) + first} bits")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold non-finite entries")
    margins = []
    for phase in values[:, first:]:
        for prev in (0, 1):
            ones = phase[(current == 1) & (previous == prev)]
            zeros = phase[(current == 0) & (previous == prev)]
            if ones.size == 0 or zeros.size == 0:
                raise ValueError(f"no bit pairs with b0 = {1 if ones.size == 0 else 0} after {prev}")
            margins.append((ones.min() - zeros.max()) / 2)
    return float(min(margins))


def margin_error_pct(model, measured):
    model = float(model)
    measured = float(measured)
    if not np.isfinite(model):
        raise ValueError("model margin is not finite")
    if not np.isfinite(measured) or measured == 0:
        raise ValueError(f"measured margin {measured} is zero or not finite")
    return 100.0 * abs(model - measured) / abs(measured)


# JOINT EYE OF TWO PHASES

class JointEye:
    """Joint distribution of the samples at phases A and B given (b0, b1).

    Both phases see the same bits, so their intersymbol interference is
    convolved jointly on a grid in (yA, yB - yA). Noise and jitter are taken
    independent between the phases. One instant gives a single phase.
    """

    def __init__(self, h, dt, instants, ui=UI, sigma_noise=SIGMA_NOISE,
                 sigma_jitter=SIGMA_JITTER, s_init=0.0, step=JOINT_STEP):
        h, dt = _pulse(h, dt)
        ui = _positive("ui", ui)
        sigma_noise = _non_negative("sigma_noise", sigma_noise)
        sigma_jitter = _non_negative("sigma_jitter", sigma_jitter)
        self.step = _positive("step", step)
        instants = np.atleast_1d(np.asarray(instants, dtype=float))
        if instants.size not in (1, 2):
            raise ValueError("one or two sampling instants are needed")
        self.instants = instants
        times = [_instant(h, dt, t) for t in instants]
        if len(times) == 1:
            times.append(times[0])

        # Cursors over the bits either phase sees
        span = (len(h) - 1) * dt
        index = np.arange(int(np.ceil(-max(times) / ui)), int(np.floor((span - min(times)) / ui)) + 1)
        table = [cursors(h, dt, ui, t, index) for t in times]
        self.level = np.empty((2, 4))
        self.sigma = np.empty((2, 4))
        for p in (0, 1):
            self.level[p], self.sigma[p], others = _split(
                table[p].value, table[p].slope, index, sigma_noise, sigma_jitter, s_init)
        if np.any(self.sigma <= 0):
            raise ValueError("noise and jitter are both zero, so the eye has no spread")
        value_a, value_b = table[0].value[others], table[1].value[others]
        self.spread = np.array([np.abs(value_a).sum(), np.abs(value_b).sum()])

        # Joint ISI on (u, v) = (yA, yB - yA), and the yB grid w = u + v
        self.isi, width_u, width_v = _convolve_isi(value_a, value_b - value_a, self.step)
        size_u, size_v = self.isi.shape
        self.offset_u = -width_u
        self.offset_w = -width_u - width_v
        self.size = (size_u, size_u + size_v - 1)
        self.skewed = np.zeros((self.size[1], size_u))
        rows = np.arange(size_u)[:, None] + np.arange(size_v)[None, :]
        self.skewed[rows, np.arange(size_u)[:, None]] = self.isi
        self.marginal = (self.isi.sum(axis=1), self.skewed.sum(axis=1))

    def grid(self, p, c):
        offset = self.offset_u if p == 0 else self.offset_w
        return self.level[p, c] + self.step * (offset + np.arange(self.size[p]))

    def _other_weights(self, p, regions):
        # Joint ISI summed over phase 1 - p, weighted by that phase's regions
        return regions @ self.skewed if p == 0 else regions @ self.skewed.T

    def probabilities(self, thresholds):
        """P(region A = r, region B = q | c), shape (4, len(A)+1, len(B)+1); thresholds sorted by region."""
        edges = [np.sort(np.atleast_1d(np.asarray(t, dtype=float))) for t in thresholds]
        while len(edges) < 2:
            edges.append(np.empty(0))
        result = []
        for c in range(4):
            region_a = _regions(edges[0], self.grid(0, c), self.sigma[0, c])
            region_b = _regions(edges[1], self.grid(1, c), self.sigma[1, c])
            result.append(region_a @ self._other_weights(0, region_b).T)
        return np.array(result)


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


def error_rate(joint, tables):
    """Detector error per bit from the joint eye, with correct feedback and the tables' own thresholds."""
    if tables.phase.max() > 1:
        raise ValueError("the joint eye holds two phases at most")
    thresholds, orders = [], []
    for p in (0, 1):
        members = np.flatnonzero(tables.phase == p)
        order = members[np.argsort(tables.threshold[members], kind="stable")]
        thresholds.append(tables.threshold[order])
        orders.append(order)
    entries = tables.table.astype(float)
    sums = [_region_sums(entries, order) for order in orders]
    probability = joint.probabilities(thresholds)
    error = 0.0
    for c in range(4):
        prev = CONDITION_B1[c]
        decision = (sums[0][prev][:, None] + sums[1][prev][None, :]) > 0
        error += 0.25 * probability[c][decision != CONDITION_B0[c]].sum()
    return float(error)


# GREEDY PLACEMENT

class _Greedy:
    """Greedy threshold placement on a candidate grid, after the iterative algorithm in
    "Space-time Slicer Architectures for Analog-to-Information Conversion in Channel
    Equalizers", Section IV. The metric is the error of this detector itself rather than
    the paper's overlap metric, and time is restricted to the two phases."""

    LOW, HIGH = -1, -2

    def __init__(self, joint, candidates):
        self.joint = joint
        self.candidates = candidates
        count = len(candidates)
        ratio = (candidates[1] - candidates[0]) / joint.step if count > 1 else 1.0
        stride = int(round(ratio))
        if stride < 1 or abs(ratio - stride) > 1e-6:
            raise ValueError("the candidate step must be a whole number of grid steps")

        # Both tails at every candidate and grid point, from one lattice per phase
        self.below, self.above, self.llr = [], [], []
        for p in (0, 1):
            size = joint.size[p]
            offset = joint.offset_u if p == 0 else joint.offset_w
            lattice = np.arange(stride * (count - 1) + size)
            z = (candidates[0] - joint.level[p][:, None]
                 - joint.step * (offset + size - 1 - lattice)) / joint.sigma[p][:, None]
            below = np.ascontiguousarray(sliding_window_view(ndtr(z), size, axis=1)[:, ::stride, ::-1])
            above = np.ascontiguousarray(sliding_window_view(ndtr(-z), size, axis=1)[:, ::stride, ::-1])
            self.below.append(below)
            self.above.append(above)
            p_above = above @ joint.marginal[p]
            p_below = below @ joint.marginal[p]
            llr = np.empty((count, 2, 2))
            llr[:, :, 1] = _llr(p_above[2:], p_above[:2]).T
            llr[:, :, 0] = _llr(p_below[2:], p_below[:2]).T
            self.llr.append(llr)

    def _rows(self, p, i):
        if i == self.LOW:
            return 0.0, 1.0
        if i == self.HIGH:
            return 1.0, 0.0
        return self.below[p][:, i:i + 1], self.above[p][:, i:i + 1]

    def _regions(self, p, chosen):
        bounds = [self.LOW] + sorted(chosen) + [self.HIGH]
        shape = (4, 1, self.joint.size[p])
        regions = [np.broadcast_to(np.maximum(_region(*self._rows(p, low), *self._rows(p, high)), 0.0), shape)
                   for low, high in zip(bounds[:-1], bounds[1:])]
        return np.concatenate(regions, axis=1)

    def _sums(self, p, chosen):
        if not chosen:
            return np.zeros((2, 1))
        chosen = sorted(chosen)
        return _region_sums(self.llr[p][chosen], np.arange(len(chosen)))

    def candidate_errors(self, p, chosen):
        o = 1 - p
        count = len(self.candidates)
        mine = sorted(chosen[p])
        existing = len(mine)

        # Weights of the other phase's regions
        other = self._regions(o, chosen[o])
        weights = np.stack([self.joint._other_weights(p, other[c]) for c in range(4)]).transpose(0, 2, 1)
        other_sums = self._sums(o, chosen[o])
        kept = self._regions(p, mine) @ weights

        # Split of the region that holds each candidate
        probability = np.empty((4, count, existing + 2, weights.shape[2]))
        bounds = [self.LOW] + mine + [self.HIGH]
        split = np.searchsorted(mine, np.arange(count))
        for k in range(existing + 1):
            first = mine[k - 1] + 1 if k > 0 else 0
            last = mine[k] + 1 if k < existing else count
            below = self.below[p][:, first:last]
            above = self.above[p][:, first:last]
            lower = np.maximum(_region(*self._rows(p, bounds[k]), below, above), 0.0)
            upper = np.maximum(_region(below, above, *self._rows(p, bounds[k + 1])), 0.0)
            probability[:, first:last, k] = lower @ weights
            probability[:, first:last, k + 1] = upper @ weights
            probability[:, first:last, :k] = kept[:, None, :k]
            probability[:, first:last, k + 2:] = kept[:, None, k + 1:]

        # Detector sums with the candidate inserted in threshold order
        cand = np.arange(count)
        entries = np.empty((count, existing + 1, 2, 2))
        position = np.arange(existing + 1)[None, :]
        if existing:
            take = np.where(position < split[:, None], position, position - 1).clip(0, existing - 1)
            entries[:] = self.llr[p][np.array(mine)][take]
        entries[cand, split] = self.llr[p]
        ones = np.concatenate((np.zeros((count, 1, 2)), np.cumsum(entries[:, :, :, 1], axis=1)), axis=1)
        zeros = np.concatenate((np.cumsum(entries[:, ::-1, :, 0], axis=1)[:, ::-1],
                                np.zeros((count, 1, 2))), axis=1)
        sums = ones + zeros

        error = np.zeros(count)
        for c in range(4):
            prev = CONDITION_B1[c]
            decision = (sums[:, :, prev][:, :, None] + other_sums[prev][None, None, :]) > 0
            error += 0.25 * np.where(decision != CONDITION_B0[c], probability[c], 0.0).sum(axis=(1, 2))
        error[mine] = np.inf
        return error

    def run(self, counts):
        chosen = [[], []]
        error = 0.5
        for _ in range(sum(counts)):
            best = None
            for p in (0, 1):
                if len(chosen[p]) >= counts[p]:
                    continue
                errors = self.candidate_errors(p, chosen)

                # Equal errors mean a flat metric, and the middle of the tie is taken.
                tied = np.flatnonzero(errors <= errors.min() * (1 + 1e-9))
                i = int(tied[len(tied) // 2])
                if best is None or errors[i] < best[0]:
                    best = (errors[i], p, i)
            error, p, i = best
            chosen[p].append(i)
        return [np.sort(self.candidates[c]) for c in chosen], float(error)


def candidate_grid(limit=THRESHOLD_LIMIT, step=THRESHOLD_STEP):
    limit = _positive("threshold limit", limit)
    step = _positive("threshold step", step)
    count = int(np.floor(limit / step + 1e-9))
    return step * np.arange(-count, count + 1)


def _aligned(step, threshold_step):
    # Largest grid step that divides the candidate step
    return threshold_step / np.ceil(threshold_step / step - 1e-9)


def greedy_thresholds(h, dt, instants, counts=(3, 3), ui=UI, sigma=SIGMA_NOISE,
                      sigma_jitter=SIGMA_JITTER, s_init=0.0, step=PLACE_STEP,
                      limit=THRESHOLD_LIMIT, threshold_step=THRESHOLD_STEP):
    """Greedy thresholds (V) per phase at fixed instants, and the float detector's error."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    counts = tuple(int(n) for n in counts)
    if len(counts) != 2 or min(counts) < 0 or sum(counts) == 0:
        raise ValueError(f"slicer counts {counts} are not two non-negative numbers")
    if instants.size == 1 and counts[1]:
        raise ValueError("a single instant takes slicers at phase A only")
    threshold_step = _positive("threshold step", threshold_step)
    joint = JointEye(h, dt, instants, ui, sigma, sigma_jitter, s_init,
                     _aligned(_positive("step", step), threshold_step))
    return _Greedy(joint, candidate_grid(limit, threshold_step)).run(counts)


# PLACEMENT

@dataclass
class Placement:
    instants: np.ndarray        # s from the pulse grid origin, phase A then B
    thresholds: dict            # V, ascending, keyed "a" and "b"
    tables: Tables
    error: float                # estimated error per bit, quantised tables
    log10_error: float
    scan: dict = field(default_factory=dict)

    @property
    def instant_a(self):
        return float(self.instants[0])

    @property
    def instant_b(self):
        return float(self.instants[-1])

    @property
    def log10_ber(self):
        return self.log10_error


def _log10(error):
    return float(np.log10(max(error, 1e-300)))


def phase_window(h, dt, ui=UI):
    """One UI centred on the pulse peak, clipped to the pulse grid, s."""
    h, dt = _pulse(h, dt)
    peak = dt * int(np.argmax(h))
    return max(0.0, peak - ui / 2), min((len(h) - 1) * dt, peak + ui / 2)


def place(h, dt, ui=UI, counts=(3, 3), sigma_noise=SIGMA_NOISE, sigma_jitter=SIGMA_JITTER,
          s_init=0.0, threshold_sigma=THRESHOLD_SIGMA, phases=8, offsets=None, levels=2,
          refine=2, limit=THRESHOLD_LIMIT, threshold_step=THRESHOLD_STEP, step=PLACE_STEP):
    """Phase pair and greedy thresholds for the per-bit MAP detector with one bit of feedback.

    Phase A is scanned over the UI around the pulse peak in `phases` steps and B - A over
    `offsets` (s, default 1/8 to 1/2 UI), with B in the same UI. Each of `levels` rounds then
    halves both steps around the best pair. Every pair gets greedy thresholds on a coarse
    joint eye, and the best `refine` pairs are placed again on the fine one. Placement adds
    threshold_sigma to the noise in quadrature, because the thresholds will carry errors of
    about that size and an open eye otherwise leaves the metric flat. The reported error
    uses sigma_noise alone and the quantised tables.
    """
    h, dt = _pulse(h, dt)
    ui = _positive("ui", ui)
    counts = tuple(int(n) for n in counts)
    design_sigma = np.hypot(_non_negative("sigma_noise", sigma_noise),
                            _non_negative("threshold_sigma", threshold_sigma))
    start, stop = phase_window(h, dt, ui)
    if offsets is None:
        offsets = ui * np.arange(1, 5) / 8
    offsets = _vector("offsets", offsets)
    if np.any(offsets <= 0):
        raise ValueError("phase offsets must be positive")
    single = counts[1] == 0
    scan_threshold_step = threshold_step * max(1, int(round(SCAN_THRESHOLD_STEP / threshold_step)))
    scanned = {}

    def visit(a, d):
        key = (round(a / dt, 3), 0.0 if single else round(d / dt, 3))
        b = a if single else a + d
        if key in scanned or a < start or b > stop or (not single and d <= 0):
            return
        pair = (a,) if single else (a, b)
        scanned[key] = (greedy_thresholds(h, dt, pair, counts, ui, design_sigma, sigma_jitter, s_init,
                                          SCAN_STEP, limit, scan_threshold_step)[1], pair)

    # Coarse scan of the phase pairs, then local halving
    step_a = (stop - start) / int(phases)
    step_d = float(np.min(np.diff(np.sort(offsets)))) if len(offsets) > 1 else float(offsets[0]) / 2
    for a in start + step_a * np.arange(int(phases)):
        for d in ([0.0] if single else offsets):
            visit(a, d)
    if not scanned:
        raise ValueError("no phase pair fits in the UI")
    for _ in range(int(levels)):
        step_a, step_d = step_a / 2, step_d / 2
        centre = min(scanned.values(), key=lambda entry: entry[0])[1]
        a, d = centre[0], (centre[-1] - centre[0])
        for move_a in (-1, 0, 1):
            for move_d in ((0,) if single else (-1, 0, 1)):
                visit(a + move_a * step_a, d + move_d * step_d)
    ranked = sorted(scanned.values(), key=lambda entry: entry[0])

    # Fine placement of the best pairs, judged with quantised tables
    best = None
    for _, pair in ranked[:max(1, int(refine))]:
        thresholds, _ = greedy_thresholds(h, dt, pair, counts, ui, design_sigma, sigma_jitter,
                                          s_init, step, limit, threshold_step)
        thresholds = thresholds[:len(pair)]
        eyes = [statistical_eye(h, dt, t, ui, sigma_noise, sigma_jitter, s_init) for t in pair]
        tables = llr_tables(eyes, thresholds)
        joint = JointEye(h, dt, pair, ui, sigma_noise, sigma_jitter, s_init, JOINT_STEP)
        error = error_rate(joint, tables)
        if best is None or error < best[0]:
            best = (error, pair, thresholds, tables)
    error, pair, thresholds, tables = best
    return Placement(instants=np.array(pair), thresholds=dict(zip("ab", thresholds)), tables=tables,
                     error=error, log10_error=_log10(error),
                     scan={"pairs": [entry[1] for entry in ranked],
                           "log10_error": np.array([_log10(entry[0]) for entry in ranked])})


# ERROR-RATE ESTIMATES

def estimated_ber(h, dt, instants, thresholds, errors=None, ui=UI, sigma_noise=SIGMA_NOISE,
                  sigma_jitter=SIGMA_JITTER, s_init=0.0, tables=None, step=JOINT_STEP):
    """log10 of the detector's error per bit with thresholds[p] + errors (V) per slicer.

    Without tables the detector uses tables trained at the actual thresholds, as the
    training loop writes them from its own counts. Feedback is taken as correct, so the
    doubling of an error by a wrong previous decision is not counted.
    """
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if isinstance(thresholds, dict):
        thresholds = [thresholds[p] for p in "ab" if p in thresholds]
    if thresholds is None or len(thresholds) != instants.size:
        raise ValueError("one threshold set per instant is needed")
    nominal = [_vector(f"thresholds of phase {p}", t) for p, t in enumerate(thresholds)]
    count = sum(len(t) for t in nominal)
    if errors is None:
        errors = np.zeros(count)
    errors = _vector("threshold errors", errors)
    if errors.size != count:
        raise ValueError(f"{errors.size} threshold errors for {count} slicers")
    actual = np.split(np.concatenate(nominal) + errors, np.cumsum([len(t) for t in nominal])[:-1])
    if tables is None:
        eyes = [statistical_eye(h, dt, t, ui, sigma_noise, sigma_jitter, s_init) for t in instants]
        tables = llr_tables(eyes, actual)
    else:
        if len(tables.phase) != count:
            raise ValueError(f"tables hold {len(tables.phase)} slicers, thresholds {count}")
        tables = Tables(tables.phase, np.concatenate(actual), tables.llr, tables.table, tables.scale)
    joint = JointEye(h, dt, instants, ui, sigma_noise, sigma_jitter, s_init, step)
    return _log10(error_rate(joint, tables))


def flash_thresholds(h, dt, t, ui=UI, bits=4, s_init=0.0):
    """2**bits - 1 thresholds evenly over the noiseless range of the sample at t, V."""
    table = cursors(h, dt, ui, t)
    centre = -s_init * table.value.sum()
    reach = np.abs(table.value).sum()
    levels = 2 ** int(bits)
    return centre - reach + 2 * reach * np.arange(1, levels) / levels


def flash_ber(h, dt, ui=UI, instant=None, errors=None, bits=4, sigma_noise=SIGMA_NOISE,
              sigma_jitter=SIGMA_JITTER, s_init=0.0, phases=32, step=JOINT_STEP):
    """Uniform flash at one phase with the same detector; the best phase of the UI when none is given.

    Returns (log10 error, instant in s, thresholds in V).
    """
    h, dt = _pulse(h, dt)
    if instant is None:
        start, stop = phase_window(h, dt, ui)
        trials = start + (stop - start) * np.arange(int(phases)) / int(phases)
    else:
        trials = [float(instant)]
    best = None
    for t in trials:
        thresholds = flash_thresholds(h, dt, t, ui, bits, s_init)
        result = estimated_ber(h, dt, [t], [thresholds], errors, ui, sigma_noise,
                               sigma_jitter, s_init, step=step)
        if best is None or result < best[0]:
            best = (result, float(t), thresholds)
    return best
