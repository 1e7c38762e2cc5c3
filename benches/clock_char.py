from pathlib import Path

import numpy as np

import slicer_char
import spice
import waveform
from waveform import WaveformError, crossings

DIVIDERS = ("a_even", "a_odd", "b_even", "b_odd")
PIN_PERIOD = 1.6e-9
PIN_EDGE = 50e-12
PIN_DELAY = 0.3e-9
PIN_STEP = 5e-12
CLOCK_PINS = {"hs_slicer": "CK", "hs_demux": "CKD"}
LANE = Path(__file__).resolve().parents[1] / "lane" / "hs_lane.spice"


def wrap(offset, span):
    """An offset folded into [-span/2, span/2)."""
    return (offset + span / 2) % span - span / 2


def wake_phases(time, waves, windows, period, level, edges=2):
    """Release times of RSTA and RSTB and each divider's phase, for every wake window (start, end).

    The start is the time from the last CKA rising edge before RSTA releases to the first rising edge of the
    phase-A even divider. A phase is the time from that divider's rising edge to the divider's own, folded into
    one output period (two clock periods) and averaged over the last few edges of the window. Either is None
    where the divider gave too few edges, and a release is None where the reset never rose.
    """
    if period <= 0 or not windows:
        raise WaveformError("no period or no wake windows")
    missing = {"cka", "rsta", "rstb", *DIVIDERS} - set(waves)
    if missing:
        raise WaveformError(f"no waveform for {', '.join(sorted(missing))}")
    time = np.asarray(time, dtype=float)
    trials = []
    for start, end in windows:
        if not time[0] <= start < end <= time[-1]:
            raise WaveformError(f"wake window {start:g} to {end:g} lies outside the waveforms")
        trial = {}
        for reset in ("rsta", "rstb"):
            rise = crossings(time, waves[reset], level)
            rise = rise[(rise > start) & (rise < end)]
            trial[reset] = rise[0] if rise.size else None
        rises = {}
        for name in DIVIDERS:
            rise = crossings(time, waves[name], level)
            rises[name] = rise[(rise > start) & (rise < end)][-edges:]
        trial["start"] = None
        clock = crossings(time, waves["cka"], level)
        first = crossings(time, waves["a_even"], level)
        if trial["rsta"] is not None:
            before, after = clock[clock < trial["rsta"]], first[(first > trial["rsta"]) & (first < end)]
            if before.size and after.size:
                trial["start"] = after[0] - before[-1]
        reference = rises["a_even"]
        for name in DIVIDERS:
            if len(rises[name]) < edges or len(reference) < edges:
                trial[name] = None
                continue
            turns = np.exp(1j * np.pi * (rises[name] - reference) / period)
            trial[name] = float(np.angle(np.mean(turns)) * period / np.pi) % (2 * period)
        trial["gap"] = trial["rstb"] - trial["rsta"] if trial["rsta"] is not None and trial["rstb"] is not None else None
        trials.append(trial)
    return trials


def order_errors(trials, period):
    """Wakes after which the dividers start in another clock period, or one sits in another half of its output
    period, than after the first wake."""
    if not trials:
        raise WaveformError("no wake trials")
    first = trials[0]
    errors = 0
    for trial in trials:
        moved = False
        for name in ("start", *DIVIDERS):
            if first[name] is None or trial[name] is None:
                moved = True
            elif abs(trial[name] - first[name] if name == "start" else wrap(trial[name] - first[name], 2 * period)) > period / 2:
                moved = True
        errors += moved
    return errors


def worst_spread(trials, period):
    """Largest move of any divider's phase, and of the start, from its value after the first wake."""
    if not trials:
        raise WaveformError("no wake trials")
    first = trials[0]
    phase, start = 0.0, 0.0
    for trial in trials:
        for name in DIVIDERS:
            if trial[name] is not None and first[name] is not None:
                phase = max(phase, abs(wrap(trial[name] - first[name], 2 * period)))
        if trial["start"] is not None and first["start"] is not None:
            start = max(start, abs(trial["start"] - first["start"]))
    return phase, start


# LANE LOADS

def lane_top(text):
    """Capacitors and instances of the lane top: {net: farads of wire} and [(cell, [nodes])]."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    wire, instances, inside = {}, [], False
    for number, line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == "hs_lane":
            inside = True
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("cw_"):
            if len(fields) != 4 or fields[2] != "VSSA":
                raise WaveformError(f"lane line {number}: a wire load must be 'cw_NAME NET VSSA VALUE'")
            wire[fields[1]] = wire.get(fields[1], 0.0) + spice_value(fields[3])
        elif inside and keyword.startswith("x"):
            instances.append((fields[-1], fields[1:-1]))
    if not wire or not instances:
        raise WaveformError("no hs_lane wire loads or instances found")
    return wire, instances


def spice_value(text):
    """A SPICE number with its scale suffix (15f, 1.2p, 40e-15)."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    lowered = text.lower()
    try:
        if lowered[-1] in scales:
            return float(lowered[:-1]) * scales[lowered[-1]]
        return float(lowered)
    except (ValueError, IndexError):
        raise WaveformError(f"cannot read the value {text!r}") from None


