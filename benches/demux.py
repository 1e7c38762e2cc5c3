#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clock_char  # noqa: E402
import spice  # noqa: E402
import waveform  # noqa: E402

PERIOD = 1.6e-9           # bench clock, so CKD toggles once a period
CLOCK_EDGE = 50e-12
CLOCK_SOURCE = 50.0
CLOCK_DELAY = 0.4e-9
RELEASE = 2.2e-9          # divider reset released while the bench clock is low
CORE_EDGE = 30e-12
CORE_SOURCE = 1e3
CORE_PULSE = 300e-12      # a decision lasts until precharge, about half a period
CHANNELS = 3              # one divider output carries three demuxes
WARM_PERIODS = 3          # CKD periods before the first trial
REFERENCE_SETUP = 600e-12
REFERENCE_HOLD = 300e-12
REFERENCE_TRIALS = 2
PUSH_OUT = 1.1            # setup is where clock-to-output grows by 10%
SETUP_WINDOW = (-100e-12, 400e-12)
HOLD_WINDOW = (-400e-12, 200e-12)   # a slow D edge lets D change well before the edge
COARSE_POINTS = 9
FINE_POINTS = 6
RESOLVE_LIMIT = 700e-12   # the specification's resolve time at slow
MAX_STEP = 20e-12

SETUP_EVEN, SETUP_ODD, HOLD = range(CHANNELS)

GROUP = {"ck": "CK_b0", "ckb": "CKB_b0", "ckd": "CKD_b0"}   # lane nets of a group whose divider drives no logic clock
LATCHES = ("L6", "L7", "L8")
OUTPUTS = (("Q12", "Q13"), ("Q14", "Q15"), ("Q16", "Q17"))
MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos")


class DemuxError(RuntimeError):
    pass


# SLICER OUTPUT DRIVER

def subcircuit(netlist_text, cell):
    """Lines of one subcircuit's body, continuation lines joined."""
    lines, inside = [], False
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1:
            inside = fields[1] == cell
            continue
        if not inside:
            continue
        if fields[0].lower().startswith(".ends"):
            return lines
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif not line.startswith("*"):
            lines.append(line.strip())
    raise DemuxError(f"no complete subcircuit {cell} in the netlist")


def stage(mosfets, net):
    """The NMOS and PMOS whose drain or source is net; they must share one gate."""
    found = [fields for fields in mosfets if net in (fields[1], fields[3])]
    kinds = sorted(fields[5] for fields in found)
    if kinds != sorted(MOSFETS) or found[0][2] != found[1][2]:
        raise DemuxError(f"the slicer's {net} is not driven by one inverter")
    return found, found[0][2]


def output_driver(netlist_text, port, name):
    """The slicer's two output inverters in front of port, with their devices and the drawn wire on their
    nets, as a subcircuit (core out vdda vssa). Wire to any other net of the slicer is put to ground."""
    body = subcircuit(netlist_text, "hs_slicer")
    mosfets = [line.split() for line in body if line[0] in "xXmM" and len(line.split()) > 5
               and line.split()[5] in MOSFETS]
    last, buffer = stage(mosfets, port)
    first, core = stage(mosfets, buffer)
    nets = {core: "core", buffer: "buffer", port: "out", "VDDA": "vdda", "VSSA": "vssa"}
    lines = [f".subckt {name} core out vdda vssa"]
    for fields in first + last:
        nodes = [nets.get(node) for node in fields[1:5]]
        if None in nodes:
            raise DemuxError(f"the slicer's output device {fields[0]} reaches a net outside its inverters")
        lines.append(" ".join([fields[0], *nodes, *fields[5:]]))
    for line in body:
        fields = line.split()
        if line[0] in "cC" and len(fields) == 4 and {buffer, port} & set(fields[1:3]):
            nodes = [nets.get(node, "vssa") for node in fields[1:3]]
            lines.append(" ".join([fields[0], *nodes, fields[3]]))
    return "\n".join(lines + [".ends"])


# STIMULUS

def core_wave(pulses, vdd):
    """PWL text of one core output: high at rest, low for CORE_PULSE from each start time."""
    points = [(0.0, vdd)]
    for start in sorted(pulses):
        if start < points[-1][0] + CORE_EDGE:
            raise DemuxError("core pulses overlap")
        points += [(start - CORE_EDGE / 2, vdd), (start + CORE_EDGE / 2, 0.0),
                   (start + CORE_PULSE - CORE_EDGE / 2, 0.0), (start + CORE_PULSE + CORE_EDGE / 2, vdd)]
    return "PWL(" + " ".join(f"{time:.6e} {value:.4f}" for time, value in points) + ")"


