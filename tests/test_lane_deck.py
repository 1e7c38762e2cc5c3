import numpy as np
import pytest

import lane_deck


# SHORTER DECKS

def test_delay_line_is_taken_out_of_both_legs(tmp_path):
    channel = tmp_path / "channel.spice"
    channel.write_text(".subckt hs_channel TXP TXN RXP RXN\n"
                       "rloss_P TXP line_P 5\ntline_P line_P 0 line_P_end 0 z0=50 td=1.1e-07 rel=10\n"
                       "lout_P line_P_end RXP 1n\n"
                       "rloss_N TXN line_N 5\ntline_N line_N 0 line_N_end 0 z0=50 td=1.1e-07 rel=10\n"
                       "lout_N line_N_end RXN 1n\n.ends hs_channel\n")
    text = lane_deck.channel_without_delay(tmp_path / "run", channel).read_text()
    assert "td=" not in text and "_end" not in text
    assert "lout_P line_P RXP 1n" in text and "lout_N line_N RXN 1n" in text
    assert "rloss_N TXN line_N 5" in text


def test_channel_without_its_line_raises(tmp_path):
    channel = tmp_path / "channel.spice"
    channel.write_text("rloss_P TXP line_P 5\ntline_P line_P 0 line_P_end 0 z0=50 td=1.1e-07\n")
    with pytest.raises(lane_deck.DeckError):
        lane_deck.channel_without_delay(tmp_path / "run", channel)


def test_project_channel_loses_exactly_its_two_lines(tmp_path):
    original = lane_deck.CHANNEL.read_text().splitlines()
    shortened = lane_deck.channel_without_delay(tmp_path).read_text().splitlines()
    assert len(original) - len(shortened) == 2
    assert not any(line.lower().startswith("tline") for line in shortened)


def test_changed_lane_deck_raises():
    with pytest.raises(lane_deck.DeckError):
        lane_deck.replace_once("vcka cka_s 0 0\nvcka cka_s 0 0\n", "vcka cka_s 0 0", "x")
    with pytest.raises(lane_deck.DeckError):
        lane_deck.replace_once("vckb ckb_s 0 0\n", "vcka cka_s 0 0", "x")


# BENCH CLOCKS

def clock_levels(expression, time):
    """Values of a clock_wave expression, evaluated as ngspice would."""
    names = {"time": np.asarray(time, dtype=float), "tanh": np.tanh, "sin": np.sin,
             "u": lambda x: (np.asarray(x) >= 0).astype(float)}
    return eval(expression, {"__builtins__": {}}, names)


def level_crossings(time, values, level, rising):
    above = values > level
    index = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


@pytest.mark.parametrize("first, period, edge", [(110.2e-9, 1.6e-9, 50e-12), (0.3325e-9, 1.6e-9, 65e-12),
                                                 (1.225e-9, 3.2e-9, 50e-12)])
def test_clock_edges_sit_where_the_pulse_edges_did(first, period, edge):
    time = np.arange(0, first + 6 * period, 0.05e-12)
    values = clock_levels(lane_deck.clock_wave(1.2, first, period, edge), time)
    rising = level_crossings(time, values, 0.6, True)
    falling = level_crossings(time, values, 0.6, False)
    assert rising[:5] == pytest.approx(first + period * np.arange(5), abs=0.05e-12)
    assert falling[:5] == pytest.approx(first + period / 2 + period * np.arange(5), abs=0.05e-12)
    slope = np.gradient(values, time)[np.searchsorted(time, rising[2])]
    assert slope == pytest.approx(1.2 / edge, rel=0.01)
    assert np.max(np.abs(values[time < first - period / 4]), initial=0.0) < 1e-6
    assert np.max(np.abs(values[time < first - 3 * edge]), initial=0.0) < 1e-3 * 1.2
    assert clock_levels(lane_deck.clock_wave(1.2, first, period, edge), first + period / 4) == \
        pytest.approx(1.2, abs=1e-6)


def test_clock_edge_that_does_not_fit_fails():
    for edge in (0, -50e-12, 0.4e-9, 1e-9):
        with pytest.raises(lane_deck.DeckError):
            lane_deck.clock_wave(1.2, 10e-9, 1.6e-9, edge)


def test_clock_through_ngspice_matches_a_pulse(tmp_path):
    """The B source and the PULSE it replaces, each behind 50 ohm into 100 fF, cross half the
    supply within a picosecond of each other in one deck, and the B source alone takes fewer
    time points than the PULSE alone."""
    first, period, edge = 20.2e-9, 1.6e-9, 50e-12
    sources = {"pulse": f"vpulse pulse_s 0 PULSE(0 1.2 {first - edge / 2:.6e} {edge} {edge} "
                        f"{period / 2 - edge:.6e} {period:.6e})",
               "wave": lane_deck.clock_source("wave", "wave_s", 1.2, first, period, edge)}

    def simulate(kinds, name):
        lines = [f"* {name} clock"]
        for kind in kinds:
            lines += [sources[kind], f"r{kind} {kind}_s {kind} 50", f"c{kind} {kind} 0 100f"]
        lines += [".options method=gear reltol=2e-3", ".control", "tran 50p 40n 0 50p",
                  "wrdata clock.txt " + " ".join(f"v({kind})" for kind in kinds), "quit", ".endc", ".end"]
        lane_deck.spice.run("\n".join(lines) + "\n", tmp_path / name, name)
        return np.loadtxt(tmp_path / name / "clock.txt")

    both = simulate(("pulse", "wave"), "both")
    for rising in (True, False):
        pulse = level_crossings(both[:, 0], both[:, 1], 0.6, rising)
        wave = level_crossings(both[:, 2], both[:, 3], 0.6, rising)
        assert len(pulse) == len(wave) >= 12
        assert wave == pytest.approx(pulse, abs=1e-12)
    assert len(simulate(("wave",), "wave")) < len(simulate(("pulse",), "pulse"))
