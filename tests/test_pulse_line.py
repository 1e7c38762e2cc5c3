import re

import numpy as np
import pytest

import lane_deck
import lane_run

UI = lane_run.UI


def line_delays(text):
    return [float(value) for value in re.findall(r"(?im)^t\S+\s.*\btd=([-+0-9.eE]+)", text)]


def fake_channel(tmp_path, delays):
    path = tmp_path / "channel.spice"
    lines = [".subckt hs_channel TXP TXN RXP RXN", "rdc_P TXP line_P 1.3"]
    lines += [f"tline_{leg} line_{leg} 0 line_{leg}_end 0 z0=50 td={delay:g} rel=10"
              for leg, delay in enumerate(delays)]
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
    monkeypatch.setattr(lane_deck, "CHANNEL", fake_channel(tmp_path, [110e-9, 110e-9]))
    lane_deck.short_channel(tmp_path / "fits", cut_ui=100)
    with pytest.raises(RuntimeError):
        lane_deck.short_channel(tmp_path / "echo", cut_ui=110)


@pytest.mark.parametrize("delays", [[110e-9], [110e-9, 100e-9], [110e-9, 110e-9, 110e-9]])
def test_missing_or_unequal_lines_fail(tmp_path, monkeypatch, delays):
    monkeypatch.setattr(lane_deck, "CHANNEL", fake_channel(tmp_path, delays))
    with pytest.raises(RuntimeError):
        lane_deck.short_channel(tmp_path / "short", cut_ui=100)


# AWAKE DECK

def test_awake_deck_on_the_short_line(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    short = lane_deck.short_channel(tmp_path)
    symbols = -np.ones(20, dtype=int)
    deck = lane_deck.pulse_deck("pulse", header, netlist, 1.2, symbols, 30e-9, channel=short, awake=True)
    assert f".include {short.resolve()}" in deck
    assert str(lane_deck.CHANNEL.resolve()) not in deck
    assert "ven en_s 0 1.2\n" in deck and "PWL(0 0 2n" not in deck
    assert "\ntran " in deck and "\nop\n" not in deck
    asleep = lane_deck.pulse_deck("pulse", header, netlist, 1.2, symbols, 30e-9)
    assert "ven en_s 0 PWL(0 0 2n 0 2.1n 1.2)" in asleep and str(lane_deck.CHANNEL.resolve()) in asleep


# PULSE ON THE SHORT LINE

def test_start_of_the_pulse_is_that_of_the_full_line(tmp_path, monkeypatch):
    """A fake ngspice answers with a triangle that arrives one line delay of the deck's own channel
    after the launch, so the pulse's start must come out one full-line delay after it."""
    full_delay = line_delays(lane_deck.CHANNEL.read_text())[0]

    def fake_run(deck, folder, name):
        channel = re.search(r"(?m)^\.include (\S*channel\S*)$", deck).group(1)
        delay = line_delays(open(channel).read())[0]
        stop = float(re.search(r"(?m)^tran \S+ (\S+)", deck).group(1))
        launch = lane_deck.DATA_START + 10 * UI
        time = np.arange(0, stop, 5e-12)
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
        assert peak == pytest.approx(full_delay + UI, abs=lane_run.STEP)
        assert base == pytest.approx(-0.1, abs=1e-6)
        assert np.max(h) == pytest.approx(0.1, abs=1e-3)
