from dataclasses import dataclass, field

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view
from scipy.special import ndtr

from detector import Tables, _llr, _region_sums, error_rate, llr_tables
from eye import (CONDITION_B0, CONDITION_B1, JOINT_STEP, NOISE, PLACE_STEP, SCAN_STEP, SCAN_THRESHOLD_STEP,
                 THRESHOLD_LIMIT, THRESHOLD_SIGMA, THRESHOLD_STEP, UI, JointEye, _non_negative, _positive,
                 _pulse, _region, _vector, cursors, statistical_eye)
from noise_split import NoiseSplit

GRID_PER_SIGMA = 25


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
            p_above = np.einsum("ckn,cn->ck", above, joint.marginal[p])
            p_below = np.einsum("ckn,cn->ck", below, joint.marginal[p])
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
        weights = np.stack([self.joint._other_weights(p, other[c], c) for c in range(4)]).transpose(0, 2, 1)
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


def _noise(noise):
    noise = NOISE if noise is None else noise
    if not isinstance(noise, NoiseSplit):
        raise ValueError("noise must be a NoiseSplit")
    return noise


def greedy_thresholds(h, dt, instants, counts=(3, 3), ui=UI, noise=None, s_init=0.0, step=PLACE_STEP,
                      limit=THRESHOLD_LIMIT, threshold_step=THRESHOLD_STEP):
    """Greedy thresholds (V) per phase at fixed instants, and the float detector's error."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    counts = tuple(int(n) for n in counts)
    if len(counts) != 2 or min(counts) < 0 or sum(counts) == 0:
        raise ValueError(f"slicer counts {counts} are not two non-negative numbers")
    if instants.size == 1 and counts[1]:
        raise ValueError("a single instant takes slicers at phase A only")
    threshold_step = _positive("threshold step", threshold_step)
    joint = JointEye(h, dt, instants, ui, _noise(noise), s_init, _aligned(_positive("step", step), threshold_step))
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


def place(h, dt, ui=UI, counts=(3, 3), noise=None, s_init=0.0, threshold_sigma=THRESHOLD_SIGMA, phases=8, offsets=None, levels=2,
          refine=2, limit=THRESHOLD_LIMIT, threshold_step=THRESHOLD_STEP, step=PLACE_STEP):
    """Phase pair and greedy thresholds for the per-bit MAP detector with one bit of feedback.

    Phase A is scanned over the UI around the pulse peak in `phases` steps and B - A over
    `offsets` (s, default 1/8 to 1/2 UI), with B in the same UI. Each of `levels` rounds then
    halves both steps around the best pair. Every pair gets greedy thresholds on a coarse
    joint eye, and the best `refine` pairs are placed again on the fine one. Placement adds
    threshold_sigma to the noise in quadrature, because the thresholds will carry errors of
    about that size and an open eye otherwise leaves the metric flat. The phase pair is judged
    with the front end's noise correlated between the phases and the jitter common to both,
    so two close phases earn little more than one. The reported error uses the noise alone
    and the quantised tables.
    """
    h, dt = _pulse(h, dt)
    ui = _positive("ui", ui)
    counts = tuple(int(n) for n in counts)
    noise = _noise(noise)
    design = noise.with_slicer(_non_negative("threshold_sigma", threshold_sigma))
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
        scanned[key] = (greedy_thresholds(h, dt, pair, counts, ui, design, s_init, SCAN_STEP, limit,
                                          scan_threshold_step)[1], pair)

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
        thresholds, _ = greedy_thresholds(h, dt, pair, counts, ui, design, s_init, step, limit, threshold_step)
        thresholds = thresholds[:len(pair)]
        eyes = [statistical_eye(h, dt, t, ui, noise.total, noise.jitter, s_init) for t in pair]
        tables = llr_tables(eyes, thresholds)
        joint = JointEye(h, dt, pair, ui, noise, s_init, JOINT_STEP)
        error = error_rate(joint, tables)
        if best is None or error < best[0]:
            best = (error, pair, thresholds, tables)
    error, pair, thresholds, tables = best
    return Placement(instants=np.array(pair), thresholds=dict(zip("ab", thresholds)), tables=tables,
                     error=error, log10_error=_log10(error),
                     scan={"pairs": [entry[1] for entry in ranked],
                           "log10_error": np.array([_log10(entry[0]) for entry in ranked])})


# ERROR-RATE ESTIMATES

def estimated_ber(h, dt, instants, thresholds, errors=None, ui=UI, noise=None, s_init=0.0, tables=None,
                  step=None):
    """log10 of the detector's error per bit with thresholds[p] + errors (V) per slicer.

    The joint eye's grid is JOINT_STEP, or a 25th of the total noise where that is coarser, so
    that a search over the noise does not pay for a fine grid at large noise.

    Without tables the detector uses tables trained at the actual thresholds, as the
    training loop writes them from its own counts. Feedback is taken as correct, so the
    doubling of an error by a wrong previous decision is not counted.
    """
    noise = _noise(noise)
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
        eyes = [statistical_eye(h, dt, t, ui, noise.total, noise.jitter, s_init) for t in instants]
        tables = llr_tables(eyes, actual)
    else:
        if len(tables.phase) != count:
            raise ValueError(f"tables hold {len(tables.phase)} slicers, thresholds {count}")
        tables = Tables(tables.phase, np.concatenate(actual), tables.llr, tables.table, tables.scale)
    if step is None:
        step = max(JOINT_STEP, noise.total / GRID_PER_SIGMA)
    joint = JointEye(h, dt, instants, ui, noise, s_init, step)
    return _log10(error_rate(joint, tables))


def noise_margin(estimate, noise, target=-12.0, low=0.5e-3, high=30e-3, tolerance=0.01, rounds=40):
    """Total rms noise (V) at which estimate(split) gives log10 error = target, the split's ratio of
    front end to slicer kept. log10 error is close to linear in 1 / noise**2, so the bracket is
    narrowed by false position in that variable (Illinois form)."""
    if not callable(estimate):
        raise ValueError("estimate must be callable")
    noise = _noise(noise)
    low, high = _positive("low", low), _positive("high", high)
    if not low < high:
        raise ValueError("low must be below high")

    def excess(sigma):
        value = float(estimate(noise.scaled(sigma)))
        if not np.isfinite(value):
            raise ValueError(f"the estimate at {sigma * 1e3:g} mV is not finite")
        return value - target

    below, above = excess(low), excess(high)
    if below > 0:
        raise ValueError(f"the error exceeds 1e{target:g} even at {low * 1e3:g} mV")
    if above <= 0:
        raise ValueError(f"the error stays below 1e{target:g} at {high * 1e3:g} mV")
    x_low, x_high = low**-2, high**-2
    side = 0
    for _ in range(int(rounds)):
        if high / low <= 1 + tolerance:
            return float(np.sqrt(low * high))
        x = (x_low * above - x_high * below) / (above - below)
        sigma = float(np.clip(x**-0.5, low * (1 + tolerance / 4), high / (1 + tolerance / 4)))
        value = excess(sigma)
        if value <= 0:
            low, below, x_low = sigma, value, sigma**-2
            if side == -1:
                above /= 2
            side = -1
        else:
            high, above, x_high = sigma, value, sigma**-2
            if side == 1:
                below /= 2
            side = 1
    raise ValueError(f"the noise margin did not converge in {rounds} rounds")


def flash_thresholds(h, dt, t, ui=UI, bits=4, s_init=0.0, limit=THRESHOLD_LIMIT):
    """2**bits - 1 thresholds evenly over the noiseless range of the sample at t, V, within the DAC's range."""
    limit = _positive("threshold limit", limit)
    table = cursors(h, dt, ui, t)
    centre = -s_init * table.value.sum()
    reach = np.abs(table.value).sum()
    levels = 2 ** int(bits)
    return np.clip(centre - reach + 2 * reach * np.arange(1, levels) / levels, -limit, limit)


