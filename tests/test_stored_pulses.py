import json

import numpy as np
import pytest

import channel
import eye
import placement as placing
from conftest import ROOT
from noise_split import NoiseSplit

CASES = ROOT / "tests" / "cases"
EXTRA_CABLE = 9.4           # m, 6 dB more loss at 625 MHz


def stored(corner):
    record = json.loads((CASES / f"corner_{corner}.json").read_text())
    return np.asarray(record["pulse_v"], dtype=float), float(record["dt_s"])


def stored_placement(corner):
    """Instants (s from the pulse's start) and thresholds (V) of groups a0 and b0 that bench lane chose."""
    start = json.loads((CASES / f"corner_{corner}.json").read_text())["pulse_start_s"]
    record = json.loads((CASES / f"placement_{corner}.json").read_text())
    instants = [1e-12 * record["instants_ps"][group] - start for group in ("a0", "b0")]
    thresholds = [1e-3 * np.array(record["thresholds_mv"][group]) for group in ("a0", "b0")]
    return instants, thresholds


@pytest.fixture(scope="module")
def typical():
    return stored("typical")


@pytest.fixture(scope="module")
def longer():
    h, dt = stored("slow")
    return channel.longer(h, dt, EXTRA_CABLE), dt


def feedback_instant(h, dt, noise, phases=32):
    """The instant of the UI where the two thresholds of a one-tap feedback sample do best, and h1 there."""
    start, stop = placing.phase_window(h, dt)
    best = None
    for t in start + (stop - start) * np.arange(phases) / phases:
        h1 = float(eye.cursors(h, dt, eye.UI, t, np.array([1])).value[0])
        error = placing.estimated_ber(h, dt, [t], [[-h1, h1]], noise=noise)
        if best is None or error < best[0]:
            best = (error, t, h1)
    return best


# FLASH

def test_flash_on_the_typical_pulse_spreads_within_the_dac_range(typical):
    h, dt = typical
    instant = placing.flash_instant(h, dt)
    fair = placing.flash_thresholds(h, dt, instant)
    clipped = placing.flash_thresholds(h, dt, instant, clipped=True)

    # the pulse reaches about 248 mV, so the clipped flash stacks eight thresholds on the limits
    assert np.unique(np.round(clipped, 9)).size == 9
    assert np.allclose(np.diff(fair), 0.015) and fair[0] == pytest.approx(-0.105)

    # 24 mV rms lies between the clipped flash's margin (22.5 mV) and the spread one's (26.4 mV)
    noise = eye.NOISE.scaled(24e-3)
    assert placing.estimated_ber(h, dt, [instant], [fair], noise=noise) < -12.5
    assert placing.estimated_ber(h, dt, [instant], [clipped], noise=noise) > -11.5


# ONE NOISE MODEL IN PLACEMENT AND ESTIMATE

@pytest.mark.parametrize("case, instants, totals", [
    ("typical", (4.725e-9, 4.775e-9), (30e-3, 24e-3, 18e-3)),
    ("longer", (4.88e-9, 4.905e-9), (5e-3, 3e-3, 1.5e-3)),
])
def test_estimate_does_not_rise_with_snr(case, instants, totals, request):
    h, dt = request.getfixturevalue(case)
    estimates = [placing.place_at(h, dt, instants, (3, 3), noise=eye.NOISE.scaled(total)).log10_error
                 for total in totals]
    assert estimates[0] > -300
    assert np.all(np.diff(estimates) <= 0), estimates


@pytest.mark.parametrize("case, instants, total", [
    ("typical", (4.725e-9, 4.775e-9), 24e-3),
    ("longer", (4.88e-9, 4.905e-9), 1.5e-3),
])
def test_estimate_does_not_rise_with_slicer_count(case, instants, total, request):
    h, dt = request.getfixturevalue(case)
    noise = eye.NOISE.scaled(total)
    estimates = [placing.place_at(h, dt, instants, counts, noise=noise).log10_error
                 for counts in ((1, 1), (2, 2), (3, 3))]
    assert estimates[0] > -300
    assert np.all(np.diff(estimates) <= 0), estimates


