import numpy as np
import pytest

import plot_margin


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_margin.load(tmp_path)


def test_garbled_state_fails(tmp_path):
    np.savez(tmp_path / "model.npz", h=np.zeros(10))
    with pytest.raises(SystemExit):
        plot_margin.load(tmp_path)


def test_no_folders_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_margin.main(tmp_path / "plot.png", [])


def test_bathtub_is_lowest_at_the_centre_of_a_symmetric_pulse():
    from noise_split import NoiseSplit
    import samples
    from test_eye import CENTRE, DT, UI, pulse
    transfers = np.array([[31 * 3e-3, -32 * 3e-3]] * 12)
    model = samples.SampleModel(pulse(0.1), DT, UI, 0.0, transfers, 0.0, NoiseSplit(0.0, 0.012, 0.0), 3e-3)
    placed = plot_margin.Placed([CENTRE, CENTRE], [-0.03, 0.0, 0.03], [-0.03, 0.0, 0.03])
    curve = plot_margin.bathtub(model, placed, np.array([-0.2, 0.0, 0.2]) * UI)
    assert curve[1] < curve[0] - 1 and curve[1] < curve[2] - 1
    assert curve[0] == pytest.approx(curve[2], abs=0.05)
