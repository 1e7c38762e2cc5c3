import re

import numpy as np
import pytest

import lane_deck
import lane_run
import waveform

UI = lane_run.UI


def line_delays(text):
    return [float(value) for value in re.findall(r"(?im)^t\S+\s.*\btd=([-+0-9.eE]+)", text)]


def fake_channel(tmp_path, delays, legs="PNP"):
    path = tmp_path / "channel.spice"
    lines = [".subckt hs_channel TXP TXN RXP RXN", "rdc_P TXP line_P 1.3"]
    lines += [f"tline_{leg} line_{leg} 0 line_{leg}_end 0 z0=50 td={delay:g} rel=10"
              for leg, delay in zip(legs, delays)]
    path.write_text("\n".join(lines + [".ends hs_channel"]) + "\n")
    return path


# SHORTENED LINE

def test_each_leg_loses_the_cut_and_nothing_else(tmp_path):
    path = lane_deck.short_channel(tmp_path, cut_ui=100)
    full, short = lane_deck.CHANNEL.read_text(), path.read_text()
    assert len(line_delays(full)) == 2
    for long_delay, short_delay in zip(line_delays(full), line_delays(short)):
        assert long_delay - short_delay == pytest.approx(100 * UI, abs=1e-15)
    changed = [(a, b) for a, b in zip(full.splitlines(), short.splitlines()) if a != b]
    assert len(changed) == 2 and all(a.lower().startswith("tline") for a, _ in changed)


def test_cut_that_lets_an_echo_into_the_pulse_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lane_deck, "CHANNEL", fake_channel(tmp_path, [110e-9, 110e-9], "PN"))
    lane_deck.short_channel(tmp_path / "fits", cut_ui=100)
    with pytest.raises(RuntimeError):
        lane_deck.short_channel(tmp_path / "echo", cut_ui=110)


@pytest.mark.parametrize("delays", [[110e-9], [110e-9, 100e-9], [110e-9, 110e-9, 110e-9]])
def test_missing_or_unequal_lines_fail(tmp_path, monkeypatch, delays):
    monkeypatch.setattr(lane_deck, "CHANNEL", fake_channel(tmp_path, delays))
    with pytest.raises(RuntimeError):
        lane_deck.short_channel(tmp_path / "short", cut_ui=100)


# FORWARD WAVE

def test_each_line_becomes_its_two_ends_and_nothing_else(tmp_path):
    path, delay = lane_deck.forward_channel(tmp_path, {"P": 0.2, "N": 1.0})
    full, forward = lane_deck.CHANNEL.read_text().splitlines(), path.read_text().splitlines()
    assert delay == line_delays("\n".join(full))[0]
    kept = [line for line in full if not line.lower().startswith("tline")]
    assert [line for line in forward if not re.match(r"(rnear|vlevel|efar|rfar)_[PN] ", line)] == kept
    for leg, level in (("P", 0.2), ("N", 1.0)):
        assert f"rnear_{leg} line_{leg} level_{leg} 50" in forward
        assert f"vlevel_{leg} level_{leg} 0 {level:g}" in forward
        assert f"efar_{leg} far_{leg} level_{leg} line_{leg} level_{leg} 2" in forward
        assert f"rfar_{leg} far_{leg} line_{leg}_end 50" in forward


def test_line_levels_follow_the_held_symbol():
    assert lane_deck.line_levels(-1) == pytest.approx({"P": 0.2, "N": 1.0})
    assert lane_deck.line_levels(1) == pytest.approx({"P": 1.0, "N": 0.2})


@pytest.mark.parametrize("delays, legs", [([110e-9], "P"), ([110e-9, 100e-9], "PN"), ([110e-9] * 3, "PNP"),
                                          ([110e-9, 110e-9], "PP")])
def test_missing_extra_or_unequal_lines_fail(tmp_path, monkeypatch, delays, legs):
    monkeypatch.setattr(lane_deck, "CHANNEL", fake_channel(tmp_path, delays, legs))
    with pytest.raises(lane_deck.DeckError):
        lane_deck.forward_channel(tmp_path / "forward", {"P": 0.2, "N": 1.0})


CHANNEL_BENCH = """* channel {name}
.include {channel}
vdata_p data_p_s 0 PWL({positive})
vdata_n data_n_s 0 PWL({negative})
rdata_p data_p_s data_p 50
rdata_n data_n_s data_n 50
xchannel data_p data_n line_p line_n hs_channel
cblock_p line_p rxp 100n
cblock_n line_n rxn 100n
rterm_p rxp vcm 50
rterm_n rxn vcm 50
vcm vcm 0 0.9
.options method=gear reltol=2e-3
.control
tran 5p {stop:.6e} 0 5p
wrdata result.txt v(rxp) v(rxn) v(line_p)
quit
.endc
.end
"""


