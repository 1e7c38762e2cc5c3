from dataclasses import dataclass, field

import numpy as np
from scipy.special import ndtr

from detector import Tables, _llr, error_rate, llr_tables, pattern_error_rate
from eye import (CONDITION_B0, CONDITION_B1, JOINT_STEP, NOISE, PLACE_STEP, SCAN_STEP, SIGMA_JITTER,
                 SIGMA_NOISE, TABLE_FULL_SCALE, TABLE_MAX, THRESHOLD_LIMIT, THRESHOLD_STEP, UI, _non_negative,
                 _positive, _pulse, _vector, cursors, joint_eye, statistical_eye)
from noise_split import NoiseSplit

GRID_PER_SIGMA = 25
DESIGN_RESOLVED = -40.0    # log10 error below which placement at the given noise would be flat
DESIGN_TARGET = -12.0      # log10 error at which an open eye is placed
DESIGN_FLOOR = 1e-6        # V rms, noise of the eyes that design_noise widens
DESIGN_ROUNDS = 30
EXCHANGE_ROUNDS = 4       # passes of the exchange after the greedy search
EXCHANGE_GAIN = 1e-6      # relative drop in error that moves a slicer
MARGIN_SCAN_RATIO = 2.0   # noise step of the margin's scan up from low noise


# GREEDY PLACEMENT

