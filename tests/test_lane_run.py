import numpy as np
import pytest

import lane_run

UI = lane_run.UI


def synthetic_response(cursors, arrival, base=0.01, launch=10e-9):
    """A settled -1 stream at `base` plus twice a pulse of triangular cursors arriving at launch + arrival."""
    time = np.arange(0, launch + arrival + 80 * UI, 1e-12)
    h = np.zeros_like(time)
    for k, value in enumerate(cursors):
        centre = launch + arrival + k * UI
        h += value * np.clip(1 - np.abs(time - centre) / UI, 0, None)
    return time, base + 2 * h, launch


def test_pulse_is_half_the_step_from_the_settled_level():
    time, y, launch = synthetic_response([0.17, 0.05, -0.02], 30e-9)
    h, start, base = lane_run.extract_pulse(time, y, launch, time[-1])
    assert base == pytest.approx(0.01)
    peak = int(np.argmax(h))
    assert h[peak] == pytest.approx(0.17, abs=1e-4)
    assert np.interp(peak * lane_run.STEP + UI, lane_run.STEP * np.arange(len(h)), h) == pytest.approx(0.05, abs=1e-4)
    assert np.interp(peak * lane_run.STEP + 2 * UI, lane_run.STEP * np.arange(len(h)), h) == pytest.approx(-0.02, abs=1e-4)
    # the peak sits PULSE_LEAD_UI plus one UI of rise after the start of h
    assert start + peak * lane_run.STEP == pytest.approx(30e-9, abs=lane_run.STEP)


def test_inverted_pulse_keeps_its_sign():
    time, y, launch = synthetic_response([-0.1, -0.03], 20e-9)
    h, _, _ = lane_run.extract_pulse(time, y, launch, time[-1])
    assert h.min() == pytest.approx(-0.1, abs=1e-4)
    assert h.max() <= 1e-9


def test_flat_or_short_response_raises():
    time = np.arange(0, 100e-9, 1e-12)
    with pytest.raises(ValueError):
        lane_run.extract_pulse(time, np.zeros_like(time), 10e-9, 90e-9)
    time, y, launch = synthetic_response([0.1], 20e-9)
    with pytest.raises(ValueError):
        lane_run.extract_pulse(time, y, launch, launch + 25e-9)


def test_source_edges_are_centred_on_the_boundaries():
    points = np.array(lane_run.symbol_pwl([1, 1, -1], 1e-9, 0, 0.4, 0.6).split(), dtype=float).reshape(-1, 2)
    # idle at 0.6 V, up by 0.4 V at the first boundary, down by 0.8 V at the third
    assert points[0].tolist() == [0.0, 0.6]
    assert points[1] == pytest.approx([1e-9 - 40e-12, 0.6])
    assert points[2] == pytest.approx([1e-9 + 40e-12, 1.0])
    assert points[3] == pytest.approx([1e-9 + 2 * UI - 40e-12, 1.0])
    assert points[4] == pytest.approx([1e-9 + 2 * UI + 40e-12, 0.2])
    assert len(points) == 5


def test_clock_edges_land_on_the_chosen_instant():
    instants = {"a0": 111.0e-9, "b0": 111.2e-9}
    delay = {"a0": 0.2e-9, "b0": 0.25e-9}
    plan = lane_run.clock_plan(instants, delay, 105e-9)
    for phase in "ab":
        # an even bit's sampling instant is the rising edge plus the pin delay
        sampled = plan[phase] + delay[phase + "0"] - lane_run.DATA_START - instants[phase + "0"]
        assert sampled / (2 * UI) == pytest.approx(round(sampled / (2 * UI)), abs=1e-6)
        assert plan[phase] >= 105e-9 + lane_run.CLOCK_START_UI * UI
        assert plan[phase] < 105e-9 + lane_run.CLOCK_START_UI * UI + 2 * UI
