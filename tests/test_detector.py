import numpy as np
import pytest
from scipy.special import ndtr

import detector
import eye
import placement as placing
from noise_split import NoiseSplit, one_pole
from test_eye import CENTRE, DT, UI, pulse


def q(x):
    return ndtr(-x)


# SUM DISTRIBUTION

def test_one_slicer_sum_distribution():
    values, probability = detector.sum_distribution([0.0, 0.01], [0.005], 0.005, [[-3, 4]])
    assert values.tolist() == [-3, 4]
    assert probability[0] == pytest.approx([q(-1.0), q(1.0)])
    assert probability[1] == pytest.approx([q(1.0), q(-1.0)])


def test_two_slicers_are_independent():
    # unequal thresholds and entries, so all four output patterns give their own sum
    values, probability = detector.sum_distribution([0.0], [-0.002, 0.004], 0.002, [[-1, 2], [-10, 20]])
    one = [q(-1.0), q(2.0)]
    assert values.tolist() == [-11, -8, 19, 22]
    expected = [(1 - one[0]) * (1 - one[1]), one[0] * (1 - one[1]), (1 - one[0]) * one[1], one[0] * one[1]]
    assert probability[0] == pytest.approx(expected)
    assert probability.sum() == pytest.approx(1.0)


def test_sum_distribution_rejects_bad_entries():
    with pytest.raises(ValueError):
        detector.sum_distribution([0.0], [0.0, 0.01], 0.001, [[-1, 1]])
    with pytest.raises(ValueError):
        detector.sum_distribution([0.0], [0.0], 0.001, [[-0.5, 1]])
    with pytest.raises(ValueError):
        detector.sum_distribution([0.0], [0.0], 0.0, [[-1, 1]])


# PHASES THAT SHARE THE FRONT END

SIX = np.array([-0.03, -0.012, 0.0, 0.004, 0.015, 0.03])


def test_coincident_phases_score_no_better_than_one_phase():
    # Two phases at one instant see one front-end sample and one jitter, so their six slicers are
    # six slicers at one phase, and they may not score better than those.
    h = pulse(0.1, 0.03, -0.01)
    split = one_pole(3e-3, 4e-3, 8e-12, 1e9).scaled(0.018)
    instant = CENTRE + 0.05 * UI
    one = placing.estimated_ber(h, DT, [instant], [SIX], noise=split)
    two = placing.estimated_ber(h, DT, [instant, instant], [SIX[::2], SIX[1::2]], noise=split)
    assert -14 < one < -3
    assert two >= one - 0.02


def test_front_end_noise_is_one_look():
    # With the front end alone, a second slicer at the same threshold and instant adds nothing
    h = pulse(0.1)
    sigma = 0.1 / 6
    split = NoiseSplit(sigma, 1e-9, 0.0, [0.0, 1e-9], [1.0, 1.0])
    two = placing.estimated_ber(h, DT, [CENTRE, CENTRE], [[0.0], [0.0]], noise=split)
    assert two == pytest.approx(np.log10(q(6.0)), abs=0.03)


def test_independent_slicer_noise_votes():
    # Three slicers at one threshold with their own noise vote; with shared noise they are one
    h = pulse(0.1)
    sigma = 0.1 / 4
    p = q(4.0)
    votes = placing.estimated_ber(h, DT, [CENTRE], [[0.0, 0.0, 0.0]], noise=NoiseSplit(0.0, sigma, 0.0))
    assert votes == pytest.approx(np.log10(3 * p**2 * (1 - p) + p**3), abs=0.03)
    split = NoiseSplit(sigma, 1e-9, 0.0, [0.0, 1e-9], [1.0, 1.0])
    shared = placing.estimated_ber(h, DT, [CENTRE], [[0.0, 0.0, 0.0]], noise=split)
    assert shared == pytest.approx(np.log10(p), abs=0.03)


def test_correlation_between_phases_orders_the_error():
    h = pulse(0.1, 0.03, -0.01)
    instants = [CENTRE - 0.05 * UI, CENTRE + 0.05 * UI]
    thresholds = [SIX[::2], SIX[1::2]]
    results = []
    for rho in (0.0, 0.5, 1.0):
        split = NoiseSplit(0.016, 1e-4, 0.0, [0.0, 1e-12, 1e-9], [1.0, rho, rho])
        results.append(placing.estimated_ber(h, DT, instants, thresholds, noise=split))
    assert results[0] < results[1] < results[2]
    assert results[2] - results[0] > 1.0


# JOINT-COUNT BOUND AND UNQUANTISED TABLES

def test_pattern_distribution_of_two_slicers():
    probability = detector.pattern_distribution([0.0], [-0.002, 0.004], 0.002)
    one = [q(-1.0), q(2.0)]
    expected = [(1 - one[0]) * (1 - one[1]), one[0] * (1 - one[1]), (1 - one[0]) * one[1], one[0] * one[1]]
    assert probability[0] == pytest.approx(expected)


def test_one_slicer_bound_equals_the_detector():
    # a lone slicer at the centre of a 100 mV eye errs at Q(100 mV / sigma) either way
    h = pulse(0.1)
    split = NoiseSplit(0.0, 0.1 / 6, 0.0)
    summed = placing.estimated_ber(h, DT, [CENTRE], [[0.0]], noise=split)
    bound = placing.estimated_bound(h, DT, [CENTRE], [[0.0]], noise=split)
    assert bound == pytest.approx(np.log10(q(6.0)), abs=0.02)
    assert summed == pytest.approx(bound, abs=0.02)


def test_bound_sees_close_thresholds_as_one_look():
    # Three slicers of one phase 2 mV apart share the front end's noise, which holds most of it; the
    # summed detector adds their log-likelihoods three times over, while the joint-count detector
    # reads their patterns.
    h = pulse(0.1, 0.04)
    split = one_pole(2.4e-3, 0.7e-3, 8e-12, 1e9).scaled(0.008)
    thresholds = [np.array([-0.042, -0.040, -0.038]), np.array([0.0, 0.02])]
    instants = [CENTRE, CENTRE + 0.25 * UI]
    summed = placing.estimated_ber(h, DT, instants, thresholds, noise=split, quantised=False,
                                   table_noise=split.total, table_jitter=split.jitter)
    bound = placing.estimated_bound(h, DT, instants, thresholds, noise=split)
    assert -8 < summed < -4
    assert bound < summed - 2


def test_unquantised_tables_match_fine_quantised_ones():
    h = pulse(0.1, 0.03, -0.01)
    split = one_pole(3e-3, 4e-3, 8e-12, 1e9).scaled(0.015)
    thresholds = [np.array([-0.03, 0.0, 0.03]), np.array([-0.01, 0.02])]
    instants = [CENTRE, CENTRE + 0.2 * UI]
    quantised = placing.estimated_ber(h, DT, instants, thresholds, noise=split)
    exact = placing.estimated_ber(h, DT, instants, thresholds, noise=split, quantised=False)
    assert -12 < exact < -3
    assert quantised == pytest.approx(exact, abs=0.1)


def test_float_sums_need_whole_false():
    values, probability = detector.sum_distribution([0.0], [0.0], 0.001, [[-0.5, 1.25]], whole=False)
    assert values.tolist() == [-0.5, 1.25]
    assert probability[0] == pytest.approx([0.5, 0.5])


def test_pattern_bound_refuses_too_many_slicers():
    with pytest.raises(ValueError):
        detector.pattern_distribution([0.0], np.zeros(9), 0.001)