def decision_pulses(changes):
    """Core pulses that set the latch to each (time, value): the set side for a 1, the reset side for a 0."""
    set_side = [time for time, value in changes if value]
    reset_side = [time for time, value in changes if not value]
    return set_side, reset_side


def deck(includes, drivers, loads, vdd, channels, stop, table):
    lines = ["* hs_demux setup, hold and clock-to-output", includes, drivers, "",
             "* CLOCKS", f"vsupply vdda 0 {vdd}", f"venable en 0 {vdd}",
             f"vclock clock_source 0 PULSE(0 {vdd} {CLOCK_DELAY:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
             f"{PERIOD / 2 - CLOCK_EDGE:g} {PERIOD:g})",
             f"rclock clock_source ckin {CLOCK_SOURCE:g}",
             "xclock ckin ck ckb en vdda 0 hs_clkbuf",
             f"cw_ck ck 0 {loads['ck']:.4e}", f"cw_ckb ckb 0 {loads['ckb']:.4e}",
             f"vreset reset_source 0 PWL(0 0 {RELEASE:g} 0 {RELEASE + 0.1e-9:g} {vdd})",
             "rreset reset_source rstn 1k",
             "xdivider ckb rstn ckd vdda 0 hs_div2", f"cw_ckd ckd 0 {loads['ckd']:.4e}", ""]
    lines.append("* DECISIONS, LATCHES AND DEMUXES")
    for index, changes in enumerate(channels):
        set_side, reset_side = decision_pulses(changes)
        lines += [f"vset{index} set_source{index} 0 {core_wave(set_side, vdd)}",
                  f"vreset{index} reset_source{index} 0 {core_wave(reset_side, vdd)}",
                  f"rset{index} set_source{index} set_core{index} {CORE_SOURCE:g}",
                  f"rreset{index} reset_source{index} reset_core{index} {CORE_SOURCE:g}",
                  f"xset{index} set_core{index} sp{index} vdda 0 slicer_output_p",
                  f"xreset{index} reset_core{index} sn{index} vdda 0 slicer_output_n",
                  f"xlatch{index} sp{index} sn{index} d{index} db{index} vdda 0 hs_srlatch",
                  f"cw_latch{index} d{index} 0 {loads[f'd{index}']:.4e}",
                  f"xdemux{index} d{index} ckd qe{index} qo{index} vdda 0 hs_demux",
                  f"cw_qe{index} qe{index} 0 {loads[f'qe{index}']:.4e}",
                  f"cw_qo{index} qo{index} 0 {loads[f'qo{index}']:.4e}"]
    vectors = ["v(ck)", "v(ckd)"] + [f"v({kind}{index})" for index in range(len(channels))
                                      for kind in ("d", "qe", "qo")]
    lines += ["", ".options method=gear", ".control", "set num_threads=1", f"save {' '.join(vectors)}",
              f"tran {MAX_STEP:g} {stop:.6e} 0 {MAX_STEP:g}", f"wrdata {table} {' '.join(vectors)}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", [vector[2:-1] for vector in vectors]


def simulate(bench, vdd, channels, stop, folder, name):
    text, names = deck(*bench, vdd, channels, stop, f"{name}.txt")
    try:
        spice.run(text, folder, name)
    except spice.SimulationError as error:
        raise DemuxError(str(error)) from None
    return waveform.read_wrdata(Path(folder) / f"{name}.txt", names)


# MEASUREMENT

def first_after(times, start):
    later = times[times > start]
    if not later.size:
        raise DemuxError(f"no crossing after {start:.4g} s")
    return float(later[0])


def last_before(times, end):
    earlier = times[times < end]
    if not earlier.size:
        raise DemuxError(f"no crossing before {end:.4g} s")
    return float(earlier[-1])


def clock_edges(time, waves, vdd, start):
    """Rising edges of the slicer clock, and CKD's rising and falling edges after start."""
    edges = {"ck": waveform.crossings(time, waves["ck"], vdd / 2, "rising")}
    for kind in ("rising", "falling"):
        found = waveform.crossings(time, waves["ckd"], vdd / 2, kind)
        found = found[found > start]
        if found.size < 2:
            raise DemuxError(f"CKD has fewer than two {kind} edges after {start:.4g} s")
        edges[kind] = found
    return edges


def judge_capture(time, output, vdd, edge, window_end, expected):
    """Outcome of one capture: (correct, clock-to-output), with the output judged over [edge, window_end).

    The output must end on the expected side. If it sat on the other side at the edge it must cross vdd/2
    exactly once, and the crossing gives the clock-to-output; otherwise it must not cross at all, and the
    clock-to-output is None."""
    if not time[0] <= edge < window_end <= time[-1]:
        raise DemuxError(f"capture window {edge:.4g} to {window_end:.4g} s lies outside the waveform")
    inside = (time >= edge) & (time < window_end)
    if np.count_nonzero(inside) < 2:
        raise DemuxError("capture window holds too few samples")
    changed = (float(np.interp(edge, time, output)) > vdd / 2) != bool(expected)
    crossed = waveform.crossings(time[inside], output[inside], vdd / 2, "both")
    final = float(np.interp(window_end, time, output)) > vdd / 2
    correct = final == bool(expected) and crossed.size == (1 if changed else 0)
    delay = float(crossed[0] - edge) if changed and crossed.size else None
    return correct, delay


def boundary(offsets, passed):
    """Smallest offset from which every larger offset passed, and the largest failing offset below it."""
    offsets = np.asarray(offsets, dtype=float)
    passed = np.asarray(passed, dtype=bool)
    if offsets.size != passed.size or offsets.size < 2:
        raise DemuxError("offsets and outcomes differ in length")
    order = np.argsort(offsets)[::-1]
    offsets, passed = offsets[order], passed[order]
    if not passed[0]:
        raise DemuxError("the largest offset failed, so the window holds no passing trial")
    if passed.all():
        raise DemuxError("every offset passed, so the window holds no failing trial")
    first_fail = int(np.argmin(passed))
    return float(offsets[first_fail - 1]), float(offsets[first_fail])


def setup_margin(span, setup, resolve=RESOLVE_LIMIT):
    """Time left for setup after the slowest allowed decision, from the slicer clock to the CKD edge."""
    return span - resolve - setup


# TRIALS

def timing_run(bench, vdd, folder):
    """CKD edges and the delay from a core decision to D, with one rise and one fall on every channel."""
    clear = CLOCK_DELAY + 1.25 * PERIOD
    rise, fall = clear + 2 * PERIOD, clear + 4 * PERIOD
    stop = RELEASE + (WARM_PERIODS + 2) * 2 * PERIOD
    channels = [[(clear, 0), (rise, 1), (fall, 0)] for _ in range(CHANNELS)]
    time, waves = simulate(bench, vdd, channels, stop, folder, "timing")
    delays = {0: [], 1: []}
    for index in range(CHANNELS):
        d = waves[f"d{index}"]
        delays[1].append(first_after(waveform.crossings(time, d, vdd / 2, "rising"), rise) - rise)
        delays[0].append(first_after(waveform.crossings(time, d, vdd / 2, "falling"), fall) - fall)
    edges = clock_edges(time, waves, vdd, RELEASE)
    return edges["rising"][0], {value: float(np.mean(found)) for value, found in delays.items()}


def trial_edges(first_rising, count):
    """Predicted CKD edges of the trials: rising r_k after the warm-up, and the falling edge f_k after each."""
    period = 2 * PERIOD
    first = first_rising + period * np.ceil((RELEASE + WARM_PERIODS * period - first_rising) / period)
    rising = first + period * np.arange(count + 1)
    return rising, rising + PERIOD


def trial_changes(rising, falling, lead, setups_even, setups_odd, holds_even, holds_odd):
    """D changes of the three channels for trials k = 0, 1, ..., each wanting v = k % 2; lead[value] is the
    delay from a decision to D reaching that value.

    Channel 0 changes to v the setup before rising edge k and channel 1 before falling edge k, so a late D
    leaves the output where it was. Channel 2 holds v over rising edge k and changes to 1 - v the hold after
    it, back to v the hold after falling edge k, and to 1 - v midway to the next rising edge, so QE should
    follow v and QO 1 - v."""
    channels = [[(rising[0] - 5 * PERIOD, 1)], [(rising[0] - 5 * PERIOD, 1)], [(rising[0] - 5 * PERIOD, 0)]]
    for k, offset in enumerate(setups_even):
        channels[SETUP_EVEN].append((rising[k] - offset - lead[k % 2], k % 2))
    for k, offset in enumerate(setups_odd):
        channels[SETUP_ODD].append((falling[k] - offset - lead[k % 2], k % 2))
    for k, (even, odd) in enumerate(zip(holds_even, holds_odd)):
        value = k % 2
        channels[HOLD] += [(rising[k] + even - lead[1 - value], 1 - value), (falling[k] + odd - lead[value], value),
                           (falling[k] + PERIOD / 2 - lead[1 - value], 1 - value)]
    return channels


def captures_after(edges, kind, start, count):
    found = edges[kind]
    found = found[found > start]
    if found.size < count + 1:
        raise DemuxError(f"too few CKD {kind} edges for {count} trials")
    return found[:count + 1]


def judge_trials(time, waves, vdd, edges, start, count):
    """Measured offsets and outcomes of every trial after the long ones, and the clock-to-output of those."""
    rising = captures_after(edges, "rising", start, count)
    falling = captures_after(edges, "falling", rising[0], count)
    results, references = {}, []
    for key, index, output, captures in (("setup_even", SETUP_EVEN, f"qe{SETUP_EVEN}", rising),
                                         ("setup_odd", SETUP_ODD, f"qo{SETUP_ODD}", falling)):
        changes = waveform.crossings(time, waves[f"d{index}"], vdd / 2, "both")
        offsets, outcomes, delays = [], [], []
        for k in range(count):
            offsets.append(captures[k] - last_before(changes, captures[k] + 0.5 * PERIOD))
            correct, delay = judge_capture(time, waves[output], vdd, captures[k], captures[k + 1], k % 2)
            outcomes.append(correct)
            delays.append(delay)
        long = delays[:REFERENCE_TRIALS]
        if not all(outcomes[:REFERENCE_TRIALS]) or None in long:
            raise DemuxError(f"{output} failed a capture with {REFERENCE_SETUP * 1e12:.0f} ps of setup")
        references += long
        limit = PUSH_OUT * max(long)
        passed = [ok and (delay is None or delay <= limit) for ok, delay in zip(outcomes, delays)]
        results[key] = (np.array(offsets[REFERENCE_TRIALS:]), passed[REFERENCE_TRIALS:])

    changes = waveform.crossings(time, waves[f"d{HOLD}"], vdd / 2, "both")
    for key, output, captures, flip in (("hold_even", f"qe{HOLD}", rising, 0), ("hold_odd", f"qo{HOLD}", falling, 1)):
        offsets = [first_after(changes, edge - 0.45 * PERIOD) - edge for edge in captures[:count]]
        passed = [judge_capture(time, waves[output], vdd, captures[k], captures[k + 1], (k + flip) % 2)[0]
                  for k in range(count)]
        results[key] = (np.array(offsets[REFERENCE_TRIALS:]), passed[REFERENCE_TRIALS:])
    spans = {"even": rising[:count] - np.array([last_before(edges["ck"], edge) for edge in rising[:count]]),
             "odd": falling[:count] - np.array([last_before(edges["ck"], edge) for edge in falling[:count]])}
    return results, references, spans


def sweep(bench, vdd, folder):
    """Coarse then fine trials of setup and hold on both flops, for D rising and falling apart, on the
    bench (includes, drivers, loads).

    Returns each figure's worst direction, the clock-to-output of the long setups and the time from the
    slicer clock to each CKD edge."""
    first_rising, lead = timing_run(bench, vdd, folder)
    keys = ("setup_even", "setup_odd", "hold_even", "hold_odd")
    windows = {(key, parity): SETUP_WINDOW if key.startswith("setup") else HOLD_WINDOW
               for key in keys for parity in (0, 1)}
    trials, references, spans = {}, [], {}
    for stage, points in (("coarse", COARSE_POINTS), ("fine", FINE_POINTS)):
        lists = {}
        for key in keys:
            grids = []
            for parity in (0, 1):
                low, high = windows[key, parity]
                grids.append(np.linspace(high, low, points) if stage == "coarse" else
                             np.linspace(high, low, points + 2)[1:-1])
            long = REFERENCE_SETUP if key.startswith("setup") else REFERENCE_HOLD
            # even trials want a 0 and odd trials a 1, so the two grids interleave
            lists[key] = [long] * REFERENCE_TRIALS + list(np.ravel(np.column_stack(grids)))
        count = len(lists["setup_even"])
        rising, falling = trial_edges(first_rising, count)
        channels = trial_changes(rising, falling, lead, *(lists[key] for key in keys))
        stop = falling[count] + 0.2e-9
        time, waves = simulate(bench, vdd, channels, stop, folder, f"trials_{stage}")
        edges = clock_edges(time, waves, vdd, rising[0] - PERIOD)
        results, long_delays, spans = judge_trials(time, waves, vdd, edges, rising[0] - PERIOD, count)
        references += long_delays
        for key, (offsets, passed) in results.items():
            passed = np.asarray(passed, dtype=bool)
            for parity in (0, 1):
                # trials after the long ones start with parity REFERENCE_TRIALS % 2
                mine = (np.arange(offsets.size) + REFERENCE_TRIALS) % 2 == parity
                earlier = trials.get((key, parity), (np.array([]), np.array([], dtype=bool)))
                # A fine trial that fails above the coarse boundary moves the boundary up, because
                # every trial so far is judged together.
                trials[key, parity] = (np.concatenate((earlier[0], offsets[mine])),
                                       np.concatenate((earlier[1], passed[mine])))
                try:
                    passing, failing = boundary(*trials[key, parity])
                except DemuxError as error:
                    raise DemuxError(f"{key}, D to {parity}, {stage} trials: {error}") from None
                windows[key, parity] = (failing, passing)
    found = {key: max(windows[key, 0][1], windows[key, 1][1]) for key in keys}
    return found, references, spans


def bench_loads(netlist_text, slicer_pin, lane_text=None):
    """Load of every bench node from the lane: its wire, and the clock pins of the group's slicers."""
    nets = dict(GROUP)
    for index, (latch, (even, odd)) in enumerate(zip(LATCHES, OUTPUTS)):
        nets.update({f"d{index}": latch, f"qe{index}": even, f"qo{index}": odd})
    lane = clock_char.LANE.read_text() if lane_text is None else lane_text
    demuxes = clock_char.pins_on(clock_char.lane_top(lane)[1], GROUP["ckd"], "hs_demux", "CKD", netlist_text)
    if demuxes != CHANNELS:
        raise DemuxError(f"the lane hangs {demuxes} demuxes on {GROUP['ckd']}, the bench {CHANNELS}")
    return clock_char.net_loads(nets, {"hs_slicer": slicer_pin}, netlist_text, lane)


def main():
    try:
        header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        sys.exit(f"demux: {missing} is not set")
    try:
        includes = spice.header_lines(header, netlist)
        vdd = spice.corner_vdd(header)
        netlist_text = Path(netlist).read_text()
        drivers = "\n".join(output_driver(netlist_text, port, f"slicer_output_{side}")
                             for port, side in (("OUTP", "p"), ("OUTN", "n")))
        pins = clock_char.clock_pins(includes, vdd, Path(folder) / "pins")
        loads = bench_loads(netlist_text, pins["hs_slicer"])
        found, references, spans = sweep((includes, drivers, loads), vdd, Path(folder))
    except (DemuxError, spice.SimulationError, waveform.WaveformError, OSError) as failure:
        sys.exit(f"demux: {failure}")

    setup = max(found["setup_even"], found["setup_odd"])
    hold = max(found["hold_even"], found["hold_odd"])
    margins = [setup_margin(float(np.min(spans["even"])), found["setup_even"]),
               setup_margin(float(np.min(spans["odd"])), found["setup_odd"])]
    print(f"slicer_clock_pin_ff = {pins['hs_slicer'] * 1e15:.2f}")
    print(f"slicer_clock_load_ff = {loads['ck'] * 1e15:.1f}")
    for key, value in found.items():
        print(f"{key}_ps = {value * 1e12:.1f}")
    print(f"clock_span_even_ps = {np.min(spans['even']) * 1e12:.1f}")
    print(f"clock_span_odd_ps = {np.min(spans['odd']) * 1e12:.1f}")
    print(f"setup_ps = {setup * 1e12:.1f}")
    print(f"hold_ps = {hold * 1e12:.1f}")
    print(f"clock_to_output_min_ps = {min(references) * 1e12:.1f}")
    print(f"clock_to_output_ps = {max(references) * 1e12:.1f}")
    print(f"setup_margin_ps = {min(margins) * 1e12:.1f}")
    print(f"bench_cpu_s = {spice.bench_cpu_seconds():.6g}")


if __name__ == "__main__":
    main()
