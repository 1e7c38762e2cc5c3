import hashlib
from collections import OrderedDict
from dataclasses import dataclass

import numpy as np
from scipy.ndimage import convolve1d
from scipy.special import ndtr

from noise_split import NoiseSplit, one_pole

UI = 0.8e-9                 # s, 1.25 GBd
UI_HALF_SPEED = 1.6e-9      # s, 625 MBd
SIGMA_NOISE = 1.5e-3        # V rms at the slicer input, front end and slicer together
SIGMA_JITTER = 8e-12        # s rms, common to both phases
THRESHOLD_LIMIT = 0.12      # V, usable DAC range
THRESHOLD_STEP = 1e-3       # V, candidate grid
EYE_STEP = 0.05e-3          # V, single-phase eye
JOINT_STEP = 0.1e-3         # V, joint eye of two phases for error rates
PLACE_STEP = 0.2e-3         # V, joint eye while placing
SCAN_STEP = 1e-3            # V, joint eye during the phase scan
PROBABILITY_FLOOR = 1e-30   # bounds every table entry to 69 nats
TABLE_MAX = 127
TABLE_FULL_SCALE = 20.0     # nats at TABLE_MAX, at most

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


# Default split, used where no corner's own is given. Bench model at typical measured 0.904 mV rms
# on the fan-out node and 1.462 mV for one slicer, with a correlation of 0.861 at 25 ps; a
# one pole at 0.95 GHz has that correlation.
FRONTEND_SHARE = 0.277      # of the noise power
FRONTEND_BANDWIDTH = 0.95e9  # Hz
NOISE = one_pole(SIGMA_NOISE * np.sqrt(FRONTEND_SHARE), SIGMA_NOISE * np.sqrt(1 - FRONTEND_SHARE),
                 SIGMA_JITTER, FRONTEND_BANDWIDTH)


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


# JOINT EYE OF TWO PHASES

GRID_TAIL = 9.0             # sigma, reach of the Gaussian kernels on the grid


def _masses(sigma, step, tail=GRID_TAIL):
    """Bin masses of N(0, sigma) on a grid of the given step, and the kernel's half width in bins."""
    if sigma <= 1e-3 * step:
        return np.ones(1), 0
    half = int(np.ceil(tail * sigma / step))
    centre = np.arange(-half, half + 1)
    low = (centre - 0.5) * step / sigma
    high = (centre + 0.5) * step / sigma

    # Each side from its own tail, so that small masses keep their relative accuracy
    mass = np.where(centre <= 0, ndtr(high) - ndtr(low), ndtr(-low) - ndtr(-high))
    return mass / mass.sum(), half


def _shear(covariance, step):
    """Kernel plan of a Gaussian in (yA, yB) on the grid (u, v) = (yA, yB - yA):
    v is spread by its own masses, u follows v with slope beta and keeps its own conditional spread."""
    c_aa, c_ab, c_bb = covariance[0, 0], covariance[0, 1], covariance[1, 1]
    var_v = max(c_aa + c_bb - 2 * c_ab, 0.0)
    mass_v, half_v = _masses(np.sqrt(var_v), step)
    beta = (c_ab - c_aa) / var_v if half_v else 0.0
    var_u = max(c_aa - beta**2 * var_v, 0.0) if half_v else c_aa
    mass_u, half_u = _masses(np.sqrt(var_u), step)
    return mass_v, half_v, beta, mass_u, half_u


