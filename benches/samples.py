import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import mismatch  # noqa: E402
import placement as placing  # noqa: E402
import slicer_char  # noqa: E402
from codes import CODE_MAX, CODE_MIN, ThresholdScale  # noqa: E402

SLICERS = 12
CODES = (31, -32)           # the second is searched around the first's result
LEVELS = 10                 # a stage's levels
KEPT = 6                    # levels simulated in a narrowing round, the middle of its grid
FIRST_WINDOW = 0.064        # V each side of the expected threshold, offset unknown
SECOND_SPREAD = 0.2         # share of the expected step change, mismatch and corner together
RESOLUTION = 3e-3           # V, level spacing at which a search stops
# clock cycles ahead of the first level, as in bench slicer's staircases: after one cycle the first
# decision of a window still carries the deck's start and came out a few millivolts off
WARM = slicer_char.WARM_CYCLES
LOAD = "2f"                 # Q and QB load, in place of the demux
DECISIONS = 64
CALIBRATION_SEED = 7


class SampleError(RuntimeError):
    pass


# STAIRCASE DECK

def staircase_deck(header, netlist, codes, sweeps, table, common_mode):
    """Twelve slicers of one mismatch sample, each with its own staircase at its own code.

    The deck's devices are the same whatever the codes and levels, so every run of it at one
    seed draws the same mismatch and its slicers stay the same slicers from run to run.
    """
    if len(codes) != len(sweeps):
        raise SampleError("one staircase a slicer is needed")
    lines = slicer_char.deck_head("* hs_slicer thresholds of one mismatch sample", header, netlist)
    lines += slicer_char.bias_lines(len(codes))
    for index, (code, levels) in enumerate(zip(codes, sweeps)):
        stairs = slicer_char.staircase(list(levels), WARM, slicer_char.APPROACH)
        positive, negative = slicer_char.differential(stairs, common_mode)
        bits = " ".join("vdda" if bit else "0" for bit in slicer_char.code_bits(code))
        lines += [f"Vinp{index} sourcep{index} 0 {positive}",
                  f"Vinn{index} sourcen{index} 0 {negative}",
                  f"Rinp{index} sourcep{index} inp{index} {slicer_char.SOURCE_RESISTANCE:g}",
                  f"Rinn{index} sourcen{index} inn{index} {slicer_char.SOURCE_RESISTANCE:g}",
                  f"Xslicer{index} inp{index} inn{index} ck outp{index} outn{index} {bits} idac{index} en vdda 0 "
                  "hs_slicer",
                  f"Xlatch{index} outp{index} outn{index} q{index} qb{index} vdda 0 hs_srlatch",
                  f"Cq{index} q{index} 0 {LOAD}", f"Cqb{index} qb{index} 0 {LOAD}"]
    stop = slicer_char.edge_time(WARM + max(len(levels) for levels in sweeps)) + 0.1e-9
    vectors = ["v(vdda)"] + [f"v(q{index})" for index in range(len(codes))]
    lines += slicer_char.control_lines(stop, vectors, table, step=slicer_char.STAIRCASE_STEP)
    return "\n".join(lines) + "\n"


def staircase_decisions(header, netlist, codes, sweeps, folder, name, common_mode):
    slicer_char.run_ngspice(staircase_deck(header, netlist, codes, sweeps, f"{name}.txt", common_mode),
                            folder, name)
    table = slicer_char.read_table(Path(folder) / f"{name}.txt")
    time = slicer_char.column(table, "time")
    supply = slicer_char.supply_of(table)
    return [slicer_char.decisions_from_latch(time, slicer_char.column(table, f"v(q{index})"), supply, WARM,
                                             len(levels))
            for index, levels in enumerate(sweeps)]


# SEARCH

def search(decide, centres, half_widths, levels=LEVELS, resolution=RESOLUTION, rounds=6, kept=KEPT):
    """Thresholds of every slicer by staircases that narrow around each estimate
    (slicer_char.narrowing_search), with the same number of levels in every round."""
    try:
        return slicer_char.narrowing_search(decide, centres, half_widths, levels, kept, resolution, rounds)
    except slicer_char.CharacterisationError as error:
        raise SampleError(str(error)) from None


def slicer_transfers(header, netlist, folder, common_mode, reference_step, count=SLICERS):
    """Measured thresholds (V) of each slicer at CODES, shape (count, len(CODES))."""
    folder = Path(folder)
    results = []
    for position, code in enumerate(CODES):
        def decide(sweeps, name, code=code):
            return staircase_decisions(header, netlist, [code] * count, sweeps, folder, f"code{code}_{name}",
                                       common_mode)
        if position == 0:
            centres = np.full(count, code * reference_step)
            width = FIRST_WINDOW
        else:
            change = (code - CODES[0]) * reference_step
            centres = results[0] + change
            width = SECOND_SPREAD * abs(change) + RESOLUTION
        results.append(search(decide, centres, width))
    return np.stack(results, axis=1)


# CALIBRATION IN THE MODEL

def ones_over(threshold, residual, sigma, generator, decisions=DECISIONS):
    """Decisions above threshold out of `decisions` samples of the residual plus noise."""
    residual = np.broadcast_to(np.asarray(residual, dtype=float), (decisions,))
    samples = residual + sigma * generator.standard_normal(decisions)
    return int(np.count_nonzero(samples > threshold))


def calibrate(transfer, residual, sigma, seed=CALIBRATION_SEED, decisions=DECISIONS):
    """Trimmed code of one slicer by hs_calibrate's search (mismatch.sar_search), each trial
    counting `decisions` samples of the residual plus noise against transfer(code), the
    slicer's threshold (V)."""
    if not callable(transfer):
        raise SampleError("transfer must be callable")
    generator = np.random.default_rng(seed)
    return mismatch.sar_search(
        lambda code: ones_over(float(transfer(code)), residual, sigma, generator, decisions), decisions)


