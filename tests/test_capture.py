import numpy as np
import pytest

import capture
from prbs import prbs7

BITS = prbs7(340)


def lane_samples(start, reversed_groups=(), cycles=60, flips=()):
    """Even and odd captures of a lane whose UI u of cycle c carries sent bit start + 4c + u."""
    generator = np.random.default_rng(7)
    even = generator.integers(0, 2, (cycles, 24)).astype(np.int8)
    odd = generator.integers(0, 2, (cycles, 24)).astype(np.int8)
    c = np.arange(cycles)
    for group in range(4):
        first, second = capture.GROUP_UI[group]
        for level in range(3):
            k = 3 * group + level
            qe, qo = (2 * k + 1, 2 * k) if group in reversed_groups else (2 * k, 2 * k + 1)
            even[:, qe] = BITS[np.clip(start + 4 * c + first, 0, len(BITS) - 1)]
            odd[:, qo] = BITS[np.clip(start + 4 * c + second, 0, len(BITS) - 1)]
    for cycle, column in flips:
        even[cycle, column] ^= 1
    return even, odd


@pytest.mark.parametrize("start", [-9, 0, 37])
def test_latency_found(start):
    even, odd = lane_samples(start)
    found = capture.align(even, odd, BITS, start + 5)
    assert found.start == start
    assert found.order == 0
    assert min(found.agreements) == 1.0


@pytest.mark.parametrize("groups,order", [((1,), 0b0010), ((2, 3), 0b1100), ((3,), 0b1000)])
def test_reversed_groups_get_their_order_bit(groups, order):
    even, odd = lane_samples(21, groups)
    assert capture.align(even, odd, BITS, 17).order == order


def test_a_few_wrong_decisions_do_not_move_the_alignment():
    even, odd = lane_samples(12, (2,), flips=[(5, 2), (9, 2), (11, 14)])
    found = capture.align(even, odd, BITS, 10)
    assert (found.start, found.order) == (12, 0b0100)
    assert found.agreements[0] < 1.0


def test_latency_is_searched_near_the_estimate_only():
    # PRBS7 repeats every 127 bits, so an estimate picks the right period
    even, odd = lane_samples(130)
    assert capture.align(even, odd, BITS, 126).start == 130
    with pytest.raises(ValueError):
        capture.align(even, odd, BITS, 10_000)


def test_first_counted_word_after_the_fill():
    # word w starts at sent bit start + 16 w, which must be at least the fill
    assert capture.first_counted_word(capture.Alignment(-9, 0, []), 48) == 4
    assert capture.first_counted_word(capture.Alignment(0, 0, []), 48) == 3
    assert capture.first_counted_word(capture.Alignment(1, 0, []), 48) == 3
    assert capture.first_counted_word(capture.Alignment(60, 0, []), 48) == 0


def clock_and_outputs(change_at):
    time = np.arange(0, 40e-9, 1e-12)
    clock = np.where((time % 3.2e-9) < 1.6e-9, 1.2, 0.0)
    outputs = np.zeros((24, time.size))
    for i in range(24):
        phase = (time - change_at - (i % 2) * 1.6e-9) % 6.4e-9
        outputs[i] = 1.2 * (phase < 3.2e-9)
    return time, clock, outputs


def test_cycles_sample_and_windows():
    time, clock, outputs = clock_and_outputs(0.4e-9)
    rising = np.arange(0, 40e-9, 3.2e-9)[1:]
    falling = rising - 1.6e-9
    found = capture.cycles(time, outputs, rising, falling, 1.2)
    assert found.even.shape == (len(found.odd), 24)
    # even outputs are high from 0.4 to 3.6 ns of each 6.4 ns, odd ones from 2.0 to 5.2 ns,
    # and captures fall at 1.6 ns (even) and 3.2 ns (odd) of each 3.2 ns
    assert list(found.even[:4, 0]) == [1, 0, 1, 0]
    assert list(found.even[:4, 1]) == [0, 1, 0, 1]
    assert list(found.odd[:4, 0]) == [1, 0, 1, 0]
    assert list(found.odd[:4, 1]) == [1, 0, 1, 0]
    assert found.undecided == 0
    assert found.first_even == pytest.approx(1.6e-9)

    # QE changes 1.2 ns before its falling capture and 2.8 ns before the next change,
    # QO 1.2 ns before its rising capture
    setup, hold = capture.windows(time, outputs, rising, falling, 0, 1.2)
    assert setup == pytest.approx(1.2e-9, abs=2e-12)
    assert hold == pytest.approx(2.0e-9, abs=2e-12)

    # with group 1's order bit set its QE is taken on the rising edge, 0.4 ns before a change
    setup, hold = capture.windows(time, outputs, rising, falling, 0b0010, 1.2)
    assert setup == pytest.approx(1.2e-9, abs=2e-12)
    assert hold == pytest.approx(0.4e-9, abs=2e-12)