def test_four_slicers_are_no_worse_than_the_feedback_pair(longer):
    h, dt = longer
    feedback, instant, h1 = feedback_instant(h, dt, eye.NOISE)
    assert 0.015 < h1 < 0.035 and -40 < feedback < -20
    four = placing.place_at(h, dt, (instant, instant + 25e-12), (2, 2))
    assert four.log10_error <= feedback


# SLICER COUNT UNDER THE SLICERS' OWN NOISE

def test_phase_scan_keeps_the_slicer_count_in_order_under_slicer_noise():
    # With all the noise in the slicers, stacks 1 mV apart act as independent looks. The phase scan
    # places on the same 1 mV grid, so it scores the stacks that the fine placement will form.
    h, dt = stored("slow")
    noise = NoiseSplit(0.0, 16e-3, eye.SIGMA_JITTER)
    placements = [placing.place(h, dt, counts=counts, noise=noise) for counts in ((1, 1), (2, 2), (3, 3))]
    estimates = [placement.log10_error for placement in placements]
    assert -30 < estimates[0] < -15
    assert np.all(np.diff(estimates) < 0), estimates
    assert np.min(np.diff(placements[2].thresholds["a"])) == pytest.approx(1e-3)


@pytest.mark.xfail(reason="the phase scan's halving does not reach the pair 25 ps apart where two slicers a "
                          "phase reach 1e-39.3, so they print 1e-34.43 against one slicer's 1e-34.46", strict=True)
def test_two_slicers_a_phase_beat_one_on_the_longer_pulse_under_slicer_noise(longer):
    h, dt = longer
    noise = NoiseSplit(0.0, 1.5e-3, eye.SIGMA_JITTER)
    estimates = [placing.place(h, dt, counts=counts, noise=noise).log10_error for counts in ((1, 1), (2, 2))]
    assert estimates[0] > -40
    assert estimates[1] <= estimates[0], estimates


# TABLE SCALE

def test_quantised_tables_cost_little_at_the_margin_on_the_typical_pulse(typical):
    # a slow sample's six thresholds rounded to the millivolt, near their noise margin
    h, dt = typical
    thresholds = [np.array([-0.013, 0.005, 0.005]), np.array([-0.010, -0.004, 0.014])]
    instants = (4.725e-9, 4.775e-9)
    noise = eye.NOISE.scaled(26e-3)
    quantised = placing.estimated_ber(h, dt, instants, thresholds, noise=noise)
    exact = placing.estimated_ber(h, dt, instants, thresholds, noise=noise, quantised=False)
    assert -16 < exact < -12
    assert quantised == pytest.approx(exact, abs=0.1)


# NOISE MARGIN WITH ONE ROOT

@pytest.mark.parametrize("corner", ["typical", "slow"])
@pytest.mark.parametrize("front_end", [False, True])
def test_estimate_rises_with_noise_on_held_tables(corner, front_end):
    # Tables formed at each judged noise changed scale near 22.75 mV (typical) and 24.25 mV (slow)
    # on these placements, and the estimate fell by up to 0.85 decades there.
    h, dt = stored(corner)
    instants, thresholds = stored_placement(corner)
    split = eye.NOISE.in_front_end() if front_end else eye.NOISE
    totals = np.arange(22e-3, 25.01e-3, 0.25e-3)
    estimates = [placing.estimated_ber(h, dt, instants, thresholds, noise=split.scaled(total)) for total in totals]
    assert -20 < estimates[0] < estimates[-1] < -7
    assert np.all(np.diff(estimates) > 0), np.round(estimates, 3)


def test_noise_margin_does_not_depend_on_where_the_scan_starts():
    h, dt = stored("slow")
    instants, thresholds = stored_placement("slow")
    split = eye.NOISE.in_front_end()

    def estimate(noise):
        return placing.estimated_ber(h, dt, instants, thresholds, noise=noise)
    margins = [placing.noise_margin(estimate, split, low=low) for low in (0.5e-3, 1.5e-3)]
    assert 19e-3 < margins[0] < 22e-3
    assert margins[1] == pytest.approx(margins[0], rel=0.01)
