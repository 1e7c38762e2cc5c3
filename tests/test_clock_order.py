import pytest

from clock_order import PERIOD, order_bits
from waveform import WaveformError

OFFSET = 0.3e-9


def phases(b_even, b_odd, a_odd=0.9e-9):
    return {"a_odd": a_odd, "b_even": b_even, "b_odd": b_odd}


def test_nominal_phases_give_no_order_bits():
    assert order_bits(phases(OFFSET, 0.9e-9 + OFFSET), OFFSET) == 0


def test_b_dividers_one_period_late_set_their_bits():
    assert order_bits(phases(OFFSET + PERIOD, 0.9e-9 + OFFSET + PERIOD), OFFSET) == 0b1100


@pytest.mark.parametrize("late, expected", [("b_even", 0b0100), ("b_odd", 0b1000)])
def test_each_b_group_on_its_own(late, expected):
    found = phases(OFFSET, 0.9e-9 + OFFSET)
    found[late] += PERIOD
    assert order_bits(found, OFFSET) == expected


def test_odd_group_is_judged_against_its_a_twin_not_a_even():
    # B-odd at A-odd plus the offset is nominal, wherever A-odd sits
    assert order_bits(phases(OFFSET, 1.2e-9 + OFFSET, a_odd=1.2e-9), OFFSET) == 0


def test_phase_that_wraps_round_the_output_period():
    assert order_bits(phases(OFFSET + 2 * PERIOD - 20e-12, 0.9e-9 + OFFSET), OFFSET) == 0


def test_half_way_phase_raises():
    with pytest.raises(WaveformError):
        order_bits(phases(OFFSET + PERIOD / 2, 0.9e-9 + OFFSET), OFFSET)


def test_missing_phase_raises():
    with pytest.raises(WaveformError):
        order_bits({"a_odd": 0.9e-9, "b_even": None, "b_odd": 1.2e-9}, OFFSET)
