import numpy as np
import pytest

import lane_run

UI = lane_run.UI


def waking_response(cursors, arrival, offset, launch=10e-9):
    """A -1 stream whose level drifts from 0 to `offset` after the launch, then twice a pulse of
    triangular cursors arriving at launch + arrival."""
    time = np.arange(0, launch + arrival + 80 * UI, 1e-12)
    drift = offset * (1 - np.exp(-np.clip(time - launch, 0, None) / 10e-9))
    h = np.zeros_like(time)
    for k, value in enumerate(cursors):
        h += value * np.clip(1 - np.abs(time - launch - arrival - k * UI) / UI, 0, None)
    return time, drift + 2 * h, launch


def test_settled_level_is_read_ahead_of_the_pulse():
    time, y, launch = waking_response([0.15, 0.02, -0.01], 100e-9, -0.0064)
    h, start, base = lane_run.settled_pulse(time, y, launch, time[-1])
    assert base == pytest.approx(-0.0064, abs=1e-5)
    peak = int(np.argmax(h))
    assert h[peak] == pytest.approx(0.15, abs=1e-4)
    grid = lane_run.STEP * np.arange(len(h))
    assert np.interp(peak * lane_run.STEP + UI, grid, h) == pytest.approx(0.02, abs=1e-4)
    assert start + peak * lane_run.STEP == pytest.approx(100e-9, abs=lane_run.STEP)
    # the tail keeps no offset, as the level at the launch would have left
    assert abs(h[-100:].mean()) < 1e-5


def test_pulse_too_early_or_too_short_fails():
    time, y, launch = waking_response([0.15], 5e-9, 0.0)
    with pytest.raises(ValueError):
        lane_run.settled_pulse(time, y, launch, time[-1])
    time, y, launch = waking_response([0.15], 100e-9, 0.0)
    with pytest.raises(ValueError):
        lane_run.settled_pulse(time, y, launch, launch + 110e-9)


def test_nominal_header_drops_the_mismatch_sections(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow sample 2\n.lib /kit/cornerMOSlv.lib mos_ss_mismatch\n"
                      ".lib /kit/cornerRES.lib res_wcs_mismatch\n.lib /kit/cornerDIO.lib dio_ss\n"
                      ".option seed=2\n.temp 105\n")
    text = lane_run.nominal_header(header, tmp_path / "delay").read_text()
    assert ".lib /kit/cornerMOSlv.lib mos_ss\n" in text and ".lib /kit/cornerRES.lib res_wcs\n" in text
    assert "_mismatch" not in text and ".temp 105" in text


def test_nominal_header_needs_a_sample(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.lib /kit/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(RuntimeError):
        lane_run.nominal_header(header, tmp_path)
