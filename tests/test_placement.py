import numpy as np
import pytest
from scipy.special import ndtr

import eye
import placement as placing
from noise_split import NoiseSplit
from test_eye import CENTRE, DT, UI, pulse


def test_clipped_flash_stacks_on_the_dac_limits():
    # a pulse twice as tall reaches +-150 mV, which the DAC cannot set
    h = pulse(0.2, 0.1)
    thresholds = placing.flash_thresholds(h, DT, CENTRE, UI, clipped=True)
    assert thresholds.size == 15
    assert thresholds.min() == pytest.approx(-eye.THRESHOLD_LIMIT)
    assert thresholds.max() == pytest.approx(eye.THRESHOLD_LIMIT)
    assert np.all(np.diff(thresholds) >= 0)
    # inside the range the spacing is kept
    assert thresholds[7] == pytest.approx(0.0) and thresholds[8] == pytest.approx(0.3 / 8)


def test_flash_spreads_over_the_dac_range_when_it_reaches_beyond():
    thresholds = placing.flash_thresholds(pulse(0.2, 0.1), DT, CENTRE, UI)
    assert np.allclose(thresholds, 0.015 * np.arange(-7, 8))


def test_flash_follows_an_offset_centre_within_the_range():
    # a settled start at -1 moves the sample's centre to +0.1 V, and the range ends at +0.12 V
    thresholds = placing.flash_thresholds(pulse(0.1), DT, CENTRE, UI, s_init=-1.0)
    assert np.allclose(thresholds, 0.0 + 0.12 * np.arange(1, 16) / 16)


def test_flash_thresholds_of_a_small_pulse_are_not_clipped():
    thresholds = placing.flash_thresholds(pulse(0.1), DT, CENTRE, UI)
    assert np.allclose(thresholds, 0.0125 * np.arange(-7, 8))


def test_flash_instant_is_the_widest_opening():
    h = pulse(0.1, 0.03)
    instant = placing.flash_instant(h, DT, UI)
    assert abs(instant - CENTRE) <= UI / 32 + 1e-15


def test_noise_margin_against_q():
    # one slicer at the centre of a 100 mV eye reaches 1e-12 at 100 mV / 7.034
    calls = []

    def estimate(split):
        calls.append(split.total)
        return np.log10(max(ndtr(-0.1 / split.total), 1e-300))
    margin = placing.noise_margin(estimate, NoiseSplit(0.0, 1e-3, 0.0))
    assert margin == pytest.approx(0.1 / 7.0345, rel=0.01)
    assert len(calls) < 15


def test_noise_margin_keeps_the_split():
    seen = []

    def estimate(split):
        seen.append(split.frontend / split.slicer)
        return -20.0 if split.total < 5e-3 else -5.0
    split = NoiseSplit(1e-3, 2e-3, 8e-12, [0.0, 1e-9], [1.0, 0.0])
    assert placing.noise_margin(estimate, split) == pytest.approx(5e-3, rel=0.01)
    assert np.allclose(seen, 0.5)


def test_noise_margin_on_the_model():
    h = pulse(0.1)
    split = NoiseSplit(0.0, 1e-3, 0.0)
    margin = placing.noise_margin(lambda s: placing.estimated_ber(h, DT, [CENTRE], [[0.0]], noise=s), split)
    assert margin == pytest.approx(0.1 / 7.0345, rel=0.02)


def test_noise_margin_is_the_first_crossing():
    # above the target from 4 to 9 mV and again from 12 mV, so the first crossing is at 4 mV
    def estimate(split):
        return -5.0 if 4e-3 <= split.total < 9e-3 or split.total >= 12e-3 else -20.0
    split = NoiseSplit(0.0, 1e-3, 0.0)
    assert placing.noise_margin(estimate, split) == pytest.approx(4e-3, rel=0.01)
    assert placing.noise_margin(estimate, split, low=3e-3) == pytest.approx(4e-3, rel=0.01)


def test_estimate_holds_its_tables_at_the_design_point():
    # two slicers on a 100 mV eye with 30 mV of ISI; tables formed at the judged noise would follow it
    h = pulse(0.1, 0.03)
    thresholds = [[-0.05, 0.02]]
    split = NoiseSplit(0.0, 12e-3, 0.0)
    held = placing.estimated_ber(h, DT, [CENTRE], thresholds, noise=split)
    explicit = placing.estimated_ber(h, DT, [CENTRE], thresholds, noise=split, table_noise=eye.SIGMA_NOISE,
                                     table_jitter=eye.SIGMA_JITTER)
    following = placing.estimated_ber(h, DT, [CENTRE], thresholds, noise=split, table_noise=12e-3)
    assert held == explicit
    assert held != following


@pytest.mark.parametrize("call", [
    lambda: placing.noise_margin(None, NoiseSplit(0.0, 1e-3, 0.0)),
    lambda: placing.noise_margin(lambda s: -20.0, NoiseSplit(0.0, 1e-3, 0.0), ratio=1.0),
    lambda: placing.estimated_ber(pulse(0.1), DT, [CENTRE], [[0.0]], table_noise=0.0),
    lambda: placing.estimated_ber(pulse(0.1), DT, [CENTRE], [[0.0]], table_noise=None),
    lambda: placing.noise_margin(lambda s: -5.0, NoiseSplit(0.0, 1e-3, 0.0)),
    lambda: placing.noise_margin(lambda s: -50.0, NoiseSplit(0.0, 1e-3, 0.0)),
    lambda: placing.noise_margin(lambda s: np.nan, NoiseSplit(0.0, 1e-3, 0.0)),
    lambda: placing.noise_margin(lambda s: -5.0, 1.5e-3),
    lambda: placing.estimated_ber(pulse(0.1), DT, [CENTRE], [[0.0]], noise=1.5e-3),
])
def test_bad_margin_inputs_raise(call):
    with pytest.raises(ValueError):
        call()


# DESIGN NOISE

def test_open_eye_is_placed_where_the_feedback_sample_reaches_the_target():
    # one cursor of 100 mV: the feedback sample errs at Q(100 mV / sigma), 1e-12 at 14.2 mV
    h = pulse(0.1)
    split = NoiseSplit(0.0, 1e-3, 0.0)
    design = placing.design_noise(h, DT, UI, split)
    assert design.total == pytest.approx(0.1 / 7.0345, rel=0.01)
    assert design.slicer / design.total == pytest.approx(1.0)


def test_resolved_eye_is_placed_at_its_own_noise():
    h = pulse(0.1)
    split = NoiseSplit(0.0, 0.02, 0.0)
    assert placing.design_noise(h, DT, UI, split) is split


def test_design_noise_keeps_the_split():
    split = NoiseSplit(1e-3, 2e-3, 8e-12, [0.0, 1e-9], [1.0, 0.0])
    design = placing.design_noise(pulse(0.1), DT, UI, split)
    assert design.total > 5e-3
    assert design.frontend / design.slicer == pytest.approx(0.5)
    assert design.jitter == split.jitter
