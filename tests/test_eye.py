import itertools

import numpy as np
import pytest
from scipy.special import ndtr

import detector
import eye
import placement as placing
import superpose
from noise_split import NoiseSplit

DT = 5e-12
UI = 0.8e-9
CENTRE = 2e-9


def triangle(t, centre, height):
    return height * np.clip(1 - np.abs(t - centre) / (UI / 2), 0, None)


def pulse(*heights):
    # Cursor k sits at CENTRE + k UI and is zero at every other cursor
    t = DT * np.arange(int(8 * UI / DT))
    return sum(triangle(t, CENTRE + k * UI, a) for k, a in enumerate(heights))


def q(x):
    return ndtr(-x)


def independent(sigma):
    # every slicer's own noise, no front end and no jitter
    return NoiseSplit(0.0, sigma, 0.0)


def shared(sigma):
    # front-end noise alone, uncorrelated between instants a picosecond or more apart
    return NoiseSplit(sigma, 1e-9, 0.0, [0.0, 1e-12, 1e-8], [1.0, 0.0, 0.0])


# SINGLE CURSOR

def test_single_cursor_eye_is_exact():
    h = pulse(0.1)
    e = eye.statistical_eye(h, DT, CENTRE, UI, sigma_noise=0.01, sigma_jitter=0.0)
    assert np.allclose(e.level, [-0.1, -0.1, 0.1, 0.1])
    assert np.allclose(e.sigma, 0.01)
    assert e.margin == pytest.approx(0.1)
    above = e.above([0.0, 0.03])
    assert above[0, 0, 0] == pytest.approx(q(10.0), rel=1e-9)
    assert above[1, 1, 1] == pytest.approx(1 - q(7.0), rel=1e-12)
    assert above[0, 1, 1] == pytest.approx(q(13.0), rel=1e-9)


def test_eye_density_integrates_to_one():
    h = pulse(0.1, 0.03, -0.02)
    e = eye.statistical_eye(h, DT, CENTRE, UI, sigma_noise=0.003, sigma_jitter=0.0)
    voltage = np.linspace(-0.2, 0.2, 4001)
    density = e.density(voltage)
    assert np.allclose(np.trapezoid(density, voltage, axis=-1), 1.0, atol=1e-6)
    # b0 = 1 after b1 = 0 sits at 0.1 - 0.03, split by +-0.02 of ISI
    peak = 0.5 / (0.003 * np.sqrt(2 * np.pi))
    expected = [peak, 2 * peak * np.exp(-0.5 * (0.02 / 0.003) ** 2), peak]
    assert np.allclose(e.density([0.05, 0.07, 0.09])[1, 0], expected, rtol=1e-3)


def test_single_cursor_settled_start_shifts_levels():
    h = pulse(0.1)
    e = eye.statistical_eye(h, DT, CENTRE, UI, sigma_noise=0.01, sigma_jitter=0.0, s_init=-1.0)
    assert np.allclose(e.level, [0.0, 0.0, 0.2, 0.2])


def test_jitter_follows_the_cursor_slope():
    h = pulse(0.1)
    t = CENTRE - UI / 4
    slope = 0.1 / (UI / 2)
    e = eye.statistical_eye(h, DT, t, UI, sigma_noise=0.002, sigma_jitter=8e-12)
    assert np.allclose(e.level, [-0.05, -0.05, 0.05, 0.05])
    assert np.allclose(e.sigma, np.hypot(0.002, 8e-12 * slope), rtol=1e-6)


# TWO CURSORS

def test_two_cursor_levels():
    h = pulse(0.1, 0.04)
    e = eye.statistical_eye(h, DT, CENTRE, UI, sigma_jitter=0.0)
    assert np.allclose(e.level, [-0.14, -0.06, 0.06, 0.14])
    assert e.margin == pytest.approx(0.1)


def test_two_cursor_greedy_finds_both_midpoints():
    h = pulse(0.1, 0.04)
    thresholds, error = placing.greedy_thresholds(h, DT, [CENTRE], (3, 0), UI, noise=shared(0.02))
    placed = thresholds[0]
    assert np.min(np.abs(placed + 0.04)) <= 0.003
    assert np.min(np.abs(placed - 0.04)) <= 0.003
    assert error < q(5.0) * 1.5