def test_other_order_windows():
    time, clock, outputs = clock_and_outputs(0.4e-9)
    rising = np.arange(0, 40e-9, 3.2e-9)[1:]

    # symmetric outputs and a 50% logic clock: QE and QO trade edges and the windows stay
    setup, hold = capture.windows_other_order(time, outputs, rising, rising - 1.6e-9, 0, 1.2, 1.6e-9)
    assert setup == pytest.approx(1.2e-9, abs=2e-12)
    assert hold == pytest.approx(2.0e-9, abs=2e-12)

    # QO 0.1 ns late and falling edges 0.1 ns late. Own phase: QE 1.3 / 1.9 ns at 1.7 ns,
    # QO 1.1 / 2.1 ns at 3.2 ns. Other phase: QE 1.2 / 2.0 ns at 1.6 ns, QO 1.2 / 2.0 ns at 3.3 ns.
    for i in range(1, 24, 2):
        phase = (time - 0.4e-9 - 1.7e-9) % 6.4e-9
        outputs[i] = 1.2 * (phase < 3.2e-9)
    falling = rising - 1.5e-9
    setup, hold = capture.windows(time, outputs, rising, falling, 0, 1.2)
    assert setup == pytest.approx(1.1e-9, abs=2e-12)
    assert hold == pytest.approx(1.9e-9, abs=2e-12)
    setup, hold = capture.windows_other_order(time, outputs, rising, falling, 0, 1.2, 1.6e-9)
    assert setup == pytest.approx(1.2e-9, abs=2e-12)
    assert hold == pytest.approx(2.0e-9, abs=2e-12)


def test_mid_rail_samples_are_counted():
    time, clock, outputs = clock_and_outputs(0.4e-9)
    outputs[3] = 0.6
    rising = np.arange(0, 40e-9, 3.2e-9)[1:]
    found = capture.cycles(time, outputs, rising, rising - 1.6e-9, 1.2)
    assert found.undecided == 2 * len(found.even)


def test_garbled_outputs_raise():
    time, clock, outputs = clock_and_outputs(0.4e-9)
    rising = np.arange(0, 40e-9, 3.2e-9)[1:]
    with pytest.raises(ValueError):
        capture.cycles(time, outputs[:23], rising, rising - 1.6e-9, 1.2)
    with pytest.raises(ValueError):
        capture.cycles(time, outputs, rising[:3], rising[:3] - 1.6e-9, 1.2)


def test_no_overlap_raises():
    even, odd = lane_samples(0)
    with pytest.raises(ValueError):
        capture.agreement(capture.logic_view(even, odd, 0, 0), BITS, 10_000)


def test_files(tmp_path):
    even, odd = lane_samples(0, cycles=3)
    cycles = capture.Cycles(even, odd, 0, 1e-9)
    capture.write_cycles(tmp_path / "cycles.txt", cycles)
    lines = (tmp_path / "cycles.txt").read_text().splitlines()
    assert len(lines) == 3
    first_even = int(lines[0].split()[0], 16)
    assert [(first_even >> i) & 1 for i in range(24)] == list(even[0])
    tables = np.zeros((12, 2, 2), dtype=int)
    tables[0, 1, 0] = -3
    capture.write_tables(tmp_path / "llr.hex", tables)
    assert (tmp_path / "llr.hex").read_text().splitlines()[2] == "fd"
    with pytest.raises(ValueError):
        capture.write_tables(tmp_path / "bad.hex", np.full((12, 2, 2), 200))
    with pytest.raises(ValueError):
        capture.write_tables(tmp_path / "bad.hex", np.zeros((11, 2, 2)))
