#!/usr/bin/env python3
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import spice  # noqa: E402
import waveform  # noqa: E402
from lane_deck import (CHANNEL, CLOCK_EDGE, DATA_START, LANE, UI, DeckError, channel_without_delay,  # noqa: E402
                       lane_deck, replace_once)
from prbs import prbs7  # noqa: E402

# codes that the lane bench placed at typical; every DAC unit is steered to one side or the other,
# so the DACs draw the same current at any code
CODES = (-9, -6, 6, -9, -6, 6, -11, 0, 9, -11, 0, 9)
PHASE_OFFSET = 100e-12      # phase B after phase A
CLOCK_START = DATA_START
POINTS_PER_PERIOD = 8       # fewest simulator points a measured clock period may hold

# rate, bench clock period, PRBS7 bit length, HALF, and the clock periods left to settle and then averaged;
# at 625 MBd the clocks stay at 625 MHz and each symbol lasts two UIs
MODES = {
    "full": {"bit_rate": 1 / UI, "period": 2 * UI, "repeat": 1, "half": False, "settle": 2, "measured": 6},
    "half": {"bit_rate": 1 / (2 * UI), "period": 2 * UI, "repeat": 2, "half": True, "settle": 2, "measured": 6},
    "idle": {"period": 2 * UI, "settle": 1, "measured": 2},
}


class PowerError(RuntimeError):
    pass


# SUPPLY CURRENT

def charge_at(time, current, instants):
    """Integral of current from time[0] to each instant, trapezoidal on the simulator's own points."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    instants = np.asarray(instants, dtype=float)
    index = np.clip(np.searchsorted(time, instants, side="right") - 1, 0, len(time) - 2)
    at = np.interp(instants, time, current)
    return cumulative[index] + (instants - time[index]) * (current[index] + at) / 2


def period_powers(time, current, vdd, start, period, count):
    """Mean power drawn from the supply in each of `count` clock periods from `start`.
    `current` is ngspice's branch current of the supply source, negative while it delivers."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise PowerError("time and supply current differ in shape or hold fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise PowerError("time or supply current is not finite")
    if np.any(np.diff(time) <= 0):
        raise PowerError("time does not rise strictly")
    if period <= 0 or count < 1:
        raise PowerError("need a positive period and at least one period")
    boundaries = start + period * np.arange(count + 1)
    if boundaries[0] < time[0] or boundaries[-1] > time[-1] * (1 + 1e-12):
        raise PowerError(f"window {boundaries[0]:.4g}..{boundaries[-1]:.4g} s leaves the data "
                         f"{time[0]:.4g}..{time[-1]:.4g} s")
    inside = (time >= boundaries[0]) & (time <= boundaries[-1])
    if inside.sum() < POINTS_PER_PERIOD * count:
        raise PowerError(f"{inside.sum()} simulator points in {count} periods, too few to integrate")
    energy = -vdd * np.diff(charge_at(time, current, boundaries))
    powers = energy / period
    if np.mean(powers) <= 0:
        raise PowerError("the supply takes power in, so its current is garbled or of the wrong sign")
    return powers


def spread_pct(powers):
    """Change between the first and second half of the window, in % of the mean."""
    powers = np.asarray(powers, dtype=float)
    if len(powers) < 2:
        raise PowerError("need two periods or more for a spread")
    half = len(powers) // 2
    return 100 * abs(np.mean(powers[half:2 * half]) - np.mean(powers[:half])) / np.mean(powers)


# DECKS

def clock_source(name, vdd, first, period):
    return (f"v{name} {name}_s 0 PULSE(0 {vdd} {first - CLOCK_EDGE / 2:.6e} {CLOCK_EDGE} {CLOCK_EDGE} "
            f"{period / 2 - CLOCK_EDGE:.6e} {period:.6e})")


