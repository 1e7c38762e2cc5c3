import numpy as np
import pytest

import clock_char
import waveform

PERIOD = 1.6e-9
STEP = 2e-12
VDD = 1.2


def square(time, first_rise, period, high=None):
    high = period / 2 if high is None else high
    phase = (time - first_rise) % period
    wave = np.where(phase < high, VDD, 0.0)
    return np.where(time < first_rise, 0.0, wave)


def step(time, at):
    return np.where(time < at, 0.0, VDD)


def wake(phases, rsta=10.5e-9, rstb=11.4e-9, a_even_first=11.7e-9, length=24e-9):
    time = np.arange(0, length, STEP)
    waves = {"cka": square(time, 0.3e-9 + STEP / 3, PERIOD), "rsta": step(time, rsta), "rstb": step(time, rstb)}
    for name in clock_char.DIVIDERS:
        waves[name] = square(time, a_even_first + phases.get(name, 0.0) + STEP / 3, 2 * PERIOD)
    return time, waves


def test_known_phases_and_release():
    time, waves = wake({"a_odd": 0.8e-9, "b_even": 0.3e-9, "b_odd": 1.1e-9})
    (trial,) = clock_char.wake_phases(time, waves, [(1e-9, 23e-9)], PERIOD, VDD / 2)
    assert trial["a_even"] == pytest.approx(0.0, abs=5e-12)
    assert trial["a_odd"] == pytest.approx(0.8e-9, abs=5e-12)
    assert trial["b_even"] == pytest.approx(0.3e-9, abs=5e-12)
    assert trial["b_odd"] == pytest.approx(1.1e-9, abs=5e-12)
    assert trial["gap"] == pytest.approx(0.9e-9, abs=5e-12)
    # the last CKA rising edge before 10.5 ns is at 9.9 ns
    assert trial["start"] == pytest.approx(1.8e-9, abs=5e-12)


def test_phase_near_the_fold_is_not_averaged_away():
    time, waves = wake({"b_odd": 3.199e-9})
    (trial,) = clock_char.wake_phases(time, waves, [(1e-9, 23e-9)], PERIOD, VDD / 2)
    assert min(trial["b_odd"], 2 * PERIOD - trial["b_odd"]) < 5e-12


def test_falling_edges_are_not_taken_for_rising():
    time, waves = wake({"a_odd": 0.8e-9})
    waves["a_odd"] = VDD - waves["a_odd"]
    (trial,) = clock_char.wake_phases(time, waves, [(1e-9, 23e-9)], PERIOD, VDD / 2)
    assert trial["a_odd"] == pytest.approx(2.4e-9, abs=5e-12)


def test_order_error_counted_in_either_order():
    time, waves = wake({"a_odd": 0.8e-9, "b_odd": 1.1e-9})
    good = clock_char.wake_phases(time, waves, [(1e-9, 23e-9)], PERIOD, VDD / 2)
    time, waves = wake({"a_odd": 0.8e-9, "b_odd": 2.7e-9})
    slipped = clock_char.wake_phases(time, waves, [(1e-9, 23e-9)], PERIOD, VDD / 2)
    assert clock_char.order_errors(good + good + slipped, PERIOD) == 1
    assert clock_char.order_errors(slipped + good + good, PERIOD) == 2
    assert clock_char.order_errors(good + good, PERIOD) == 0
    assert clock_char.worst_spread(good + slipped, PERIOD)[0] == pytest.approx(1.6e-9, abs=5e-12)
    assert clock_char.worst_spread(slipped + good, PERIOD)[0] == pytest.approx(1.6e-9, abs=5e-12)


def test_start_one_clock_later_is_an_error():
    time, waves = wake({})
    early = clock_char.wake_phases(time, waves, [(1e-9, 23e-9)], PERIOD, VDD / 2)
    time, waves = wake({}, a_even_first=11.7e-9 + 2 * PERIOD)
    late = clock_char.wake_phases(time, waves, [(1e-9, 23e-9)], PERIOD, VDD / 2)
    assert late[0]["start"] - early[0]["start"] == pytest.approx(2 * PERIOD, abs=5e-12)
    assert clock_char.order_errors(early + late, PERIOD) == 1
    assert clock_char.worst_spread(late + early, PERIOD)[1] == pytest.approx(2 * PERIOD, abs=5e-12)


def test_stopped_divider_is_an_error():
    time, waves = wake({})
    good = clock_char.wake_phases(time, waves, [(1e-9, 23e-9)], PERIOD, VDD / 2)
    waves["b_even"] = np.zeros_like(time)
    stopped = clock_char.wake_phases(time, waves, [(1e-9, 23e-9)], PERIOD, VDD / 2)
    assert stopped[0]["b_even"] is None
    assert clock_char.order_errors(good + stopped, PERIOD) == 1


def test_missing_or_garbled_input_raises(tmp_path):
    time, waves = wake({})
    del waves["rstb"]
    with pytest.raises(waveform.WaveformError):
        clock_char.wake_phases(time, waves, [(1e-9, 23e-9)], PERIOD, VDD / 2)
    time, waves = wake({})
    with pytest.raises(waveform.WaveformError):
        clock_char.wake_phases(time, waves, [(1e-9, 30e-9)], PERIOD, VDD / 2)
    with pytest.raises(waveform.WaveformError):
        clock_char.order_errors([], PERIOD)
    garbled = tmp_path / "wake.txt"
    garbled.write_text("0 0 0 1.2\n1e-12 0 1e-12 nope\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(garbled, ["cka", "rsta"])


