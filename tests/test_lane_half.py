import numpy as np
import pytest

import lane_half
import training
from prbs import prbs7

SYMBOLS = prbs7(262)
UI = lane_half.UI
DT = lane_half.STEP


def half_samples(start, swapped=(), cycles=60, flips=()):
    """Captures of a half-speed lane whose A and B even groups carry symbols start + 2c (QE) and
    start + 2c + 1 (QO) in cycle c; the odd groups hold noise."""
    generator = np.random.default_rng(3)
    even = generator.integers(0, 2, (cycles, 24)).astype(np.int8)
    odd = generator.integers(0, 2, (cycles, 24)).astype(np.int8)
    c = np.arange(cycles)
    for group in (0, 2):
        for level in range(3):
            k = 3 * group + level
            qe, qo = (2 * k + 1, 2 * k) if group in swapped else (2 * k, 2 * k + 1)
            even[:, qe] = SYMBOLS[np.clip(start + 2 * c, 0, len(SYMBOLS) - 1)]
            odd[:, qo] = SYMBOLS[np.clip(start + 2 * c + 1, 0, len(SYMBOLS) - 1)]
    for cycle, column in flips:
        even[cycle, column] ^= 1
    return even, odd


# DECK

def test_half_deck_ties_half_high():
    deck = "* title\nrcal cal 0 1k\nrhalf half 0 1k\n.end\n"
    assert "rhalf half vdda 1k" in lane_half.half_deck(deck)
    assert "rhalf half 0 1k" not in lane_half.half_deck(deck)


@pytest.mark.parametrize("deck", ["* title\n.end\n", "rhalf half 0 1k\nrhalf half 0 1k\n"])
def test_half_deck_needs_one_tie(deck):
    with pytest.raises(lane_half.HalfSpeedError):
        lane_half.half_deck(deck)


# LANE MODEL FILE

def rectangle(height=0.1, width=lane_half.SYMBOL):
    return height * (np.arange(int(round(3 * width / DT))) * DT < width)


def corner(instants):
    return {"h": rectangle(), "dt": DT, "instants": instants}


def test_samples_follow_the_symbol_at_both_instants():
    # a0 at 0.4 ns sees symbol j in UI 2j, a1 one UI later sees the same symbol in UI 2j + 1
    bits, values, slopes = training.half_pattern_samples(corner({"a0": 0.4e-9, "a1": 0.4e-9, "b0": 0.6e-9,
                                                                  "b1": 0.6e-9}))
    assert bits.shape == (254,) and values.shape == (4, 254)
    assert np.array_equal(bits[0::2], bits[1::2])
    expected = 0.1 * (2 * bits - 1)
    assert np.allclose(values[0, 0::2], expected[0::2], atol=1e-9)
    assert np.allclose(values[1, 1::2], expected[1::2], atol=1e-9)
    assert np.allclose(slopes[0, 0::2], 0.0, atol=1e-3)


def test_symbols_of_the_file_are_one_prbs7_period():
    bits, _, _ = training.half_pattern_samples(corner({g: 0.4e-9 for g in lane_half.GROUPS}))
    symbols = bits[0::2]
    assert symbols.sum() == 64
    assert all(symbols[n] == symbols[n - 6] ^ symbols[n - 7] for n in range(7, 127))


def test_odd_group_past_the_symbol_sees_the_next_one():
    bits, values, _ = training.half_pattern_samples(corner({"a0": 1.0e-9, "a1": 1.0e-9, "b0": 1.2e-9, "b1": 1.2e-9}))
    # a1 in UI 2j + 1 samples 1.8 ns after symbol j starts, 0.2 ns into symbol j + 1, the last one
    # of the file included
    following = np.roll(bits[0::2], -1)
    assert np.allclose(values[1, 1::2], 0.1 * (2 * following - 1), atol=1e-9)