def test_forward_wave_matches_the_full_line_over_the_pulse(tmp_path):
    """The channel alone, into a stand-in for the pads, with the full line and with the forward
    wave: the differential pulse agrees within 10 uV over the UIs that h keeps, once the line's
    delay is taken off the full deck, and the line sits at its DC level in both."""
    launch_index = lane_deck.FORWARD_LEAD_UI + 1
    symbols = -np.ones(launch_index + lane_deck.PULSE_SPAN_UI + 5, dtype=int)
    symbols[launch_index] = 1
    positive = lane_deck.symbol_pwl(symbols, lane_deck.DATA_START, -1, lane_deck.LAUNCH_EMF / 4,
                                    lane_deck.DATA_COMMON)
    negative = lane_deck.symbol_pwl(symbols, lane_deck.DATA_START, -1, -lane_deck.LAUNCH_EMF / 4,
                                    lane_deck.DATA_COMMON)
    forward, delay = lane_deck.forward_channel(tmp_path, lane_deck.line_levels(-1))
    stop = lane_deck.DATA_START + len(symbols) * UI
    waves = {}
    for name, channel, end in (("full", lane_deck.CHANNEL, stop + delay), ("forward", forward, stop)):
        deck = CHANNEL_BENCH.format(name=name, channel=channel.resolve(), positive=positive, negative=negative,
                                    stop=end)
        lane_deck.spice.run(deck, tmp_path / name, name)
        waves[name] = waveform.read_wrdata(tmp_path / name / "result.txt", ["v(rxp)", "v(rxn)", "v(line_p)"])

    launch = lane_deck.DATA_START + launch_index * UI
    grid = launch + np.arange(-5 * UI, (lane_deck.PULSE_SPAN_UI + 2) * UI, lane_run.STEP)
    time, full = waves["full"]
    reference = np.interp(grid + delay, time, full["v(rxp)"] - full["v(rxn)"])
    time, forward = waves["forward"]
    found = np.interp(grid, time, forward["v(rxp)"] - forward["v(rxn)"])
    assert np.ptp(reference) > 0.1
    assert np.max(np.abs(found - reference)) < 10e-6
    for time, wave in waves.values():
        assert wave["v(line_p)"][0] == pytest.approx(0.2, abs=1e-6)


# AWAKE DECK

def test_awake_deck_on_the_forward_wave(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    forward, _ = lane_deck.forward_channel(tmp_path, lane_deck.line_levels(-1))
    symbols = -np.ones(20, dtype=int)
    deck = lane_deck.pulse_deck("pulse", header, netlist, 1.2, symbols, 30e-9, channel=forward, awake=True)
    assert f".include {forward.resolve()}" in deck
    assert str(lane_deck.CHANNEL.resolve()) not in deck
    assert "ven en_s 0 1.2\n" in deck and "PWL(0 0 2n" not in deck
    assert "\ntran " in deck and "\nop\n" not in deck
    asleep = lane_deck.pulse_deck("pulse", header, netlist, 1.2, symbols, 30e-9)
    assert "ven en_s 0 PWL(0 0 2n 0 2.1n 1.2)" in asleep and str(lane_deck.CHANNEL.resolve()) in asleep


# PULSE ON THE FORWARD WAVE

def test_start_of_the_pulse_is_that_of_the_full_line(tmp_path, monkeypatch):
    """A fake ngspice answers with a triangle that arrives one UI after the deck's launch plus the
    delay of any T line left in its channel, so the pulse's peak must come out one full-line delay
    and a UI after the launch, on the full-line deck's grid, from the short line and the forward
    wave alike."""
    full_delay = line_delays(lane_deck.CHANNEL.read_text())[0]

    def fake_run(deck, folder, name):
        channel = re.search(r"(?m)^\.include (\S*channel\S*)$", deck).group(1)
        delay = sum(line_delays(open(channel).read())[:1])
        stop = float(re.search(r"(?m)^tran \S+ (\S+)", deck).group(1))
        source = re.search(r"(?m)^vdata_p \S+ 0 PWL\(\S+ \S+ (\S+) ", deck).group(1)
        launch = float(source) + lane_deck.EDGE / 2
        time = np.arange(0, stop, 1e-12)
        y = -0.1 + 0.2 * np.clip(1 - np.abs(time - launch - delay - UI) / UI, 0, None)
        rows = np.column_stack([time, y / 2 + 0.8, time, 0.8 - y / 2])
        np.savetxt(folder / "result.txt", rows)
        return ""
    monkeypatch.setattr(lane_run.spice, "run", fake_run)
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    for measure in (lane_run.model_pulse, lane_run.pulse_response):
        h, start, base = measure(header, netlist, 1.2, tmp_path)
        peak = start + int(np.argmax(h)) * lane_run.STEP
        assert peak == pytest.approx(full_delay + UI, abs=lane_run.STEP / 2)
        assert (start / lane_run.STEP) == pytest.approx(round(start / lane_run.STEP), abs=1e-6)
        assert base == pytest.approx(-0.1, abs=1e-6)
        assert np.max(h) == pytest.approx(0.1, abs=1e-3)
