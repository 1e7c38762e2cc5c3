import re
import subprocess
import sys

import numpy as np
import pytest

import lane_deck
import power

PERIOD = 1.6e-9
VDD = 1.2


def uneven_grid(stop, seed=1):
    """Simulator-like time points: uneven steps of 5 to 40 ps."""
    steps = np.random.default_rng(seed).uniform(5e-12, 40e-12, int(stop / 5e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# SUPPLY CURRENT

def test_sine_on_a_steady_draw_gives_the_steady_power():
    time = uneven_grid(30e-9)
    current = -(1e-3 + 0.5e-3 * np.sin(2 * np.pi * time / PERIOD + 0.7))
    powers = power.period_powers(time, current, VDD, 3.3e-9, PERIOD, 12)
    assert len(powers) == 12
    assert powers == pytest.approx(1.2e-3, rel=2e-3)


def test_narrow_spikes_count_by_their_charge():
    # one 60 ps triangle of 20 fC in each period on a 100 uA floor, placed at a different phase each time
    time = np.arange(0, 20e-9, 2e-12)
    current = np.full_like(time, -100e-6)
    for k in range(12):
        centre = 0.9e-9 + k * PERIOD + 0.05e-9 * k
        current -= (20e-15 / 30e-12) * np.clip(1 - np.abs(time - centre) / 30e-12, 0, None)
    powers = power.period_powers(time, current, VDD, 0.5e-9, PERIOD, 10)
    assert powers == pytest.approx(VDD * (100e-6 + 20e-15 / PERIOD), rel=5e-3)


def test_charge_at_the_points_and_between_them():
    time = np.array([0.0, 1.0, 3.0])
    current = np.array([0.0, 2.0, 2.0])
    assert power.charge_at(time, current, [0.0, 1.0, 3.0]) == pytest.approx([0.0, 1.0, 5.0])
    assert power.charge_at(time, current, [0.5, 2.0]) == pytest.approx([0.25, 3.0])


def test_supply_that_takes_power_in_raises():
    time = uneven_grid(20e-9)
    with pytest.raises(power.PowerError):
        power.period_powers(time, np.full_like(time, 1e-3), VDD, 1e-9, PERIOD, 8)


def test_window_beyond_the_run_raises():
    time = uneven_grid(20e-9)
    current = np.full_like(time, -1e-3)
    with pytest.raises(power.PowerError):
        power.period_powers(time, current, VDD, 10e-9, PERIOD, 8)
    with pytest.raises(power.PowerError):
        power.period_powers(time, current, VDD, -1e-9, PERIOD, 2)


def test_garbled_or_sparse_current_raises():
    time = uneven_grid(20e-9)
    current = np.full_like(time, -1e-3)
    current[400] = np.nan
    with pytest.raises(power.PowerError):
        power.period_powers(time, current, VDD, 1e-9, PERIOD, 8)
    with pytest.raises(power.PowerError):
        power.period_powers(time[::-1], current[::-1], VDD, 1e-9, PERIOD, 8)
    with pytest.raises(power.PowerError):
        power.period_powers(time[:10], current[:9], VDD, 0, PERIOD, 1)
    coarse = np.linspace(0, 20e-9, 30)
    with pytest.raises(power.PowerError):
        power.period_powers(coarse, np.full_like(coarse, -1e-3), VDD, 1e-9, PERIOD, 8)


def test_spread_is_the_same_in_either_order():
    assert power.spread_pct([1.0, 1.0, 2.0, 2.0]) == pytest.approx(100 / 1.5)
    assert power.spread_pct([2.0, 2.0, 1.0, 1.0]) == pytest.approx(100 / 1.5)
    assert power.spread_pct([3.0, 3.0, 3.0]) == 0
    with pytest.raises(power.PowerError):
        power.spread_pct([1.0])


# DECKS

@pytest.fixture
def corner_files(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n")
    netlist.write_text("* cells\n")
    channel = lane_deck.channel_without_delay(tmp_path)
    return header, netlist, VDD, channel


def clock_line(deck, name):
    found = re.findall(rf"(?m)^v{name} {name}_s 0 PULSE\(([^)]*)\)$", deck)
    assert len(found) == 1
    return [float(value) for value in found[0].split()]


def test_deck_follows_its_clock_period_with_half_high(corner_files):
    deck = power.power_deck("t", *corner_files, [1, -1, 1], 3.2e-9, 30e-9, half=True)
    low, high, delay, rise, fall, width, period = clock_line(deck, "cka")
    assert (low, high, period) == (0, VDD, pytest.approx(3.2e-9))
    assert delay + rise / 2 == pytest.approx(power.CLOCK_START)
    assert width + rise == pytest.approx(1.6e-9)
    assert clock_line(deck, "ckb")[2] - delay == pytest.approx(power.PHASE_OFFSET)
    assert "rhalf half vddd 1k" in deck
    assert "i(vsupply)" in deck


def test_full_speed_deck_keeps_half_low_and_controls_off_the_lane_supply(corner_files):
    deck = power.power_deck("t", *corner_files, [1, -1, 1], 1.6e-9, 30e-9)
    assert clock_line(deck, "ckb")[-1] == pytest.approx(1.6e-9)
    assert "rhalf half 0 1k" in deck
    assert not re.search(r"(?m)^r\S+ \S+ vdda ", deck)
    assert len(re.findall(r"(?m)^rcode\d+_\d d\d+_\d (vddd|0) 1k$", deck)) == 84
    assert "vsupply vdda 0 1.2" in deck and "vlogic vddd 0 1.2" in deck
    assert re.search(r"(?m)^ven en_s 0 1.2$", deck)
    assert f".include {corner_files[3].resolve()}" in deck
    assert str(lane_deck.CHANNEL.resolve()) not in deck


def test_idle_deck_holds_en_low(corner_files):
    deck = power.power_deck("t", *corner_files, [-1], 1.6e-9, 10e-9, enabled=False)
    assert re.search(r"(?m)^ven en_s 0 0$", deck)
    assert clock_line(deck, "cka")[-1] == pytest.approx(1.6e-9)


def test_bench_without_its_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "missing.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "missing.spice")
    with pytest.raises(power.PowerError):
        power.main()


def test_bench_fails_when_its_corner_files_are_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(power.PowerError):
        power.main()


def test_bench_exits_non_zero_when_the_simulator_cannot_run(corner_files, tmp_path):
    header, netlist, _, _ = corner_files
    environment = {"PATH": str(tmp_path / "empty"), "SIGNOFF_CORNER": "slow", "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run")}
    done = subprocess.run([sys.executable, str(power.ROOT / "benches" / "power.py")], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "idle_mw" not in done.stdout


def test_half_speed_keeps_the_clocks_and_doubles_the_symbol():
    half, full = power.MODES["half"], power.MODES["full"]
    assert half["period"] == full["period"] == pytest.approx(1.6e-9)
    assert half["repeat"] == 2 and full["repeat"] == 1
    assert half["bit_rate"] == pytest.approx(625e6)
    assert half["half"] and not full["half"]
