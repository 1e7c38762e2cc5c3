import numpy as np
import pytest

from codes import ThresholdScale, to_bits


def scale(step=3.3e-3, offset=-5e-3):
    codes = np.array([-64, -32, -1, 0, 1, 31, 32, 63])
    return ThresholdScale(codes, offset + step * codes)


def test_step_and_offset():
    fitted = scale()
    assert fitted.step == pytest.approx(3.3e-3, rel=1e-9)
    assert fitted.offset == pytest.approx(-5e-3, abs=1e-12)


def test_code_for_threshold_includes_the_offset():
    # 60 mV wanted with -5 mV of offset needs (60 + 5) / 3.3 = 19.7, so code 20
    assert scale().code(60e-3) == (20, False)
    assert scale().code(-60e-3) == (-17, False)


def test_code_sign_follows_the_step_sign():
    with pytest.raises(ValueError):
        ThresholdScale([-32, 0, 32], [0.1, 0.0, -0.1])


def test_range_ends_clip_and_say_so():
    assert scale().code(0.5) == (63, True)
    assert scale().code(-0.5) == (-64, True)
    assert scale().code(63 * 3.3e-3 - 5e-3) == (63, False)


def test_interpolates_between_measured_codes():
    codes = [-64, 0, 63]
    thresholds = [-0.2, 0.0, 0.25]
    fitted = ThresholdScale(codes, thresholds)
    assert float(fitted.threshold(32)) == pytest.approx(0.25 * 32 / 63)
    assert float(fitted.threshold(-32)) == pytest.approx(-0.1)


def test_unsorted_input_gives_the_same_scale():
    codes = np.array([63, -64, 0, 32])
    order = np.argsort(codes)
    forward = ThresholdScale(codes, 3e-3 * codes)
    backward = ThresholdScale(codes[order], 3e-3 * codes[order])
    assert forward.code(0.1) == backward.code(0.1) == (33, False)


@pytest.mark.parametrize("codes,values", [
    ([0], [0.0]),
    ([0, 1], [0.0]),
    ([0, 70], [0.0, 0.1]),
    ([0, 0.5], [0.0, 0.1]),
    ([0, 1], [0.0, float("nan")]),
    ([0, 0], [0.0, 0.1]),
])
def test_garbled_measurements_raise(codes, values):
    with pytest.raises(ValueError):
        ThresholdScale(codes, values)


def test_bits_are_twos_complement_sign_first():
    assert to_bits(1) == [0, 0, 0, 0, 0, 0, 1]
    assert to_bits(-1) == [1, 1, 1, 1, 1, 1, 1]
    assert to_bits(-64) == [1, 0, 0, 0, 0, 0, 0]
    assert to_bits(63) == [0, 1, 1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        to_bits(64)
