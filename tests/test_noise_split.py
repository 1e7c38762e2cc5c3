import numpy as np
import pytest

from noise_split import NoiseSplit, assumed, one_pole


def test_total_and_scaling_keep_the_ratio():
    split = one_pole(0.6e-3, 0.8e-3, 8e-12, 1e9)
    assert split.total == pytest.approx(1.0e-3)
    scaled = split.scaled(1.5e-3)
    assert scaled.total == pytest.approx(1.5e-3)
    assert scaled.frontend / scaled.slicer == pytest.approx(0.75)
    assert scaled.jitter == 8e-12
    assert np.array_equal(scaled.correlation, split.correlation)


def test_one_pole_correlation():
    split = one_pole(1e-3, 0.0, 0.0, 1e9)
    assert split.rho(0.0) == pytest.approx(1.0)
    assert split.rho(25e-12) == pytest.approx(np.exp(-2 * np.pi * 1e9 * 25e-12), rel=1e-3)
    # the sign of the lag does not matter
    assert split.rho(-100e-12) == pytest.approx(split.rho(100e-12))


def test_assumed_split_from_measured_parts():
    lags = np.array([0.0, 1e-10, 1e-9])
    split = assumed(1e-3, 2e-3, 1.5e-3, 8e-12, lags, [1.0, 0.5, 0.0])
    assert split.frontend == pytest.approx(1.5e-3 / np.sqrt(5))
    assert split.slicer == pytest.approx(3e-3 / np.sqrt(5))
    assert split.rho(5e-11) == pytest.approx(0.75)


def test_extra_slicer_noise_adds_in_quadrature():
    split = NoiseSplit(0.0, 3e-3, 0.0).with_slicer(4e-3)
    assert split.slicer == pytest.approx(5e-3)


@pytest.mark.parametrize("call", [
    lambda: NoiseSplit(-1e-3, 1e-3, 0.0),
    lambda: NoiseSplit(1e-3, np.nan, 0.0),
    lambda: NoiseSplit(1e-3, 1e-3, 0.0),                           # front end without its correlation
    lambda: NoiseSplit(1e-3, 1e-3, 0.0, [0.0, 1e-9], [0.9, 0.0]),  # not 1 at zero lag
    lambda: NoiseSplit(1e-3, 1e-3, 0.0, [0.0, 1e-9], [1.0]),
    lambda: NoiseSplit(1e-3, 1e-3, 0.0, [1e-9, 0.0], [1.0, 0.0]),
    lambda: one_pole(1e-3, 0.0, 0.0, 1e9).rho(2e-9),
    lambda: one_pole(1e-3, 0.0, 0.0, 0.0),
    lambda: NoiseSplit(0.0, 1e-3, 0.0).scaled(0.0),
    lambda: NoiseSplit(0.0, 0.0, 0.0).scaled(1e-3),
])
def test_bad_splits_raise(call):
    with pytest.raises(ValueError):
        call()


def test_all_noise_in_the_front_end_keeps_the_total():
    split = one_pole(1e-3, 2e-3, 8e-12, 1e9)
    front = split.in_front_end()
    assert front.total == pytest.approx(split.total)
    assert front.slicer == 0.0 and front.frontend == pytest.approx(np.sqrt(5) * 1e-3)
    assert front.rho(25e-12) == split.rho(25e-12)
    with pytest.raises(ValueError):
        NoiseSplit(0.0, 1e-3, 0.0).in_front_end()