def flash_instant(h, dt, ui=UI, phases=32, s_init=0.0):
    """The instant of the UI whose noiseless one-tap conditioned eye is open widest, s."""
    h, dt = _pulse(h, dt)
    start, stop = phase_window(h, dt, ui)
    trials = start + (stop - start) * np.arange(int(phases)) / int(phases)
    margins = [statistical_eye(h, dt, t, ui, 1e-3, 0.0, s_init).margin for t in trials]
    return float(trials[int(np.argmax(margins))])


def flash_ber(h, dt, ui=UI, instant=None, errors=None, bits=4, noise=None, s_init=0.0, phases=32,
              step=None, limit=THRESHOLD_LIMIT):
    """Uniform flash at one phase with the same detector, at the widest-open instant when none is given.
    The flash's fifteen slicers make its estimate costly, so the instant is chosen by the eye's
    opening and not by a scan of error rates.

    Returns (log10 error, instant in s, thresholds in V).
    """
    h, dt = _pulse(h, dt)
    if instant is None:
        instant = flash_instant(h, dt, ui, phases, s_init)
    thresholds = flash_thresholds(h, dt, instant, ui, bits, s_init, limit)
    result = estimated_ber(h, dt, [instant], [thresholds], errors, ui, noise, s_init, step=step)
    return result, float(instant), thresholds