def _smear(isi, plan, pad_u, pad_v):
    """The ISI grid convolved with the plan's Gaussian, padded by pad_u and pad_v bins each side."""
    mass_v, half_v, beta, mass_u, half_u = plan
    size_u, size_v = isi.shape
    width = size_u + 2 * pad_u

    # Both kernels are convolutions, so they commute; the u kernel goes first on the smaller grid.
    # The work is done with u along rows, where memory is contiguous.
    column = np.zeros((size_v, width))
    column[:, pad_u:pad_u + size_u] = isi.T
    if half_u:
        column = convolve1d(column, mass_u, axis=1, mode="constant")
    result = np.zeros((size_v + 2 * pad_v, width))

    # A move of j rows and move_u columns is one shift of the flattened grids. An entry that a shift
    # carries past the end of its row lands in the next row's first columns, and the source holds
    # zeros there: the u kernel reaches half_u of the pad_u columns, and pad_u exceeds half_u by the
    # largest move. Each term is one pass over contiguous memory, into one reused buffer.
    terms = [(j, weight * share, move_u) for j, weight in zip(range(-half_v, half_v + 1), mass_v)
             for move_u, share in _spread(beta * j, 1.0)]
    if pad_v < half_v or pad_u - half_u < max(abs(move_u) for _, _, move_u in terms):
        raise ValueError(f"pads of {pad_u} and {pad_v} bins are too small for the plan's kernels")
    source, target = column.ravel(), result.ravel()
    count = source.size
    buffer = np.empty(count)
    for j, weight, move_u in terms:
        shift = (pad_v + j) * width + move_u
        low = max(0, -move_u)
        high = count - max(0, move_u)
        part = buffer[:high - low]
        np.multiply(source[low:high], weight, out=part)
        target[low + shift:high + shift] += part
    return result.T


class JointEye:
    """Joint distribution of the samples at phases A and B given (b0, b1).

    Both phases see the same bits, so their intersymbol interference is convolved jointly on a
    grid in (yA, yB - yA). The front end's noise and the jitter are common to every slicer and
    correlated between the phases, so they are convolved into that grid as a Gaussian of their
    joint covariance, one for each condition. Only each slicer's own noise stays analytic
    (sigma). One instant gives a single phase.
    """

    def __init__(self, h, dt, instants, ui=UI, noise=None, s_init=0.0, step=JOINT_STEP):
        h, dt = _pulse(h, dt)
        ui = _positive("ui", ui)
        noise = NOISE if noise is None else noise
        if not isinstance(noise, NoiseSplit):
            raise ValueError("noise must be a NoiseSplit")
        self.noise = noise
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
        main, previous = index == 0, index == 1
        others = ~(main | previous)
        s0 = 2.0 * CONDITION_B0 - 1.0
        s1 = 2.0 * CONDITION_B1 - 1.0
        self.level = np.empty((2, 4))
        edge = np.empty((2, 4))
        for p in (0, 1):
            value, slope = table[p].value, table[p].slope
            self.level[p] = s0 * value[main].sum() + s1 * value[previous].sum() - s_init * value.sum()
            edge[p] = s0 * slope[main].sum() + s1 * slope[previous].sum()
        value_a, value_b = table[0].value[others], table[1].value[others]
        self.spread = np.array([np.abs(value_a).sum(), np.abs(value_b).sum()])
        if noise.slicer == 0 and noise.frontend == 0 and noise.jitter == 0:
            raise ValueError("noise and jitter are both zero, so the eye has no spread")

        # Common covariance for each condition: front end and jitter
        rho = noise.rho(times[1] - times[0])
        frontend = noise.frontend**2 * np.array([[1.0, rho], [rho, 1.0]])
        slopes = np.stack([table[0].slope[others], table[1].slope[others]])
        pattern = slopes @ slopes.T
        self.covariance = np.array([frontend + noise.jitter**2 * (np.outer(edge[:, c], edge[:, c]) + pattern)
                                    for c in range(4)])
        self.sigma = np.full((2, 4), max(noise.slicer, 1e-9))

        # Joint ISI on (u, v) = (yA, yB - yA), smeared by each condition's common Gaussian
        isi, width_u, width_v = _convolve_isi(value_a, value_b - value_a, self.step)
        plans = [_shear(self.covariance[c], self.step) for c in range(4)]
        pad_v = max(plan[1] for plan in plans)
        pad_u = max(plan[4] + int(np.ceil(abs(plan[2]) * plan[1])) + 1 for plan in plans)
        self.isi = np.array([_smear(isi, plan, pad_u, pad_v) for plan in plans])
        _, size_u, size_v = self.isi.shape
        self.offset_u = -width_u - pad_u
        self.offset_w = self.offset_u - width_v - pad_v
        self.size = (size_u, size_u + size_v - 1)
        self.skewed = np.zeros((4, self.size[1], size_u))
        rows = np.arange(size_u)[:, None] + np.arange(size_v)[None, :]
        for c in range(4):
            self.skewed[c][rows, np.arange(size_u)[:, None]] = self.isi[c]
        self.marginal = (self.isi.sum(axis=2), self.skewed.sum(axis=2))

    def grid(self, p, c):
        offset = self.offset_u if p == 0 else self.offset_w
        return self.level[p, c] + self.step * (offset + np.arange(self.size[p]))

    def _other_weights(self, p, regions, c):
        # Joint ISI summed over phase 1 - p, weighted by that phase's regions
        return regions @ self.skewed[c] if p == 0 else regions @ self.skewed[c].T

    def probabilities(self, thresholds):
        """P(region A = r, region B = q | c), shape (4, len(A)+1, len(B)+1), thresholds sorted by region.
        The slicers of one phase are taken to share their own noise here; error_rate keeps it apart."""
        edges = [np.sort(np.atleast_1d(np.asarray(t, dtype=float))) for t in thresholds]
        while len(edges) < 2:
            edges.append(np.empty(0))
        result = []
        for c in range(4):
            region_a = _regions(edges[0], self.grid(0, c), self.sigma[0, c])
            region_b = _regions(edges[1], self.grid(1, c), self.sigma[1, c])
            result.append(region_a @ self._other_weights(0, region_b, c).T)
        return np.array(result)


