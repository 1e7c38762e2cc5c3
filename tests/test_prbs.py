import numpy as np
import pytest

from prbs import follows_prbs7, prbs7


def test_period_and_balance():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert not any(np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))


def test_known_start():
    # all-ones seed: the first new bits are 0 until the ones reach the taps
    assert "".join(map(str, prbs7(20))) == "00000010000011000010"


def test_recurrence_and_a_flipped_bit():
    bits = prbs7(100, seed=0x35)
    assert follows_prbs7(bits).size == 0
    bits[50] ^= 1
    assert list(follows_prbs7(bits)) == [50, 56, 57]


def test_reversed_polynomial_is_not_prbs7():
    # x^7 + x + 1 gives b[n] = b[n-1] ^ b[n-7], another sequence
    bits = list(prbs7(7))
    for n in range(7, 60):
        bits.append(bits[n - 1] ^ bits[n - 7])
    assert follows_prbs7(bits).size > 0


@pytest.mark.parametrize("bad", [[0, 1, 1], [0, 1, 2, 0, 1, 0, 1, 1], [[0, 1]] * 8])
def test_garbled_input_raises(bad):
    with pytest.raises(ValueError):
        follows_prbs7(bad)


@pytest.mark.parametrize("seed", [0, 128, -1])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed)
