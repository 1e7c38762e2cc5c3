import numpy as np
import pytest

import samples
from codes import ThresholdScale


def linear(offset, step):
    return lambda code: offset + step * code


# CALIBRATION SEARCH

@pytest.mark.parametrize("offset", [0.0213, -0.0347, 0.0049, -0.0012])
def test_calibration_finds_the_offset_within_a_step(offset):
    step = 3e-3
    trim = samples.calibrate(linear(offset, step), residual=0.0, sigma=0.2e-3)
    assert abs(offset + step * trim) <= step
    assert trim == pytest.approx(-offset / step, abs=1)


def test_calibration_follows_the_residual():
    step = 3e-3
    trim = samples.calibrate(linear(0.0, step), residual=0.0315, sigma=0.2e-3)
    assert trim == 10


@pytest.mark.parametrize("fraction, trim", [(0.2, 0), (0.8, -1), (-0.3, 0), (1.3, -1)])
def test_calibration_rounds_to_the_nearest_code(fraction, trim):
    # thresholds sit at (code + fraction) steps, so the input at 0 V is nearest code -round(fraction)
    step = 3e-3
    assert samples.calibrate(linear(fraction * step, step), residual=0.0, sigma=1e-3) == trim


def test_calibration_saturates_at_both_ends():
    assert samples.calibrate(linear(0.3, 3e-3), 0.0, 1e-3) == -64
    assert samples.calibrate(linear(-0.3, 3e-3), 0.0, 1e-3) == 63


def test_calibration_tries_each_bit_once_from_the_top_then_counts_the_last_two_codes_again():
    tried = []

    def transfer(code):
        tried.append(code)
        return 1e-3 * code
    assert samples.calibrate(transfer, 0.0215, 1e-6) == 21
    # u = 64 + 21 = 85 = 0b1010101, tried from u = 64 downwards bit by bit, then u and u + 1
    assert tried == [0, 32, 16, 24, 20, 22, 21, 21, 22]


def test_ones_over_counts_noisy_decisions():
    generator = np.random.default_rng(1)
    assert samples.ones_over(0.0, 0.01, 1e-3, generator) == 64
    assert samples.ones_over(0.0, -0.01, 1e-3, generator) == 0
    counts = [samples.ones_over(0.0, 0.0, 1e-3, generator) for _ in range(200)]
    assert np.mean(counts) == pytest.approx(32, abs=1)


def test_calibration_rejects_a_missing_transfer():
    with pytest.raises(samples.SampleError):
        samples.calibrate(None, 0.0, 1e-3)


# THRESHOLD ERRORS

def test_threshold_error_against_the_reference_step():
    scale = ThresholdScale(np.array([-32, 31]), np.array([0.010 - 32 * 3.3e-3, 0.010 + 31 * 3.3e-3]))
    # trimmed at -3, code +20 asks for 20 reference steps above the residual
    errors = samples.threshold_errors([scale], [-3], [20], residual=0.001, reference_step=3.0e-3)
    assert errors[0] == pytest.approx(0.010 + 17 * 3.3e-3 - 0.001 - 20 * 3.0e-3)


def test_threshold_error_saturates_the_code_sum():
    scale = ThresholdScale(np.array([-32, 31]), np.array([-32e-3, 31e-3]))
    errors = samples.threshold_errors([scale], [30], [40], residual=0.0, reference_step=1e-3)
    assert errors[0] == pytest.approx(63e-3 - 40e-3)


def test_codes_round_to_the_reference_step():
    assert samples.codes_for([-0.0301, 0.0, 0.0149, 0.5], 3e-3) == [-10, 0, 5, 63]


@pytest.mark.parametrize("call", [
    lambda: samples.threshold_errors([None], [0, 1], [0], 0.0, 3e-3),
    lambda: samples.scales_from(np.zeros((12, 3))),
    lambda: samples.scales_from(np.full((12, 2), np.nan)),
    lambda: samples.scales_from(np.array([[-0.1, 0.1]])),   # falls with code
])
def test_bad_transfers_raise(call):
    with pytest.raises((samples.SampleError, ValueError)):
        call()


# STAIRCASE SEARCH

def synthetic_decider(thresholds, calls):
    def decide(sweeps, name):
        calls.append(name)
        return [(np.asarray(levels) > t).astype(int) for levels, t in zip(sweeps, thresholds)]
    return decide


def test_search_narrows_to_the_resolution():
    truth = np.array([0.0123, -0.0431, 0.0601, -0.0008])
    calls = []
    found = samples.search(synthetic_decider(truth, calls), np.zeros(4), 0.064)
    assert np.all(np.abs(found - truth) <= samples.RESOLUTION / 2)
    assert len(calls) == 3