# JOINT EYE REUSE

JOINT_CACHE_BYTES = 512 * 2**20   # grids held by one process, least recently used dropped first


def _digest(array):
    return hashlib.sha1(np.ascontiguousarray(array, dtype=float).tobytes()).hexdigest()


def _joint_bytes(joint):
    return joint.isi.nbytes + joint.skewed.nbytes + sum(part.nbytes for part in joint.marginal)


class JointEyeCache:
    """Joint eyes kept in memory by their exact inputs, up to a bound in bytes, so that a search
    which meets one pulse, instant pair, split and grid again reuses the eye. Callers must not
    change a returned eye. Nothing is written to disk."""

    def __init__(self, limit=JOINT_CACHE_BYTES):
        self.limit = int(limit)
        self.entries = OrderedDict()
        self.held = 0
        self.hits = 0
        self.builds = 0

    def clear(self):
        self.entries.clear()
        self.held = 0

    def get(self, h, dt, instants, ui=UI, noise=None, s_init=0.0, step=JOINT_STEP):
        noise = NOISE if noise is None else noise
        if not isinstance(noise, NoiseSplit):
            raise ValueError("noise must be a NoiseSplit")
        key = (_digest(h), float(dt), tuple(float(t) for t in np.atleast_1d(instants)), float(ui),
               float(noise.frontend), float(noise.slicer), float(noise.jitter), _digest(noise.lags),
               _digest(noise.correlation), float(s_init), float(step))
        if key in self.entries:
            self.entries.move_to_end(key)
            self.hits += 1
            return self.entries[key]
        joint = JointEye(h, dt, instants, ui, noise, s_init, step)
        self.builds += 1
        size = _joint_bytes(joint)
        if size <= self.limit:
            while self.entries and self.held + size > self.limit:
                _, dropped = self.entries.popitem(last=False)
                self.held -= _joint_bytes(dropped)
            self.entries[key] = joint
            self.held += size
        return joint


JOINT_EYES = JointEyeCache()


def joint_eye(h, dt, instants, ui=UI, noise=None, s_init=0.0, step=JOINT_STEP):
    """JointEye(...) through the process's bounded cache."""
    return JOINT_EYES.get(h, dt, instants, ui, noise, s_init, step)