class _Greedy:
    """Greedy threshold placement on a candidate grid, after the iterative algorithm in
    "Space-time Slicer Architectures for Analog-to-Information Conversion in Channel
    Equalizers", Section IV. The metric is the error of this detector itself rather than
    the paper's overlap metric, and time is restricted to the two phases.

    A candidate is scored by the summed detector's error with quantised tables, under the
    estimate's own statistics: the front end's noise and the jitter on the joint eye's grid,
    and each slicer's own noise independent of every other slicer's. Two saturated entries of
    opposite sign cancel to a tie, which decides 0 as in the logic, so the metric sees it."""

    def __init__(self, joint, candidates):
        self.joint = joint
        self.candidates = np.asarray(candidates, dtype=float)
        self.above, self.below, self.llr = [], [], []
        self.cache = {}
        for p in (0, 1):
            z = np.stack([(joint.grid(p, c)[None, :] - self.candidates[:, None]) / joint.sigma[p, c]
                          for c in range(4)])
            above, below = ndtr(z), ndtr(-z)
            self.above.append(above)
            self.below.append(below)
            p_above = np.einsum("ckn,cn->ck", above, joint.marginal[p])
            p_below = np.einsum("ckn,cn->ck", below, joint.marginal[p])
            llr = np.empty((len(self.candidates), 2, 2))
            llr[:, :, 1] = _llr(p_above[2:], p_above[:2]).T
            llr[:, :, 0] = _llr(p_below[2:], p_below[:2]).T
            self.llr.append(llr)

        # The candidates' entries in table counts, at the scale the widest of them would set
        scale = TABLE_MAX / min(max(max(np.abs(llr).max() for llr in self.llr), 1.0), TABLE_FULL_SCALE)
        self.llr = [np.clip(np.rint(llr * scale), -TABLE_MAX, TABLE_MAX) for llr in self.llr]

    def _sums(self, p, c, chosen):
        # Detector sums of the chosen slicers at phase p and their probability at each grid point
        prev = CONDITION_B1[c]
        sums = np.zeros(1)
        probability = np.ones((self.joint.size[p], 1))
        for k in chosen:
            zero, one = self.llr[p][k, prev]
            sums = np.concatenate((sums + zero, sums + one))
            probability = np.concatenate((probability * self.below[p][c, k][:, None],
                                          probability * self.above[p][c, k][:, None]), axis=1)
        return sums, probability

    def _other(self, p, c, chosen):
        # The other phase's sums, weighted by the joint eye at each of this phase's grid points
        key = (p, c, tuple(sorted(chosen)))
        if key not in self.cache:
            other, share = self._sums(1 - p, c, chosen)
            self.cache[key] = (other, self.joint._other_weights(p, share.T, c))
        return self.cache[key]

    def candidate_errors(self, p, chosen):
        """Error for each candidate added at phase p to chosen[0] and chosen[1]."""
        o = 1 - p
        mine = list(chosen[p])
        error = np.zeros(len(self.candidates))
        for c in range(4):
            prev, b0 = CONDITION_B1[c], CONDITION_B0[c]

            other, weights = self._other(p, c, chosen[o])
            order = np.argsort(other)
            other = other[order]
            empty = np.zeros((1, weights.shape[1]))

            # Both tails are summed from their own ends, so that a tiny error is not lost in a difference
            if b0 == 0:
                tail = np.concatenate((np.cumsum(weights[order][::-1], axis=0)[::-1], empty))
            else:
                tail = np.concatenate((empty, np.cumsum(weights[order], axis=0)))

            # A decision reads 1 when the other phase's sum exceeds -(own sum + candidate's entry)
            sums, probability = self._sums(p, c, mine)
            for out, reads in ((1, self.above[p][c]), (0, self.below[p][c])):
                bound = -(sums[:, None] + self.llr[p][None, :, prev, out])
                wrong = tail[np.searchsorted(other, bound, side="right")]
                error += 0.25 * np.einsum("skn,kn->k", wrong * probability.T[:, None, :], reads)
        error[mine] = np.inf
        return error

    def _pick(self, errors):
        # Equal errors mean a flat metric, and the middle of the tie is taken.
        tied = np.flatnonzero(errors <= errors.min() * (1 + 1e-9))
        return int(tied[len(tied) // 2])

    def feedback_pair(self, p):
        """Candidates nearest the two thresholds of a one-tap feedback sample at phase p, one halfway
        between the levels that follow each previous bit."""
        level = self.joint.level[p]
        middles = [(level[prev] + level[2 + prev]) / 2 for prev in (0, 1)]
        return sorted({int(np.argmin(np.abs(self.candidates - middle))) for middle in middles})

    def fill(self, counts, chosen):
        chosen = [list(chosen[0]), list(chosen[1])]
        error = 0.5
        while sum(len(c) for c in chosen) < sum(counts):
            best = None
            for p in (0, 1):
                if len(chosen[p]) >= counts[p]:
                    continue
                errors = self.candidate_errors(p, chosen)
                i = self._pick(errors)
                if best is None or errors[i] < best[0]:
                    best = (errors[i], p, i)
            error, p, i = best
            chosen[p].append(i)
        return chosen, float(error)

    def exchange(self, chosen, error, rounds=EXCHANGE_ROUNDS):
        # Each slicer is placed again with the others held, and moves only for a lower error
        for _ in range(int(rounds)):
            moved = False
            for p in (0, 1):
                for position in range(len(chosen[p])):
                    held = [chosen[0][:], chosen[1][:]]
                    current = held[p].pop(position)
                    errors = self.candidate_errors(p, held)
                    i = self._pick(errors)
                    if errors[i] < error * (1 - EXCHANGE_GAIN) and i != current:
                        chosen[p][position] = i
                        error = float(errors[i])
                        moved = True
            if not moved:
                break
        return chosen, error

    def run(self, counts, feedback=False):
        """Greedy search then exchange; with feedback, a second start holds the one-tap feedback pair
        at each phase that takes two slicers or more, and the lowest error is kept."""
        starts = [[[], []]]
        if feedback:
            for p in (0, 1):
                pair = self.feedback_pair(p)
                if counts[p] >= len(pair):
                    starts.append([pair, []] if p == 0 else [[], pair])
        best = None
        for start in starts:
            chosen, error = self.exchange(*self.fill(counts, start))
            if best is None or error < best[1]:
                best = (chosen, error)
        chosen, error = best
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
                      limit=THRESHOLD_LIMIT, threshold_step=THRESHOLD_STEP, feedback=False):
    """Greedy thresholds (V) per phase at fixed instants after the exchange pass, and the detector's error.
    With feedback, the search also starts from the one-tap feedback pair (_Greedy.run)."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    counts = tuple(int(n) for n in counts)
    if len(counts) != 2 or min(counts) < 0 or sum(counts) == 0:
        raise ValueError(f"slicer counts {counts} are not two non-negative numbers")
    if instants.size == 1 and counts[1]:
        raise ValueError("a single instant takes slicers at phase A only")
    threshold_step = _positive("threshold step", threshold_step)
    joint = joint_eye(h, dt, instants, ui, _noise(noise), s_init, _aligned(_positive("step", step), threshold_step))
    return _Greedy(joint, candidate_grid(limit, threshold_step)).run(counts, feedback)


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



# DESIGN NOISE

def feedback_error(eye, sigma):
    """Error per bit of a one-tap feedback sample at total noise sigma (V rms), on a single-phase eye
    made with DESIGN_FLOOR of noise: one threshold for each previous bit, halfway between its two levels."""
    jitter = np.maximum(eye.sigma**2 - DESIGN_FLOOR**2, 0.0)
    error = 0.0
    for prev in (0, 1):
        low, high = eye.level[prev], eye.level[2 + prev]
        middle = (low + high) / 2
        error += 0.25 * ndtr((low + eye.voltage - middle) / np.sqrt(sigma**2 + jitter[prev])) @ eye.isi
        error += 0.25 * ndtr((middle - high - eye.voltage) / np.sqrt(sigma**2 + jitter[2 + prev])) @ eye.isi
    return float(error)


def design_noise(h, dt, ui=UI, noise=None, s_init=0.0, resolved=DESIGN_RESOLVED, target=DESIGN_TARGET, phases=16):
    """The split at which placement scores its candidates, with the given split's ratio and correlation.

    Where the best one-tap feedback sample of the UI errs more often than 10**resolved at the given
    noise, that noise is kept. On an eye more open than that, every candidate would score alike far
    below any error the rows judge, so the split is scaled up to the noise at which that feedback
    sample reaches 10**target, and the placement serves the noise margin."""
    h, dt = _pulse(h, dt)
    noise = _noise(noise)
    start, stop = phase_window(h, dt, ui)
    eyes = [statistical_eye(h, dt, t, ui, DESIGN_FLOOR, noise.jitter, s_init)
            for t in start + (stop - start) * np.arange(int(phases)) / int(phases)]

    def log10_error(sigma):
        return min(_log10(feedback_error(eye, sigma)) for eye in eyes)

    if log10_error(noise.total) > resolved:
        return noise
    low, high = noise.total, 1.0
    for _ in range(DESIGN_ROUNDS):
        middle = np.sqrt(low * high)
        if log10_error(middle) > target:
            high = middle
        else:
            low = middle
    return noise.scaled(low)


def place(h, dt, ui=UI, counts=(3, 3), noise=None, s_init=0.0, phases=8, offsets=None,
          levels=2, refine=2, limit=THRESHOLD_LIMIT, threshold_step=THRESHOLD_STEP, step=PLACE_STEP):
    """Phase pair and greedy thresholds for the per-bit MAP detector with one bit of feedback.

    Phase A is scanned over the UI around the pulse peak in `phases` steps and B - A over
    `offsets` (s, default 1/8 to 1/2 UI), with B in the same UI. Each of `levels` rounds then
    halves both steps around the best pair. Every pair gets greedy thresholds and an exchange
    pass on a coarse joint eye, and the best `refine` pairs are placed again on the fine one.
    Candidates and pairs are scored by the summed detector's error under the estimate's own
    statistics, at the split of design_noise(), which is the given one unless the eye is so
    open that every candidate would score alike. The phase pair is judged with the
    front end's noise correlated between the phases and the jitter common to both, so two
    close phases earn little more than one. The reported error uses the given noise and the
    quantised tables.
    """
    h, dt = _pulse(h, dt)
    ui = _positive("ui", ui)
    counts = tuple(int(n) for n in counts)
    noise = _noise(noise)
    design = design_noise(h, dt, ui, noise, s_init)
    start, stop = phase_window(h, dt, ui)
    if offsets is None:
        offsets = ui * np.arange(1, 5) / 8
    offsets = _vector("offsets", offsets)
    if np.any(offsets <= 0):
        raise ValueError("phase offsets must be positive")
    single = counts[1] == 0
    scan_step = max(SCAN_STEP, design.total / GRID_PER_SIGMA)
    scanned = {}

    def visit(a, d):
        key = (round(a / dt, 3), 0.0 if single else round(d / dt, 3))
        b = a if single else a + d
        if key in scanned or a < start or b > stop or (not single and d <= 0):
            return
        pair = (a,) if single else (a, b)
        scanned[key] = (greedy_thresholds(h, dt, pair, counts, ui, design, s_init, scan_step, limit,
                                          threshold_step)[1], pair)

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
        placed = place_at(h, dt, pair, counts, ui, noise, s_init, design, step, limit, threshold_step)
        if best is None or placed.error < best.error:
            best = placed
    best.scan = {"pairs": [entry[1] for entry in ranked],
                 "log10_error": np.array([_log10(entry[0]) for entry in ranked])}
    return best


def place_at(h, dt, instants, counts=(3, 3), ui=UI, noise=None, s_init=0.0, design=None, step=PLACE_STEP,
             limit=THRESHOLD_LIMIT, threshold_step=THRESHOLD_STEP):
    """Greedy thresholds at fixed instants, scored at the design split (design_noise by default),
    and their tables and error at the given noise with quantised tables."""
    h, dt = _pulse(h, dt)
    noise = _noise(noise)
    if design is None:
        design = design_noise(h, dt, ui, noise, s_init)
    instants = tuple(np.atleast_1d(np.asarray(instants, dtype=float)))
    step = max(_positive("step", step), design.total / GRID_PER_SIGMA)
    thresholds, _ = greedy_thresholds(h, dt, instants, counts, ui, design, s_init, step, limit, threshold_step,
                                      feedback=True)
    thresholds = thresholds[:len(instants)]
    eyes = [statistical_eye(h, dt, t, ui, noise.total, noise.jitter, s_init) for t in instants]
    tables = llr_tables(eyes, thresholds)
    joint = joint_eye(h, dt, instants, ui, noise, s_init, max(JOINT_STEP, noise.total / GRID_PER_SIGMA))
    error = error_rate(joint, tables)
    return Placement(instants=np.array(instants), thresholds=dict(zip("ab", thresholds)), tables=tables,
                     error=error, log10_error=_log10(error))


# ERROR-RATE ESTIMATES

def _actual(instants, thresholds, errors):
    # Each phase's thresholds with the slicers' errors added, in slicer order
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
    return np.split(np.concatenate(nominal) + errors, np.cumsum([len(t) for t in nominal])[:-1])


def estimated_ber(h, dt, instants, thresholds, errors=None, ui=UI, noise=None, s_init=0.0, tables=None,
                  step=None, quantised=True, table_noise=SIGMA_NOISE, table_jitter=SIGMA_JITTER):
    """log10 of the detector's error per bit with thresholds[p] + errors (V) per slicer.

    The joint eye's grid is JOINT_STEP, or a 25th of the total noise where that is coarser, so
    that a search over the noise does not pay for a fine grid at large noise.

    Without tables the detector uses tables formed at the actual thresholds at the design point
    (table_noise rms and table_jitter), as the training loop writes them from its own counts, and
    holds them whatever noise is judged. Feedback is taken as correct, so the doubling of an
    error by a wrong previous decision is not counted. With quantised false the detector sums
    the unquantised log-likelihoods.
    """
    noise = _noise(noise)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    actual = _actual(instants, thresholds, errors)
    count = sum(len(t) for t in actual)
    if tables is None:
        eyes = [statistical_eye(h, dt, t, ui, _positive("table noise", table_noise),
                                _non_negative("table jitter", table_jitter), s_init) for t in instants]
        tables = llr_tables(eyes, actual)
    else:
        if len(tables.phase) != count:
            raise ValueError(f"tables hold {len(tables.phase)} slicers, thresholds {count}")
        tables = Tables(tables.phase, np.concatenate(actual), tables.llr, tables.table, tables.scale)
    if step is None:
        step = max(JOINT_STEP, noise.total / GRID_PER_SIGMA)
    joint = joint_eye(h, dt, instants, ui, noise, s_init, step)
    return _log10(error_rate(joint, tables, quantised))


def estimated_bound(h, dt, instants, thresholds, errors=None, ui=UI, noise=None, s_init=0.0, step=None):
    """log10 of the joint-count detector's error per bit on the same slicers as estimated_ber."""
    noise = _noise(noise)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    actual = _actual(instants, thresholds, errors)
    if step is None:
        step = max(JOINT_STEP, noise.total / GRID_PER_SIGMA)
    joint = joint_eye(h, dt, instants, ui, noise, s_init, step)
    return _log10(pattern_error_rate(joint, actual))


def noise_margin(estimate, noise, target=-12.0, low=0.5e-3, high=30e-3, tolerance=0.01, rounds=40,
                 ratio=MARGIN_SCAN_RATIO):
    """Smallest total rms noise (V) at which estimate(split) crosses log10 error = target, the split's
    ratio of front end to slicer kept.

    The noise is scanned up from low in steps of `ratio` to the first point above the target, and
    that step alone is narrowed. log10 error is close to linear in 1 / noise**2, so the step is
    narrowed by false position in that variable (Illinois form)."""
    if not callable(estimate):
        raise ValueError("estimate must be callable")
    noise = _noise(noise)
    low, high = _positive("low", low), _positive("high", high)
    if not low < high:
        raise ValueError("low must be below high")
    if not ratio > 1 + tolerance:
        raise ValueError(f"the scan ratio {ratio} must exceed 1 + tolerance")

    def excess(sigma):
        value = float(estimate(noise.scaled(sigma)))
        if not np.isfinite(value):
            raise ValueError(f"the estimate at {sigma * 1e3:g} mV is not finite")
        return value - target

    # Scan up to the first crossing
    below = excess(low)
    if below > 0:
        raise ValueError(f"the error exceeds 1e{target:g} even at {low * 1e3:g} mV")
    while True:
        if low >= high:
            raise ValueError(f"the error stays below 1e{target:g} at {high * 1e3:g} mV")
        step = min(low * ratio, high)
        above = excess(step)
        if above > 0:
            high = step
            break
        low, below = step, above

    # Narrow the crossing step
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


def flash_thresholds(h, dt, t, ui=UI, bits=4, s_init=0.0, limit=THRESHOLD_LIMIT, clipped=False):
    """2**bits - 1 thresholds evenly over the noiseless range of the sample at t or the DAC's range
    (+-limit), whichever is smaller, V. A clipped flash spreads them over the whole noiseless range
    and stacks those beyond the DAC's range on its limits."""
    limit = _positive("threshold limit", limit)
    table = cursors(h, dt, ui, t)
    centre = -s_init * table.value.sum()
    reach = np.abs(table.value).sum()
    levels = 2 ** int(bits)
    if clipped:
        return np.clip(centre - reach + 2 * reach * np.arange(1, levels) / levels, -limit, limit)
    if abs(centre) >= limit:
        raise ValueError(f"the sample's centre {centre * 1e3:g} mV is outside the DAC's range")
    low, high = max(centre - reach, -limit), min(centre + reach, limit)
    return low + (high - low) * np.arange(1, levels) / levels


def flash_instant(h, dt, ui=UI, phases=32, s_init=0.0):
    """The instant of the UI whose noiseless one-tap conditioned eye is open widest, s."""
    h, dt = _pulse(h, dt)
    start, stop = phase_window(h, dt, ui)
    trials = start + (stop - start) * np.arange(int(phases)) / int(phases)
    margins = [statistical_eye(h, dt, t, ui, 1e-3, 0.0, s_init).margin for t in trials]
    return float(trials[int(np.argmax(margins))])


def flash_ber(h, dt, ui=UI, instant=None, errors=None, bits=4, noise=None, s_init=0.0, phases=32,
              step=None, limit=THRESHOLD_LIMIT, clipped=False):
    """Uniform flash at one phase with the same detector, at the widest-open instant when none is given.
    The flash's fifteen slicers make its estimate costly, so the instant is chosen by the eye's
    opening and not by a scan of error rates.

    Returns (log10 error, instant in s, thresholds in V).
    """
    h, dt = _pulse(h, dt)
    if instant is None:
        instant = flash_instant(h, dt, ui, phases, s_init)
    thresholds = flash_thresholds(h, dt, instant, ui, bits, s_init, limit, clipped)
    result = estimated_ber(h, dt, [instant], [thresholds], errors, ui, noise, s_init, step=step)
    return result, float(instant), thresholds