def saturate(code):
    return int(min(max(int(code), CODE_MIN), CODE_MAX))


def threshold_errors(scales, trims, codes, residual, reference_step):
    """Each slicer's threshold at its trim plus its code, less the residual and the code's
    nominal threshold (V)."""
    if not (len(scales) == len(trims) == len(codes)):
        raise SampleError("scales, trims and codes differ in number")
    errors = []
    for scale, trim, code in zip(scales, trims, codes):
        actual = float(scale.threshold(saturate(trim + code)))
        errors.append(actual - residual - code * reference_step)
    return np.array(errors)


def scales_from(transfers, codes=CODES):
    transfers = np.asarray(transfers, dtype=float)
    if transfers.ndim != 2 or transfers.shape[1] != len(codes) or not np.all(np.isfinite(transfers)):
        raise SampleError("transfers must be finite, one row a slicer and one column a code")
    return [ThresholdScale(np.array(codes), row) for row in transfers]


# ERROR-RATE ROWS

GROUP_SLICERS = {"a0": (0, 1, 2), "a1": (3, 4, 5), "b0": (6, 7, 8), "b1": (9, 10, 11)}


def codes_for(thresholds, reference_step):
    """Codes relative to the trimmed zero for wanted thresholds (V), on the reference step."""
    return [saturate(round(float(t) / reference_step)) for t in np.atleast_1d(thresholds)]


class SampleModel:
    """The model at one corner and mismatch sample: pulse responses, the even-odd skew, the
    sample's slicer transfers, the front end's residual and the noise split."""

    def __init__(self, h, step, ui, skew, transfers, residual, noise, reference_step, h_half=None, ui_half=None):
        self.h, self.step, self.ui, self.skew = h, step, ui, float(skew)
        self.h_half, self.ui_half = h_half, ui_half
        self.scales = scales_from(transfers)
        if len(self.scales) not in (1, SLICERS):
            raise SampleError(f"transfers of {len(self.scales)} slicers, expected 1 or {SLICERS}")
        if len(self.scales) == 1:
            self.scales = self.scales * SLICERS
        self.residual = float(residual)
        self.noise = noise
        self.reference_step = float(reference_step)
        self.trims = [calibrate(scale.threshold, self.residual, noise.total, CALIBRATION_SEED + k)
                      for k, scale in enumerate(self.scales)]

    def errors(self, slicers, codes):
        return threshold_errors([self.scales[k] for k in slicers], [self.trims[k] for k in slicers], codes,
                                self.residual, self.reference_step)

    def pairs(self, placement, per_phase):
        """Even and odd slicer sets with their instants, nominal thresholds and errors."""
        result = []
        for a, b, shift in (("a0", "b0", 0.0), ("a1", "b1", self.skew)):
            slicers = list(GROUP_SLICERS[a][:per_phase]) + list(GROUP_SLICERS[b][:per_phase])
            codes = codes_for(placement.thresholds["a"], self.reference_step) + \
                codes_for(placement.thresholds["b"], self.reference_step)
            nominal = [np.array(codes[:per_phase]) * self.reference_step,
                       np.array(codes[per_phase:]) * self.reference_step]
            result.append((placement.instants + shift, nominal, self.errors(slicers, codes)))
        return result

    def pair_estimate(self, h, ui, pairs, noise):
        return max(placing.estimated_ber(h, self.step, instants, nominal, errors, ui, noise)
                   for instants, nominal, errors in pairs)

    def flash(self, noise):
        _, instant, thresholds = placing.flash_ber(self.h, self.step, self.ui, noise=noise)
        codes = codes_for(thresholds, self.reference_step)
        slicers = [k % SLICERS for k in range(len(codes))]
        errors = self.errors(slicers, codes)
        nominal = [np.array(codes) * self.reference_step]
        return [(np.array([instant + shift]), nominal, errors) for shift in (0.0, self.skew)]


def error_rate_rows(model, six, four, half):
    """Figures of the error-rate rows from the six-, four-slicer and half-speed placements."""
    noise = model.noise
    figures = {}
    pairs = {"six": model.pairs(six, 3), "four": model.pairs(four, 2)}
    estimates = {"six": lambda split: model.pair_estimate(model.h, model.ui, pairs["six"], split),
                 "four": lambda split: model.pair_estimate(model.h, model.ui, pairs["four"], split)}
    flash = model.flash(noise)
    estimates["flash"] = lambda split: model.pair_estimate(model.h, model.ui, flash, split)

    if model.h_half is None:
        raise SampleError("the half-speed pulse response is missing")
    figures["log10_ber"] = estimates["six"](noise)
    figures["log10_ber_half"] = model.pair_estimate(model.h_half, model.ui_half, model.pairs(half, 3), noise)
    figures["log10_ber_four"] = estimates["four"](noise)
    figures["log10_ber_flash"] = estimates["flash"](noise)
    for name in ("six", "four", "flash"):
        figures[f"noise_margin_{name}_mv"] = 1e3 * placing.noise_margin(estimates[name], noise)

    used = np.concatenate([errors for _, _, errors in pairs["six"]])
    figures["threshold_error_max_mv"] = 1e3 * np.max(np.abs(used))
    figures["trim_min"] = min(model.trims)
    figures["trim_max"] = max(model.trims)
    figures["phase_offset_ps"] = 1e12 * (six.instant_b - six.instant_a)
    figures["phase_offset_four_ps"] = 1e12 * (four.instant_b - four.instant_a)
    figures["phase_offset_half_ps"] = 1e12 * (half.instant_b - half.instant_a)
    return figures
