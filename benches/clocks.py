#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clock_char  # noqa: E402
import spice  # noqa: E402
import waveform  # noqa: E402

PERIOD = 1.6e-9
WAKES = 4
FIRST_WAKE = 3.07e-9
ASLEEP = 1.8e-9
AWAKE = 8 * PERIOD + PERIOD / WAKES - ASLEEP
VECTORS = ("cka", "rsta", "rstb", "a_even", "a_odd", "b_even", "b_odd")

# Each bench node carries the wire of its lane net and the clock pins of the slicers and demuxes there.
LANE_NETS = {"slicers_a_even": "CK_a0", "divider_clock_a_even": "CKB_a0",
             "slicers_a_odd": "CKB_a1", "divider_clock_a_odd": "CK_a1",
             "slicers_b_even": "CK_b0", "divider_clock_b_even": "CKB_b0",
             "slicers_b_odd": "CKB_b1", "divider_clock_b_odd": "CK_b1",
             "a_even": "CKD_a0", "a_odd": "CKD_a1", "b_even": "CKD_b0", "b_odd": "CKD_b1",
             "logic_clock": "CKL", "logic_clock_b": "CKLB", "rsta": "RSTA", "rstb": "RSTB"}

# Awake plus asleep is eight clock periods and a share of one, so the EN edges step through one whole CKA period.
DECK = """* wake trials, B {offset_ns:.2f} ns after A, BSEL {bsel}
{includes}

* BENCH CLOCKS AND CONTROL
vsupply vdd 0 {{vdd}}
vclocka clocka_source 0 pulse(0 {{vdd}} 0.3n 65p 65p 735p 1.6n)
vclockb clockb_source 0 pulse(0 {{vdd}} {clockb_delay}n 65p 65p 735p 1.6n)
rclocka clocka_source cka 50
rclockb clockb_source ckb 50
venable en 0 pwl({enable})
vbsel bsel 0 {bsel_volts}

* CLOCK PATH
xcontrol cka ckb en bsel rsta rstb vdd 0 hs_clkctl
xbuffer_a_even cka slicers_a_even divider_clock_a_even en vdd 0 hs_clkbuf
xbuffer_a_odd cka divider_clock_a_odd slicers_a_odd en vdd 0 hs_clkbuf
xbuffer_b_even ckb slicers_b_even divider_clock_b_even en vdd 0 hs_clkbuf
xbuffer_b_odd ckb divider_clock_b_odd slicers_b_odd en vdd 0 hs_clkbuf
xdivider_a_even divider_clock_a_even rsta a_even vdd 0 hs_div2
xdivider_a_odd divider_clock_a_odd rsta a_odd vdd 0 hs_div2
xdivider_b_even divider_clock_b_even rstb b_even vdd 0 hs_div2
xdivider_b_odd divider_clock_b_odd rstb b_odd vdd 0 hs_div2

* LOADS
{loads}
xlogic_clock a_even logic_clock logic_clock_b en vdd 0 hs_clkbuf

.control
tran 50p {stop}n
wrdata {data} {vectors}
quit
.endc
.end
"""


def wake_times():
    rises = FIRST_WAKE + (AWAKE + ASLEEP) * np.arange(WAKES)
    return [(rise, rise + AWAKE) for rise in rises]


def enable_wave(vdd):
    points = ["0 0"]
    for rise, fall in wake_times():
        points += [f"{rise * 1e9:.3f}n 0", f"{rise * 1e9 + 0.1:.3f}n {vdd}", f"{fall * 1e9:.3f}n {vdd}", f"{fall * 1e9 + 0.1:.3f}n 0"]
    return " ".join(points)


def lane_loads(includes, netlist, vdd, folder):
    """Capacitance on every bench node at this corner, with the clock pins measured in folder."""
    pins = clock_char.clock_pins(includes, vdd, Path(folder) / "pins")
    return pins, clock_char.net_loads(LANE_NETS, pins, Path(netlist).read_text())


def load_lines(loads):
    return "\n".join(f"cw_{node} {node} 0 {farads:.4e}" for node, farads in loads.items())


def trial(folder, includes, loads, vdd, offset, bsel):
    name = f"wake_{round(offset * 1e12):03d}ps_bsel{bsel}"
    stop = (wake_times()[-1][1] + ASLEEP / 2) * 1e9
    deck = DECK.format(offset_ns=offset * 1e9, bsel=bsel, includes=includes, clockb_delay=f"{0.3 + offset * 1e9:.4f}",
                       enable=enable_wave(vdd), bsel_volts=bsel * vdd, stop=f"{stop:.3f}", data=f"{name}.txt",
                       vectors=" ".join(f"v({vector})" for vector in VECTORS), loads=load_lines(loads))
    spice.run(deck, folder, name)
    time, waves = waveform.read_wrdata(folder / f"{name}.txt", VECTORS)
    return clock_char.wake_phases(time, waves, wake_times(), PERIOD, vdd / 2)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--offsets", default="0,0.4,0.8", help="phase offsets of B after A, in ns")
    offsets = [float(value) * 1e-9 for value in parser.parse_args().offsets.split(",")]
    try:
        header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        sys.exit(f"clocks: {missing} is not set")

    try:
        includes = spice.header_lines(header, netlist)
        vdd = spice.corner_vdd(header)
        pins, loads = lane_loads(includes, netlist, vdd, folder)
        print(f"slicer_clock_pin_ff = {pins['hs_slicer'] * 1e15:.2f}")
        print(f"demux_clock_pin_ff = {pins['hs_demux'] * 1e15:.2f}")
        print(f"slicer_clock_load_ff = {loads['slicers_a_even'] * 1e15:.1f}")
        print(f"divider_output_load_ff = {loads['b_even'] * 1e15:.1f}")
        errors, wakes, spread, start_spread = 0, 0, 0.0, 0.0
        print("offset_ns bsel  rstb_after_rsta_ns  a_odd_ns  b_even_ns  b_odd_ns  order_errors")
        for offset in offsets:
            for bsel in (0, 1):
                trials = trial(Path(folder), includes, loads, vdd, offset, bsel)
                found = clock_char.order_errors(trials, PERIOD)
                errors += found
                wakes += len(trials)
                phase, start = clock_char.worst_spread(trials, PERIOD)
                spread, start_spread = max(spread, phase), max(start_spread, start)
                first = trials[0]
                gaps = [item["gap"] for item in trials if item["gap"] is not None]
                shown = [f"{first[name] * 1e9:8.3f}" if first[name] is not None else "    none" for name in ("a_odd", "b_even", "b_odd")]
                gap = f"{min(gaps) * 1e9:.3f} to {max(gaps) * 1e9:.3f}" if gaps else "none"
                print(f"{offset * 1e9:9.2f} {bsel:4d}  {gap:>18}  {'  '.join(shown)}  {found:12d}")
    except (RuntimeError, waveform.WaveformError, OSError) as failure:
        sys.exit(f"clocks: {failure}")

    print(f"wakes = {wakes}")
    print(f"phase_spread_ps = {spread * 1e12:.1f}")
    print(f"start_spread_ps = {start_spread * 1e12:.1f}")
    print(f"order_errors = {errors}")
    print(f"bench_cpu_s = {spice.bench_cpu_seconds():.6g}")


if __name__ == "__main__":
    main()