def test_lane_file_has_254_rows(tmp_path):
    bits, values, slopes = training.half_pattern_samples(corner({g: 0.4e-9 for g in lane_half.GROUPS}))
    path = tmp_path / "lane.txt"
    training.write_lane(path, bits, values, slopes, [(0.001 * k, 0.0033) for k in range(12)],
                        {"front": 1e-3, "slicer": 1e-3, "correlation": 0.5, "jitter": 8e-12})
    lines = path.read_text().splitlines()
    assert lines[0] == "hs_lane 254"
    assert lines[255] == "slicers 12"
    assert lines[-1] == "end"
    first = lines[1].split()
    assert len(first) == 9 and int(first[0]) == bits[0]
    assert float(first[1]) == pytest.approx(values[0, 0], rel=1e-6)


# ALIGNMENT

@pytest.mark.parametrize("start", [-7, 0, 33])
def test_latency_found_in_symbols(start):
    even, odd = half_samples(start)
    found, order, agreements = lane_half.align(even, odd, SYMBOLS, start + 3)
    assert (found, order) == (start, 0)
    assert min(agreements) == 1.0


@pytest.mark.parametrize("swapped,order", [((), 0), ((2,), 0b0100)])
def test_b_even_gets_its_order_bit_and_the_odd_groups_stay_plain(swapped, order):
    even, odd = half_samples(12, swapped)
    assert lane_half.align(even, odd, SYMBOLS, 10)[1] == order


def test_a_few_wrong_decisions_keep_the_alignment():
    even, odd = half_samples(20, (2,), flips=[(3, 2), (8, 2), (11, 14)])
    found, order, agreements = lane_half.align(even, odd, SYMBOLS, 22)
    assert (found, order) == (20, 0b0100)
    assert agreements[0] < 1.0


def test_no_overlap_fails():
    even, odd = half_samples(0)
    with pytest.raises(lane_half.HalfSpeedError):
        lane_half.align(even, odd, SYMBOLS, 10_000)
    with pytest.raises(lane_half.HalfSpeedError):
        lane_half.align(even[:3], odd[:3], SYMBOLS, 0)


def test_first_counted_word_in_symbols():
    # word w holds symbols start + 16 w to start + 16 w + 15
    assert lane_half.first_counted_word(-7, 24) == 2
    assert lane_half.first_counted_word(8, 24) == 1
    assert lane_half.first_counted_word(40, 24) == 0


# SAMPLING MARGIN

def test_margin_of_a_rectangle_is_its_height():
    h = rectangle(0.1)
    start = 2e-9
    time = DT * np.arange(int(round((len(SYMBOLS) * lane_half.SYMBOL + 10e-9) / DT)))
    wave = lane_half.superpose.superpose(SYMBOLS, h, DT, lane_half.SYMBOL, 0)
    differential = np.interp(time - lane_half.DATA_START - start, DT * np.arange(len(wave)), wave,
                             left=0.0, right=0.0)
    instants = {"a0": start + 0.5e-9, "b0": start + 0.9e-9}
    counted = np.arange(24, 152)
    measured, model = lane_half.margins(time, differential, SYMBOLS, h, start, instants, counted)
    assert measured == pytest.approx(0.1, rel=1e-3)
    assert model == pytest.approx(measured, rel=1e-3)

    # a waveform that lags by one UI samples the symbol edges and closes
    late = np.interp(time - lane_half.DATA_START - start - UI, DT * np.arange(len(wave)), wave, left=0.0, right=0.0)
    closed, _ = lane_half.margins(time, late, SYMBOLS, h, start, instants, counted)
    assert closed < 0.05


def test_margin_needs_finite_samples():
    h = rectangle(0.1)
    time = DT * np.arange(1000)
    with pytest.raises(ValueError):
        lane_half.margins(time, np.full(1000, np.nan), SYMBOLS, h, 0.0, {"a0": 0.5e-9, "b0": 0.9e-9},
                          np.arange(24, 152))