def test_search_moves_a_window_that_misses():
    truth = np.array([0.150, -0.140])
    calls = []
    found = samples.search(synthetic_decider(truth, calls), np.zeros(2), 0.064)
    assert np.all(np.abs(found - truth) <= samples.RESOLUTION / 2)



def test_narrowing_rounds_run_the_middle_of_the_full_grid():
    truth = np.array([0.0123, -0.0431, 0.0601, -0.0008, 0.0317])
    seen = []

    def decide(sweeps, name):
        seen.append([np.array(levels) for levels in sweeps])
        return synthetic_decider(truth, [])(sweeps, name)
    trimmed = samples.search(decide, np.zeros(5), 0.064)
    full = samples.search(synthetic_decider(truth, []), np.zeros(5), 0.064, kept=samples.LEVELS)
    assert np.array_equal(trimmed, full)
    assert [len(levels) for levels in seen[0]] == [10] * 5
    assert all(len(levels) == samples.KEPT for sweeps in seen[1:] for levels in sweeps)

    # round 2 is centred on round 1's bracket, 1.5 of its spacings each side
    levels = seen[1][0]
    above = int(np.argmax(levels > truth[0]))
    centre, half_width = (levels[above - 1] + levels[above]) / 2, 1.5 * (levels[1] - levels[0])
    assert np.allclose(seen[2][0], np.linspace(centre - half_width, centre + half_width, 10)[2:8], rtol=0, atol=1e-12)


def test_narrowed_window_that_misses_moves_past_its_own_levels():
    # the threshold jumps by 30 mV after the first round, outside the narrowed levels
    sweeps_seen = []

    def decide(sweeps, name):
        sweeps_seen.append(np.array(sweeps[0]))
        threshold = 0.010 if name == "round0" else -0.020
        return [(np.asarray(sweeps[0]) > threshold).astype(int)]
    found = samples.search(decide, np.zeros(1), 0.064)
    assert abs(found[0] - -0.020) <= samples.RESOLUTION / 2
    missed, after = sweeps_seen[1], sweeps_seen[2]
    assert len(missed) == samples.KEPT and len(after) == samples.LEVELS
    assert after[-1] == pytest.approx(missed[0])


def test_kept_levels_must_sit_in_the_middle():
    for kept in (5, 2, 12):
        with pytest.raises(samples.SampleError):
            samples.search(synthetic_decider([0.0], []), np.zeros(1), 0.064, kept=kept)
    with pytest.raises(samples.SampleError):
        samples.search(lambda sweeps, name: [np.zeros(3, dtype=int)], np.zeros(1), 0.064)

def test_search_fails_on_garbled_decisions():
    def decide(sweeps, name):
        return [np.array([0, 1, 0, 1, 0, 1, 0, 1, 0, 1])]
    with pytest.raises(samples.SampleError):
        samples.search(decide, np.zeros(1), 0.064)
    with pytest.raises(samples.SampleError):
        samples.search(lambda sweeps, name: [], np.zeros(1), 0.064)


def test_staircase_deck_keeps_its_devices_whatever_the_codes(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    sweeps = [np.linspace(-0.01, 0.01, 10)] * 12
    first = samples.staircase_deck(header, netlist, [31] * 12, sweeps, "a.txt", 0.8)
    second = samples.staircase_deck(header, netlist, [-32] * 12, [s + 0.05 for s in sweeps], "a.txt", 0.8)

    def devices(deck):
        return [line.split()[0] for line in deck.splitlines() if line and line[0] in "XRCVI"]
    assert devices(first) == devices(second)
    assert first.count(" hs_slicer\n") == 12 and first.count("hs_srlatch") == 12 and "hs_demux" not in first


def hysteretic_decider(threshold, band):
    """A slicer whose decision holds until the level passes the threshold by `band` the other way,
    each sweep starting from the decision of its own first level."""
    def decide(sweeps, name):
        rows = []
        for levels in sweeps:
            state = int(levels[0] > threshold)
            row = []
            for level in levels:
                state = int(level > threshold + band) if state == 0 else int(level > threshold - band)
                row.append(state)
            rows.append(np.array(row))
        return rows
    return decide


def test_search_settles_a_threshold_between_windows_of_opposite_decisions():
    # with 2 mV of memory a window edge can land where the window above decides all ones and the
    # window below all zeros, which moved the window back and forth until the rounds ran out
    for threshold in np.arange(0.090, 0.130, 0.0001):
        found = samples.search(hysteretic_decider(threshold, 2e-3), np.array([31 * 3.418e-3]), 0.064)
        assert abs(found[0] - threshold) <= 2e-3 + samples.RESOLUTION / 2
