from pathlib import Path

import numpy as np

import clocks
import spice
import waveform
from clock_char import wake_phases, wrap
from waveform import WaveformError

PERIOD = clocks.PERIOD      # bench clock period; each divider's output period is twice this
AMBIGUOUS = 0.2             # share of a period either side of the half-period mark


def order_bits(phases, offset, period=PERIOD):
    """ORDER[3:0] of the lane from its dividers' phases after a wake.

    phases holds the A-odd, B-even and B-odd divider phases against the A-even divider's (s, folded
    into one output period). A B divider in its nominal half-rate phase sits at its A twin's phase
    plus the bench clocks' offset; one clock period away, its group's QE and QO are swapped.
    Phase A sets the frame, so its two bits are 0.
    """
    if period <= 0 or not np.isfinite(offset):
        raise WaveformError("no clock period or no offset")
    missing = [name for name in ("a_odd", "b_even", "b_odd") if phases.get(name) is None]
    if missing:
        raise WaveformError(f"no phase for {', '.join(missing)}")
    order = 0
    for group, (name, twin) in ((2, ("b_even", None)), (3, ("b_odd", "a_odd"))):
        reference = phases[twin] if twin else 0.0
        shift = abs(wrap(phases[name] - reference - offset, 2 * period))
        if abs(shift - period / 2) < AMBIGUOUS * period:
            raise WaveformError(f"{name} sits {shift * 1e12:.0f} ps from its nominal phase, between the two orders")
        order |= int(shift > period / 2) << group
    return order


def measure(header, netlist, vdd, folder, offset, bsel=1):
    """Order bits at the corner after one wake of the clock path of bench clocks, with B `offset`
    after A. One wake is enough here, because bench clocks holds the phases equal after every wake."""
    offset = offset % PERIOD
    includes = spice.header_lines(header, netlist)
    loads = clocks.lane_loads(includes, netlist, vdd, Path(folder))[1]
    rise = clocks.FIRST_WAKE
    stop = rise + clocks.AWAKE
    name = f"order_{round(offset * 1e12):04d}ps"
    enable = f"0 0 {rise * 1e9:.3f}n 0 {rise * 1e9 + 0.1:.3f}n {vdd}"
    deck = clocks.DECK.format(offset_ns=offset * 1e9, bsel=bsel, includes=includes, loads=clocks.load_lines(loads),
                              clockb_delay=f"{0.3 + offset * 1e9:.4f}", enable=enable, bsel_volts=bsel * vdd,
                              stop=f"{stop * 1e9:.3f}", data=f"{name}.txt",
                              vectors=" ".join(f"v({vector})" for vector in clocks.VECTORS))
    spice.run(deck, folder, name)
    time, waves = waveform.read_wrdata(Path(folder) / f"{name}.txt", clocks.VECTORS)
    trial = wake_phases(time, waves, [(rise, stop - 1e-12)], PERIOD, vdd / 2)[0]
    return order_bits(trial, offset)