def power_deck(title, header, netlist, vdd, channel, symbols, period, stop, enabled=True, half=False):
    """The lane deck on `channel`, EN static, the bench clocks at `period` from CLOCK_START,
    the supply current saved, and the code, BSEL and HALF ties on a supply of their own, since the
    logic drives them."""
    deck = lane_deck(title, header, netlist, vdd, symbols, 0 if enabled else -1, CODES,
                     {"a": None, "b": None}, stop, ["i(vsupply)"])
    deck = replace_once(deck, f".include {CHANNEL.resolve()}", f".include {Path(channel).resolve()}")
    deck = replace_once(deck, f"vsupply vdda 0 {vdd}", f"vsupply vdda 0 {vdd}\nvlogic vddd 0 {vdd}")
    deck = re.sub(r"(?m)^(r(?:code\d+_\d|bsel) \S+) vdda 1k$", r"\1 vddd 1k", deck)
    if re.search(r"(?m)^r\S+ \S+ vdda ", deck):
        raise PowerError("a control tie is still on the lane supply")
    if half:
        deck = replace_once(deck, "rhalf half 0 1k", "rhalf half vddd 1k")
    # EN is set from the operating point on, so the bias and the DAC loops start settled
    deck = replace_once(deck, f"ven en_s 0 PWL(0 0 2n 0 2.1n {vdd})", f"ven en_s 0 {vdd if enabled else 0}")
    deck = replace_once(deck, "vcka cka_s 0 0", clock_source("cka", vdd, CLOCK_START, period))
    deck = replace_once(deck, "vckb ckb_s 0 0", clock_source("ckb", vdd, CLOCK_START + PHASE_OFFSET, period))
    return deck


# RUNS

def supply_power(header, netlist, vdd, folder, mode):
    """Mean supply power in each measured clock period of `mode`: PRBS7 through the channel with EN
    high, or, in idle, EN low with the far end static, codes held, IREF on and the bench clocks
    running. The bench's reference is not switched by the lane and is supplied by the bench, not VDDA."""
    setting = MODES[mode]
    period = setting["period"]
    start = CLOCK_START + setting["settle"] * period
    stop = start + setting["measured"] * period + CLOCK_EDGE
    folder = Path(folder) / mode
    channel = channel_without_delay(folder)
    if mode == "idle":
        deck = power_deck("lane supply current in idle", header, netlist, vdd, channel, [-1], period, stop,
                          enabled=False)
    else:
        bits = prbs7(int(np.ceil((stop - DATA_START) / (setting["repeat"] * UI))) + 1)
        symbols = np.repeat(2 * bits.astype(int) - 1, setting["repeat"])
        deck = power_deck(f"lane supply current, PRBS7 at {setting['bit_rate'] / 1e6:.1f} MBd", header, netlist,
                          vdd, channel, symbols, period, stop, half=setting["half"])
    spice.run(deck, folder, mode)
    time, waves = waveform.read_wrdata(folder / "result.txt", ["i(vsupply)"])
    return period_powers(time, waves["i(vsupply)"], vdd, start, period, setting["measured"])


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not header or not netlist or not corner:
        raise PowerError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must be set")
    for needed in (header, netlist, LANE, CHANNEL):
        if not Path(needed).is_file():
            raise PowerError(f"missing {needed}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "power")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner_vdd(header)

    # the energy rows are held at typical alone, so the other corners run idle only
    figures = {}
    with ThreadPoolExecutor(2) as pool:
        idle = pool.submit(supply_power, header, netlist, vdd, folder, "idle")
        if corner == "typical":
            active = {mode: pool.submit(supply_power, header, netlist, vdd, folder, mode)
                      for mode in ("full", "half")}
            for mode, job in active.items():
                powers = job.result()
                suffix = "" if mode == "full" else "_half"
                figures[f"power{suffix}_mw"] = 1e3 * np.mean(powers)
                figures[f"energy{suffix}_pj_per_bit"] = 1e12 * np.mean(powers) / MODES[mode]["bit_rate"]
                figures[f"energy{suffix}_spread_pct"] = spread_pct(powers)
        figures["idle_mw"] = 1e3 * np.mean(idle.result())

    figures["bench_cpu_s"] = spice.bench_cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (PowerError, DeckError, spice.SimulationError, waveform.WaveformError, OSError, ValueError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