def test_two_cursor_tables_have_the_right_signs():
    h = pulse(0.1, 0.04)
    e = eye.statistical_eye(h, DT, CENTRE, UI, sigma_noise=0.01, sigma_jitter=0.0)
    tables = detector.llr_tables([e], [[-0.04, 0.04]])
    low, high = tables.llr
    assert low[0, 1] > 5 and low[0, 0] < -5
    assert high[1, 1] > 5 and high[1, 0] < -5

    # At the other midpoint a slicer sits 20 mV, two sigma, from the nearer level
    assert low[1, 1] == pytest.approx(-np.log(q(2.0)), abs=1e-3)
    assert high[0, 0] == pytest.approx(np.log(q(2.0)), abs=1e-3)
    assert np.all(np.sign(tables.table) == np.sign(np.round(tables.llr * tables.scale)))
    assert np.abs(tables.table).max() == 127


def test_quantiser_full_scale_is_the_largest_entry_up_to_its_cap():
    _, scale = detector.quantise(np.array([[[-3.0, 1.0], [0.2, 8.0]]]))
    assert scale == pytest.approx(127 / 8)
    table, scale = detector.quantise(np.array([[[-60.0, 1.0], [0.2, 8.0]]]))
    assert scale == pytest.approx(127 / eye.TABLE_FULL_SCALE)
    assert table.tolist() == [[[-127, 6], [1, 51]]]


def test_quantiser_saturates_at_full_scale():
    table, scale = detector.quantise(np.array([[[-3.0, 1.0], [0.2, 8.0]]]), full_scale=4.0)
    assert scale == pytest.approx(127 / 4)
    assert table.dtype == np.int8
    assert table.tolist() == [[[-95, 32], [6, 127]]]


def test_joint_eye_against_enumeration():
    # Unequal cursors at the two phases; every bit pattern is enumerated by hand
    h = pulse(0.1, 0.03, -0.02, 0.012, 0.005)
    instants = [CENTRE - 0.1 * UI, CENTRE + 0.3 * UI]
    sigma = 0.004
    joint = eye.JointEye(h, DT, instants, UI, noise=shared(sigma), step=0.1e-3)
    thresholds = [np.array([-0.02, 0.01]), np.array([0.0])]
    got = joint.probabilities(thresholds)

    table = [eye.cursors(h, DT, UI, t, np.arange(-2, 5)) for t in instants]
    expected = np.zeros((4, 3, 2))
    edges = [np.concatenate(([-np.inf], t, [np.inf])) for t in thresholds]
    for bits in itertools.product((0, 1), repeat=7):
        s = 2 * np.array(bits) - 1.0
        c = 2 * bits[2] + bits[3]
        y = [np.dot(s, table[p].value) for p in (0, 1)]
        region = [np.diff(ndtr((edges[p] - y[p]) / sigma)) for p in (0, 1)]
        expected[c] += np.outer(region[0], region[1]) / 32
    # The front end's Gaussian is spread on the 0.1 mV grid, which widens it slightly
    assert np.allclose(got, expected, rtol=1e-2, atol=1e-12)


# JOINT EYE REUSE

def test_joint_eye_is_reused_for_the_same_inputs_only():
    h = pulse(0.1, 0.03, -0.02)
    instants = [CENTRE, CENTRE + 0.25 * UI]
    cache = eye.JointEyeCache()
    first = cache.get(h, DT, instants, UI, shared(0.004), step=0.2e-3)
    assert cache.get(h, DT, tuple(instants), UI, shared(0.004), step=0.2e-3) is first
    assert cache.hits == 1 and cache.builds == 1

    # another noise, grid, instant or pulse builds its own eye
    others = [cache.get(h, DT, instants, UI, shared(0.005), step=0.2e-3),
              cache.get(h, DT, instants, UI, shared(0.004), step=0.1e-3),
              cache.get(h, DT, [CENTRE, CENTRE + 0.5 * UI], UI, shared(0.004), step=0.2e-3),
              cache.get(pulse(0.1, 0.03, -0.021), DT, instants, UI, shared(0.004), step=0.2e-3)]
    assert cache.builds == 5 and all(other is not first for other in others)

    fresh = eye.JointEye(h, DT, instants, UI, shared(0.004), step=0.2e-3)
    assert np.array_equal(first.skewed, fresh.skewed) and np.array_equal(first.isi, fresh.isi)