def ports(netlist_text, cell):
    """Port names of a subcircuit, continuation lines included."""
    lines = netlist_text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            names = fields[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                names += more[1:].split()
            return names
    raise WaveformError(f"no subcircuit {cell}")


def pins_on(instances, net, cell, pin, netlist_text):
    """How many instances of cell have their pin on net."""
    names = ports(netlist_text, cell)
    if pin not in names:
        raise WaveformError(f"{cell} has no pin {pin}")
    position = names.index(pin)
    return sum(1 for name, nodes in instances if name == cell and len(nodes) > position and nodes[position] == net)


def pin_capacitance(time, current, vdd, rise, fall):
    """Charge into a pin over the half periods that start at rise and at fall, each divided by the supply.

    current is the source's branch current, negative while it charges the pin."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if vdd <= 0 or not time[0] <= min(rise, fall) or max(rise, fall) + abs(fall - rise) > time[-1] + 1e-15:
        raise WaveformError("pin charge windows lie outside the waveform")
    half = abs(fall - rise)
    found = []
    for start, sign in ((rise, -1.0), (fall, 1.0)):
        inside = (time >= start) & (time <= start + half)
        if np.count_nonzero(inside) < 3:
            raise WaveformError("pin charge window holds too few samples")
        found.append(sign * float(np.trapezoid(current[inside], time[inside])) / vdd)
    if min(found) <= 0:
        raise WaveformError("the pin drew no charge on one edge")
    return found[0], found[1]


# The slicer and the demux take their clocks from ideal sources here, so each source's charge is the pin's
# alone. The slicer sits at the lane's input common mode with its DAC biased, as the lane holds it.
PIN_DECK = """* clock pin charge of hs_slicer and hs_demux
{includes}

vsupply vdda 0 {vdd}
venable en 0 {vdd}
iref vdda iref {iref:g}
xbias iref en ictle ifan {dac_outputs} vdda 0 hs_bias
rictle ictle 0 1k
rifan ifan 0 1k

vclock ck 0 PULSE(0 {vdd} {delay:g} {edge:g} {edge:g} {high:g} {period:g})
vinp inp 0 {positive:.4f}
vinn inn 0 {negative:.4f}
xslicer inp inn ck outp outn {code} idac0 en vdda 0 hs_slicer

vdivided ckd 0 PULSE(0 {vdd} {delay:g} {edge:g} {edge:g} {divided_high:g} {divided_period:g})
vdata d 0 0
xdemux d ckd qe qo vdda 0 hs_demux

.control
set num_threads=1
tran {step:g} {stop:.4e} 0 {step:g}
wrdata {table} i(vclock) i(vdivided)
quit
.endc
.end
"""


def pin_deck(includes, vdd, table):
    """Deck and its edge times: the slicer's third rising clock edge and the demux's second CKD edge."""
    dac_outputs = " ".join(f"idac{k}" for k in range(11, -1, -1))
    code = " ".join("vdda" if bit else "0" for bit in slicer_char.code_bits(0))
    common = slicer_char.COMMON_MODE
    text = PIN_DECK.format(includes=includes, vdd=vdd, iref=slicer_char.IREF, dac_outputs=dac_outputs,
                           delay=PIN_DELAY, edge=PIN_EDGE, high=PIN_PERIOD / 2 - PIN_EDGE, period=PIN_PERIOD,
                           positive=common + 0.01, negative=common - 0.01, code=code,
                           divided_high=PIN_PERIOD - PIN_EDGE, divided_period=2 * PIN_PERIOD,
                           step=PIN_STEP, stop=PIN_DELAY + 4 * PIN_PERIOD + PIN_EDGE, table=table)
    before = PIN_EDGE / 5
    slicer = (PIN_DELAY + 2 * PIN_PERIOD - before, PIN_DELAY + 2.5 * PIN_PERIOD - before)
    demux = (PIN_DELAY + 2 * PIN_PERIOD - before, PIN_DELAY + 3 * PIN_PERIOD - before)
    return text, slicer, demux


def clock_pins(includes, vdd, folder):
    """Clock pin capacitance of the slicer and of the demux at this corner, the larger of its two edges."""
    text, slicer, demux = pin_deck(includes, vdd, "pins.txt")
    spice.run(text, folder, "pins")
    time, waves = waveform.read_wrdata(Path(folder) / "pins.txt", ["clock", "divided"])
    return {"hs_slicer": max(pin_capacitance(time, waves["clock"], vdd, *slicer)),
            "hs_demux": max(pin_capacitance(time, waves["divided"], vdd, *demux))}


def net_loads(nets, pins, netlist_text, lane_text=None):
    """Capacitance for each bench node: the wire that the lane puts on its lane net, and the clock pins
    there of the cells in pins (cell to farads), which the bench leaves out. nets maps bench node to lane net."""
    wire, instances = lane_top(LANE.read_text() if lane_text is None else lane_text)
    loads = {}
    for node, net in nets.items():
        if net not in wire:
            raise WaveformError(f"the lane puts no wire load on {net}")
        loads[node] = wire[net] + sum(pins_on(instances, net, cell, CLOCK_PINS[cell], netlist_text) * farads
                                      for cell, farads in pins.items())
    return loads