def test_joint_eye_cache_holds_its_bound():
    h = pulse(0.1, 0.03, -0.02)
    size = eye._joint_bytes(eye.JointEye(h, DT, [CENTRE], UI, shared(0.004), step=0.2e-3))
    cache = eye.JointEyeCache(limit=2.5 * size)
    for sigma in (0.004, 0.004 + 1e-9, 0.004 + 2e-9):
        cache.get(h, DT, [CENTRE], UI, shared(sigma), step=0.2e-3)
    assert len(cache.entries) == 2 and cache.held <= cache.limit

    # the oldest went first, so it is built again
    cache.get(h, DT, [CENTRE], UI, shared(0.004), step=0.2e-3)
    assert cache.builds == 4

    # an eye larger than the bound is returned and not kept
    small = eye.JointEyeCache(limit=size // 2)
    assert small.get(h, DT, [CENTRE], UI, shared(0.004), step=0.2e-3) is not None
    assert not small.entries and small.held == 0



@pytest.mark.parametrize("covariance", [[[4.0, 2.0], [2.0, 4.0]], [[4.0, 5.0], [5.0, 9.0]],
                                        [[4.0, -1.0], [-1.0, 1.0]], [[1.0, 1.0], [1.0, 1.0]]])
def test_smear_matches_a_plain_sum_of_shifts(covariance):
    # The smear shifts flattened grids; a plain sum over each kernel entry's 2-D shift is the reference
    rng = np.random.default_rng(7)
    isi = rng.random((23, 11)) * (rng.random((23, 11)) > 0.4)
    plan = eye._shear(np.array(covariance) * 1e-6, 0.5e-3)
    mass_v, half_v, beta, mass_u, half_u = plan
    pad_v = half_v
    pad_u = half_u + int(np.ceil(abs(beta) * half_v)) + 1
    size_u, size_v = isi.shape
    expected = np.zeros((size_u + 2 * pad_u, size_v + 2 * pad_v))
    for j, weight in zip(range(-half_v, half_v + 1), mass_v):
        for move_u, share in eye._spread(beta * j, 1.0):
            for k, mass in zip(range(-half_u, half_u + 1), mass_u):
                u0 = pad_u + move_u + k
                expected[u0:u0 + size_u, pad_v + j:pad_v + j + size_v] += weight * share * mass * isi
    got = eye._smear(isi, plan, pad_u, pad_v)
    assert got.shape == expected.shape
    assert np.allclose(got, expected, rtol=1e-12, atol=0)
    assert np.isclose(got.sum(), isi.sum(), rtol=1e-12)


def test_smear_refuses_pads_that_a_shift_would_wrap_through():
    plan = eye._shear(np.array([[4.0, -1.0], [-1.0, 1.0]]) * 1e-6, 0.5e-3)
    _, half_v, beta, _, half_u = plan
    isi = np.ones((5, 3))
    with pytest.raises(ValueError, match="too small"):
        eye._smear(isi, plan, half_u + int(np.ceil(abs(beta) * half_v)) - 1, half_v)
    with pytest.raises(ValueError, match="too small"):
        eye._smear(isi, plan, half_u + int(np.ceil(abs(beta) * half_v)) + 1, half_v - 1)


# PLACEMENT

def test_place_two_cursor_channel():
    h = pulse(0.1, 0.04)
    placement = placing.place(h, DT, UI, noise=independent(0.008))
    a, b = placement.instants
    start, stop = placing.phase_window(h, DT, UI)
    assert start <= a < b <= stop
    assert (placement.instant_a, placement.instant_b) == (a, b)
    assert placement.log10_ber == placement.log10_error
    assert all(len(t) == 3 for t in placement.thresholds.values())
    everything = np.concatenate(list(placement.thresholds.values()))
    assert np.all(np.abs(everything) <= eye.THRESHOLD_LIMIT + 1e-12)
    assert placement.tables.table.shape == (6, 2, 2)

    # The midpoints are -h1 and +h1 at either phase, scaled by the triangle
    offsets = []
    for t, placed in zip(placement.instants, placement.thresholds.values()):
        midpoint = 0.04 * (1 - abs(t - CENTRE) / (UI / 2))
        offsets.append([np.min(np.abs(placed + midpoint)), np.min(np.abs(placed - midpoint))])
    assert np.min(offsets, axis=0).max() <= 0.006 + 1e-9

    # With feedback the half opening is h0; two phases beat one look at the peak
    # and cannot beat two independent looks at it
    assert np.log10(q(0.1 * np.sqrt(2) / 0.008)) < placement.log10_error < np.log10(q(0.1 / 0.008))


def test_detector_recovers_superposed_bits():
    h = pulse(0.1, 0.04)
    placement = placing.place(h, DT, UI, noise=independent(0.008))
    register = [1] * 7
    bits = []
    for _ in range(127):
        bit = register[6] ^ register[5]
        register = [bit] + register[:6]
        bits.append(bit)
    y = superpose.superpose(bits, h, DT, UI, s_init=0.0)
    samples = [superpose.sample(y, t + UI * np.arange(len(bits)), DT) for t in placement.instants]
    outputs = detector.slicer_outputs(samples, placement.tables)
    assert np.array_equal(detector.detect(outputs, placement.tables), bits)


def test_group_tables_keep_group_and_level_order():
    h = pulse(0.1, 0.04)
    instants = {"a0": CENTRE - 0.04 * UI, "a1": CENTRE - 0.02 * UI, "b0": CENTRE + 0.02 * UI,
                "b1": CENTRE + 0.04 * UI}
    levels = [-0.04, 0.0, 0.04]
    thresholds = {g: levels for g in detector.GROUPS}
    thresholds["b1"] = [0.04, 0.0, -0.04]
    table, scale = detector.group_tables(h, DT, UI, instants, thresholds, sigma_noise=0.01, sigma_jitter=0.0)
    assert table.shape == (12, 2, 2) and table.dtype == np.int8
    # the floor reaches 69 nats, beyond the capped full scale
    assert scale == pytest.approx(127 / eye.TABLE_FULL_SCALE, rel=1e-6)
    # The slicer at -40 mV after a 0 and at +40 mV after a 1 reads b0 straight
    for group, low, high in ((0, 0, 2), (1, 3, 5), (2, 6, 8), (3, 11, 9)):
        assert table[low, 0, 1] > 60 and table[low, 0, 0] < -60
        assert table[high, 1, 1] > 60 and table[high, 1, 0] < -60
    with pytest.raises(ValueError):
        detector.group_tables(h, DT, UI, {"a0": CENTRE}, thresholds)


def test_detect_selects_with_the_previous_decision():
    tables = detector.Tables(phase=np.array([0]), threshold=np.array([0.0]),
                        llr=np.zeros((1, 2, 2)), table=np.array([[[5, -3], [-2, 4]]], dtype=np.int8),
                        scale=1.0)
    # After 0 an output of 0 means 1, after 1 an output of 1 means 1
    outputs = np.array([[0, 0, 1, 1, 0]])
    assert detector.detect(outputs, tables, prev=0).tolist() == [1, 0, 0, 0, 1]
    assert detector.detect(outputs, tables, prev=1).tolist() == [0, 1, 1, 1, 0]


# WAVEFORMS

def test_superpose_matches_hand_sum():
    h = np.array([0.0, 1.0, 0.5, 0.25])
    y = superpose.superpose([1, 0, 1], h, DT, 2 * DT, s_init=-1.0)
    assert np.allclose(y, [0, 2, 1, 0.5, 0, 2, 1, 0.5])
    y = superpose.superpose([1, 0, 1], h, DT, 2 * DT, s_init=1.0)
    assert np.allclose(y, [0, 0, 0, -2, -1, -0.5, 0, 0])


def test_superpose_off_grid_ui():
    h = np.array([0.0, 1.0, 2.0, 3.0, 0.0])
    y = superpose.superpose([1, 1], h, DT, 1.5 * DT, s_init=0.0)
    # Second bit starts 1.5 samples later: h(n - 1.5) by linear interpolation
    assert np.allclose(y[:6], [0, 1, 2 + 0.5, 3 + 1.5, 0 + 2.5, 1.5])


def test_sample_interpolates():
    y = np.array([0.0, 1.0, 3.0])
    assert np.allclose(superpose.sample(y, [0.5 * DT, 1.25 * DT], DT), [0.5, 1.5])


# SAMPLING MARGIN

BITS = [1, 0, 1, 1, 0, 0, 1, 0]


def test_margin_picks_the_worse_previous_bit():
    # prev = 0 opens to 0.085, prev = 1 to 0.075; the first value has no previous bit
    values = [9.0, -0.05, 0.08, 0.12, -0.07, -0.11, 0.06, -0.03]
    assert superpose.sampling_margin(values, BITS) == pytest.approx(0.075)
    # Now prev = 0 is the worse, at 0.055
    values = [9.0, -0.05, 0.08, 0.12, -0.07, -0.05, 0.06, -0.03]
    assert superpose.sampling_margin(values, BITS) == pytest.approx(0.055)


def test_margin_picks_the_worse_phase_in_either_order():
    good = [0.0, -0.05, 0.08, 0.12, -0.07, -0.11, 0.06, -0.03]
    bad = [0.0, 0.06, 0.05, 0.12, -0.07, -0.11, 0.04, -0.03]
    assert superpose.sampling_margin([good, bad], BITS) == pytest.approx(0.03)
    assert superpose.sampling_margin([bad, good], BITS) == pytest.approx(0.03)


def test_margin_is_negative_when_closed():
    values = [0.0, 0.02, 0.08, 0.01, -0.07, -0.11, 0.06, -0.03]
    assert superpose.sampling_margin(values, BITS) == pytest.approx((0.01 - 0.02) / 2)


def test_margin_with_previous_bits_given():
    values = [9.0, -0.05, 0.08, 0.12, -0.07, -0.11, 0.06, -0.03]
    bits = np.array(BITS)
    assert superpose.sampling_margin(values[1:], bits[1:], bits[:-1]) == pytest.approx(0.075)
    bad = [0.06, 0.05, 0.12, -0.07, -0.11, 0.04, -0.03]
    assert superpose.sampling_margin([values[1:], bad], bits[1:], bits[:-1]) == pytest.approx(0.03)
    assert superpose.sampling_margin([bad, values[1:]], bits[1:], bits[:-1]) == pytest.approx(0.03)
    with pytest.raises(ValueError):
        superpose.sampling_margin(values[1:], bits[1:], bits[:-2])


def test_margin_error_pct():
    assert superpose.margin_error_pct(0.09, 0.1) == pytest.approx(10.0)
    assert superpose.margin_error_pct(0.1, 0.08) == pytest.approx(25.0)
    assert superpose.margin_error_pct(-0.01, -0.02) == pytest.approx(50.0)


# ERROR RATE

def test_estimated_ber_no_isi_against_q():
    h = pulse(0.1)
    sigma = 0.1 / 7
    got = placing.estimated_ber(h, DT, [CENTRE], [[0.0]], noise=independent(sigma))
    assert got == pytest.approx(np.log10(q(7.0)), abs=0.01)
    got = placing.estimated_ber(h, DT, [CENTRE], [[0.0]], [0.02], noise=independent(sigma))
    assert got == pytest.approx(np.log10(0.5 * (q(0.08 / sigma) + q(0.12 / sigma))), abs=0.01)


def test_estimated_ber_two_phases_no_isi():
    # One centre slicer per phase with equal tables: a tie decides 0, so the error is one phase's
    h = pulse(0.1)
    sigma = 0.1 / 5
    instants = [CENTRE - UI / 8, CENTRE + UI / 8]
    got = placing.estimated_ber(h, DT, instants, [[0.0], [0.0]], noise=independent(sigma))
    p = q(0.075 / sigma)
    assert got == pytest.approx(np.log10(p), abs=0.01)


def test_estimated_ber_with_isi_against_enumeration():
    # Five cursors, two phases, three slicers each, near 1e-15; the detector is run by hand
    h = pulse(0.1, 0.03, -0.02, 0.012, 0.005)
    instants = [CENTRE - 0.1 * UI, CENTRE + 0.2 * UI]
    thresholds = [np.array([-0.03, 0.0, 0.025]), np.array([-0.02, 0.002, 0.03])]
    sigma = 0.0065
    got = placing.estimated_ber(h, DT, instants, thresholds, noise=shared(sigma), table_noise=sigma, table_jitter=0.0)

    eyes = [eye.statistical_eye(h, DT, t, UI, sigma_noise=sigma, sigma_jitter=0.0) for t in instants]
    table = detector.llr_tables(eyes, thresholds).table.astype(int)
    cursor = [eye.cursors(h, DT, UI, t, np.arange(-2, 5)).value for t in instants]
    edges = [np.concatenate(([-np.inf], t, [np.inf])) for t in thresholds]
    error = 0.0
    for bits in itertools.product((0, 1), repeat=7):
        s = 2 * np.array(bits) - 1.0
        b0, prev = bits[2], bits[3]
        region = [np.diff(ndtr((edges[p] - np.dot(s, cursor[p])) / sigma)) for p in (0, 1)]
        for r, k in itertools.product(range(4), range(4)):
            outputs = np.concatenate((np.arange(3) < r, np.arange(3) < k)).astype(int)
            decision = table[np.arange(6), prev, outputs].sum() > 0
            if decision != b0:
                error += region[0][r] * region[1][k] / 128
    assert 1e-17 < error < 1e-13
    # the front end's Gaussian sits on a grid of a 25th of its sigma, which widens it a little
    assert got == pytest.approx(np.log10(error), abs=0.05)


def test_flash_no_isi_matches_the_centre_slicer():
    h = pulse(0.1)
    sigma = 0.1 / 7
    log10_error, instant, thresholds = placing.flash_ber(h, DT, UI, instant=CENTRE, noise=shared(sigma))
    assert np.allclose(thresholds, 0.0125 * np.arange(-7, 8))
    assert log10_error == pytest.approx(np.log10(q(7.0)), abs=0.02)


def test_four_slicer_placement():
    h = pulse(0.1, 0.04)
    placement = placing.place(h, DT, UI, counts=(2, 2), noise=independent(0.015))
    assert [len(t) for t in placement.thresholds.values()] == [2, 2]
    assert placement.tables.table.shape == (4, 2, 2)
    assert placement.log10_error < -6


# BAD INPUTS

@pytest.mark.parametrize("call", [
    lambda: superpose.superpose([], pulse(0.1), DT, UI, 0.0),
    lambda: superpose.superpose([0, 2], pulse(0.1), DT, UI, 0.0),
    lambda: superpose.superpose([0, 1], None, DT, UI, 0.0),
    lambda: superpose.superpose([0, 1], [0.0, np.nan, 1.0], DT, UI, 0.0),
    lambda: superpose.superpose([0, 1], pulse(0.1), 0.0, UI, 0.0),
    lambda: superpose.sample([0.0, 1.0], [2 * DT], DT),
    lambda: superpose.sample([0.0, 1.0], [], DT),
    lambda: superpose.sampling_margin([0.1, 0.2], BITS),
    lambda: superpose.sampling_margin(None, BITS),
    lambda: superpose.sampling_margin([], []),
    lambda: superpose.sampling_margin([0.0, np.inf, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1], BITS),
    lambda: superpose.sampling_margin([0.0, 0.1, 0.2], [0, 1, 1]),
    lambda: superpose.margin_error_pct(0.1, 0.0),
    lambda: superpose.margin_error_pct(0.1, np.nan),
    lambda: superpose.margin_error_pct(np.nan, 0.1),
    lambda: eye.statistical_eye(pulse(0.1), DT, 1.0, UI),
    lambda: eye.statistical_eye([], DT, 0.0, UI),
    lambda: eye.statistical_eye(pulse(0.1), DT, CENTRE, UI, sigma_noise=0.0, sigma_jitter=0.0),
    lambda: placing.place(None, DT),
    lambda: placing.place(pulse(0.1), DT, offsets=[-1e-10]),
    lambda: detector.llr_tables([], []),
    lambda: detector.llr_tables([eye.statistical_eye(pulse(0.1), DT, CENTRE, UI)], [[0.0], [0.0]]),
    lambda: detector.llr_tables([eye.statistical_eye(pulse(0.1), DT, CENTRE, UI)], [[np.nan]]),
    lambda: placing.estimated_ber(pulse(0.1), DT, [CENTRE], [[0.0]], [0.0, 0.0]),
    lambda: placing.estimated_ber(pulse(0.1), DT, [CENTRE], [[0.0]], [np.nan]),
    lambda: placing.estimated_ber(pulse(0.1), DT, [CENTRE], None),
    lambda: detector.quantise([]),
    lambda: detector.quantise([1.0], full_scale=-1.0),
])
def test_bad_inputs_raise(call):
    with pytest.raises(ValueError):
        call()


def test_detect_rejects_mismatched_outputs():
    e = eye.statistical_eye(pulse(0.1), DT, CENTRE, UI)
    tables = detector.llr_tables([e], [[0.0, 0.01]])
    with pytest.raises(ValueError):
        detector.detect(np.zeros((3, 4), dtype=int), tables)
    with pytest.raises(ValueError):
        detector.detect(np.full((2, 4), 2), tables)
    with pytest.raises(ValueError):
        detector.detect(np.zeros((2, 0), dtype=int), tables)
