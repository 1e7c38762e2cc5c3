import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

PERIOD = 1.6e-9
CLOCK_EDGE = 50e-12
CLOCK_RESISTANCE = 50.0
CLOCK_DELAY = 0.4e-9
SOURCE_RESISTANCE = 300.0
SOURCE_EDGE = 20e-12
COMMON_MODE = 0.8
INPUT_LIMIT = 0.3
IREF = 50e-6
SLICERS_PER_DECK = 12
DEMUX_INPUT = "10f"         # D of hs_demux at typical, both edges within 1 fF
SLICERS_PER_BUFFER = 3      # as in the lane, so the clock edge and its kickback are the lane's
WARM_CYCLES = 3
DELAY_WARM = 1
READ_AFTER_EDGE = 1.5e-9
READ_MARGIN = 0.1e-9       # simulated past the last read
CHANGE_BEFORE_EDGE = 0.4e-9

# The drawn slicer at slow leaves a band of about 2 mV in which a decision is not made before the
# next edge and the SR latch keeps the last one, so every staircase comes up to its first level
# from below, and a search sees the same rising threshold whatever window it sweeps.
APPROACH = 0.01
SEARCH_FIRST_LEVELS = 12
SEARCH_LEVELS = 16         # a narrowing round's grid, a fifth of the last spacing
SEARCH_KEPT = 8
SEARCH_RESOLUTION = 1.1e-3
SEARCH_ROUNDS_MAX = 6
COARSE_MARGIN = 0.03
STEP_BOUNDS = (1.5e-3, 5.5e-3)
STAIRCASE_STEP = 25e-12    # longest time step of a staircase; delay and resolve decks keep 10 ps

STEP_AMPLITUDE = 0.05
SEARCH_START = (-0.2e-9, 1.0e-9)
SEARCH_ROUNDS = 4
PROBES_PER_PHASE = 3

class CharacterisationError(RuntimeError):
    pass


# BENCH PLUMBING

def code_bits(code):
    if not -64 <= code <= 63 or int(code) != code:
        raise CharacterisationError(f"code {code} is outside -64..63")
    word = int(code) & 0x7F
    return [(word >> bit) & 1 for bit in range(6, -1, -1)]


def check_log(text):
    try:
        spice.check_log(text)
    except spice.SimulationError as error:
        raise CharacterisationError(str(error)) from None


def run_ngspice(deck, folder, name):
    try:
        return spice.run(deck, folder, name)
    except spice.SimulationError as error:
        raise CharacterisationError(str(error)) from None


def read_table(path):
    path = Path(path)
    if not path.exists():
        raise CharacterisationError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise CharacterisationError(f"{path.name} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise CharacterisationError(f"{path.name} has a garbled row: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise CharacterisationError(f"{path.name} does not match its header")
    if np.any(np.diff(data[:, 0]) < 0):
        raise CharacterisationError(f"{path.name} has a time axis that runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(table, name):
    key = name.lower()
    if key not in table:
        raise CharacterisationError(f"vector {name} is missing from the waveform table")
    return table[key]


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise CharacterisationError(f"time {when:.4g} s is outside the simulated span")
    return float(np.interp(when, time, values))


def crossings(time, values, level, rising):
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing_after(time, values, level, start, rising=None):
    found = []
    for direction in ([rising] if rising is not None else [True, False]):
        times = crossings(time, values, level, direction)
        times = times[times > start]
        if times.size:
            found.append(times[0])
    if not found:
        raise CharacterisationError(f"no crossing of {level:.3g} V after {start:.4g} s")
    return min(found)


def supply_of(table):
    return float(np.median(column(table, "v(vdda)")))


def edge_time(index, falling=False):
    return CLOCK_DELAY + CLOCK_EDGE / 2 + index * PERIOD + (PERIOD / 2 if falling else 0.0)


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


def staircase(levels, first_edge, approach=0.0):
    """Levels from edge first_edge on; the warm cycles before it sit approach volts below the first."""
    points = [(0.0, levels[0] - approach)]
    if approach:
        change = edge_time(first_edge) - CHANGE_BEFORE_EDGE
        points += [(change, levels[0] - approach), (change + SOURCE_EDGE, levels[0])]
    for j in range(1, len(levels)):
        change = edge_time(first_edge + j) - CHANGE_BEFORE_EDGE
        points += [(change, levels[j - 1]), (change + SOURCE_EDGE, levels[j])]
    return points


def step_points(before, after, when):
    return [(0.0, before), (when - SOURCE_EDGE / 2, before), (when + SOURCE_EDGE / 2, after)]


def clock_net(index):
    """Rising clock of a slicer in a deck with one buffer for every SLICERS_PER_BUFFER slicers."""
    buffer = index // SLICERS_PER_BUFFER
    return "ck" if buffer == 0 else f"ck{buffer}"


def smooth_clock(name, node, first_rise, period):
    """Square wave of 50% duty whose mid-swing instants and slope there are those of a PULSE with
    CLOCK_EDGE edges, held low until a quarter period before its first rise.

    A PULSE source puts four breakpoints in every period, and each one forces small time steps
    around its corner. A tanh of a sine has no corners and sets no breakpoints."""
    sharpness = period / (math.pi * CLOCK_EDGE)
    start = first_rise - period / 4
    gate = f" * u(time - {start:.6e})" if start > 0 else ""
    return (f"B{name} {node} 0 V = {{vdd}} / 2 * (1 + tanh({sharpness:.6g} * sin({2 * math.pi / period:.9e} * "
            f"(time - {first_rise:.6e}))))" + gate)


def pulse_clock(name, node, first_rise, period):
    return (f"V{name} {node} 0 PULSE(0 {{vdd}} {first_rise - CLOCK_EDGE / 2:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
            f"{period / 2 - CLOCK_EDGE:g} {period:g})")


def deck_head(title, header, netlist, buffers=1, smooth=False):
    clock = smooth_clock if smooth else pulse_clock
    lines = [title, f".include {header}", f".include {netlist}", "",
             "Vsupply vdda 0 {vdd}", "Venable en 0 {vdd}", f"Iref vdda iref {IREF:g}",
             clock("clock", "clocksource", edge_time(0), PERIOD),
             f"Rclock clocksource ckin {CLOCK_RESISTANCE:g}"]
    for buffer in range(buffers):
        rising = clock_net(buffer * SLICERS_PER_BUFFER)
        falling = rising.replace("ck", "ckb", 1)
        lines += [f"Xclock{buffer or ''} ckin {rising} {falling} en vdda 0 hs_clkbuf",
                  f"cw_{rising} {rising} 0 40f", f"cw_{falling} {falling} 0 40f"]
    return lines + [
        clock("divided", "ckd_source", edge_time(0, falling=True), 2 * PERIOD),
        f"Rdivided ckd_source ckd {CLOCK_RESISTANCE:g}",
        "Rictle ictle 0 1k", "Rifan ifan 0 1k"]


def bias_lines(count):
    if count > 12:
        raise CharacterisationError("one deck feeds at most twelve slicers from one hs_bias")
    outputs = " ".join(f"idac{k}" for k in range(11, -1, -1))
    return [f"Xbias iref en ictle ifan {outputs} vdda 0 hs_bias"]


def slicer_lines(index, code, clock, positive, negative, demux=True):
    bits = " ".join("vdda" if bit else "0" for bit in code_bits(code))
    lines = [f"Vinp{index} sourcep{index} 0 {positive}",
             f"Vinn{index} sourcen{index} 0 {negative}",
             f"Rinp{index} sourcep{index} inp{index} {SOURCE_RESISTANCE:g}",
             f"Rinn{index} sourcen{index} inn{index} {SOURCE_RESISTANCE:g}",
             f"Xslicer{index} inp{index} inn{index} {clock} outp{index} outn{index} {bits} idac{index} en vdda 0 hs_slicer",
             f"Xlatch{index} outp{index} outn{index} q{index} qb{index} vdda 0 hs_srlatch"]
    if demux:
        return lines + [f"Xdemux{index} q{index} ckd qe{index} qo{index} vdda 0 hs_demux"]
    # The slicer's output inverters keep the latch load out of its decision, so a staircase
    # deck carries the demux's input capacitance and leaves its 26 devices out.
    return lines + [f"Cdemux{index} q{index} 0 {DEMUX_INPUT}"]


def differential(levels, common_mode=COMMON_MODE):
    positive = [(time, common_mode + value / 2) for time, value in levels]
    negative = [(time, common_mode - value / 2) for time, value in levels]
    return pwl(positive), pwl(negative)


def control_lines(stop, vectors, table, step=10e-12):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"save {' '.join(vectors)}", f"tran {step:.3e} {stop:.6e}",
            f"wrdata {table} {' '.join(vectors)}", ".endc", ".end"]


# THRESHOLDS

def threshold_from_decisions(levels, decisions, spread=4):
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if levels.size != decisions.size or levels.size < 2:
        raise CharacterisationError("levels and decisions differ in length")
    if np.any(np.diff(levels) <= 0):
        raise CharacterisationError("levels must rise")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise CharacterisationError("the threshold lies outside the swept window")
    changes = np.nonzero(np.diff(decisions))[0]
    if changes[-1] - changes[0] > spread:
        raise CharacterisationError("decisions change back and forth over a wide span")
    zeros = int(np.count_nonzero(decisions == 0))
    return 0.5 * (levels[zeros - 1] + levels[zeros])


def decisions_from_latch(time, latch, supply, first_edge, count, falling=False):
    reads = [edge_time(first_edge + j, falling) + READ_AFTER_EDGE for j in range(count)]
    return np.array([value_at(time, latch, when) > supply / 2 for when in reads], dtype=int)


def coarse_window(code):
    low, high = sorted((STEP_BOUNDS[0] * code, STEP_BOUNDS[1] * code))
    return max(low - COARSE_MARGIN, -INPUT_LIMIT), min(high + COARSE_MARGIN, INPUT_LIMIT)


def sweep_deck(header, netlist, codes, sweeps, table, common_mode=COMMON_MODE):
    buffers = -(-len(codes) // SLICERS_PER_BUFFER)
    lines = deck_head("* hs_slicer thresholds by staircase", header, netlist, buffers, smooth=True)
    lines += bias_lines(len(codes))
    for index, (code, levels) in enumerate(zip(codes, sweeps)):
        positive, negative = differential(staircase(levels, WARM_CYCLES, APPROACH), common_mode)
        lines += slicer_lines(index, code, clock_net(index), positive, negative, demux=False)
    stop = edge_time(WARM_CYCLES + max(len(levels) for levels in sweeps)) + 0.1e-9
    vectors = ["v(vdda)"] + [f"v(q{index})" for index in range(len(codes))]
    lines += control_lines(stop, vectors, table, step=STAIRCASE_STEP)
    return "\n".join(lines) + "\n"


def simulate_sweep(header, netlist, codes, sweeps, folder, name, common_mode=COMMON_MODE):
    run_ngspice(sweep_deck(header, netlist, codes, sweeps, f"{name}.txt", common_mode), folder, name)
    table = read_table(Path(folder) / f"{name}.txt")
    time = column(table, "time")
    supply = supply_of(table)
    return [decisions_from_latch(time, column(table, f"v(q{index})"), supply, WARM_CYCLES, len(levels))
            for index, levels in enumerate(sweeps)]


def narrowing_search(decide, centres, half_widths, levels, kept, resolution, rounds, first_levels=None):
    """Thresholds of every slicer by staircases that narrow around each estimate.

    decide(sweeps, name) gives each slicer's decisions over its levels. The first round sweeps
    first_levels levels (levels when None) over each window. A narrowing round lays `levels`
    levels over 1.5 of the last spacings each side of the estimate and runs only the middle
    `kept` of them. The estimate is within half a spacing of the threshold, so the outer levels
    would only repeat known decisions, and the kept levels are the full grid's own. A threshold
    outside the swept levels moves the window to the far side of them.

    A slicer decides with a little memory of its last decisions, so a threshold that sits on a level
    shared by two neighbouring windows can give all ones in one window and all zeros in the other.
    Where a window of one decision follows a window of the other, the threshold lies between the
    two windows' facing levels: it is taken as their mean if they lie within one spacing of each
    other at a spacing within the resolution, and is otherwise searched again over the gap between
    them, in place of moving the window back and forth.
    """
    centres = np.asarray(centres, dtype=float).copy()
    half_widths = np.broadcast_to(np.asarray(half_widths, dtype=float), centres.shape).copy()
    first_levels = levels if first_levels is None else int(first_levels)
    if centres.ndim != 1 or centres.size == 0 or np.any(half_widths <= 0):
        raise CharacterisationError("centres and half widths must be non-empty and positive")
    if not 4 <= kept <= levels or (levels - kept) % 2 or first_levels < 4:
        raise CharacterisationError(f"{kept} kept levels do not sit in the middle of {levels}")
    found = np.full(centres.size, np.nan)
    narrowing = np.zeros(centres.size, dtype=bool)
    initial = np.ones(centres.size, dtype=bool)
    middle = slice((levels - kept) // 2, (levels + kept) // 2)
    # the last round's sweep of one decision: (decision, its level that faces the threshold)
    uniform = [None] * centres.size
    # slicers placed between two such windows; they repeat their last sweep and are not read again
    settled = np.zeros(centres.size, dtype=bool)
    sweeps = []
    for round_number in range(rounds):
        last_sweeps, sweeps = sweeps, []
        for k in range(centres.size):
            if settled[k]:
                sweeps.append(last_sweeps[k])
                continue
            count = first_levels if initial[k] else levels
            grid = np.linspace(centres[k] - half_widths[k], centres[k] + half_widths[k], count)
            sweeps.append(grid[middle] if narrowing[k] else grid)
        decided = decide(sweeps, f"round{round_number}")
        if len(decided) != centres.size:
            raise CharacterisationError(f"{len(decided)} decision rows for {centres.size} slicers")
        done = True
        for k, (sweep, decisions) in enumerate(zip(sweeps, decided)):
            decisions = np.asarray(decisions, dtype=int)
            if decisions.size != len(sweep):
                raise CharacterisationError(f"slicer {k}: {decisions.size} decisions for {len(sweep)} levels")
            if settled[k]:
                continue
            spacing = sweep[1] - sweep[0]
            if np.all(decisions == decisions[0]):
                decision = int(decisions[0])
                facing = sweep[0] if decision == 1 else sweep[-1]
                last, uniform[k] = uniform[k], (decision, facing)
                if last is not None and last[0] != decision:
                    ones_from = facing if decision == 1 else last[1]
                    zeros_to = facing if decision == 0 else last[1]
                    gap = abs(ones_from - zeros_to)
                    if spacing <= resolution and gap <= spacing:
                        found[k] = (ones_from + zeros_to) / 2
                        settled[k] = True
                        continue
                    centres[k], half_widths[k] = (ones_from + zeros_to) / 2, gap / 2 + spacing
                    narrowing[k] = done = False
                    initial[k] = False
                    continue
                centres[k] = sweep[0] - half_widths[k] if decision == 1 else sweep[-1] + half_widths[k]
                narrowing[k] = done = False
                continue
            uniform[k] = None
            try:
                found[k] = threshold_from_decisions(sweep, decisions)
            except CharacterisationError as error:
                raise CharacterisationError(f"slicer {k}: {error}") from None
            if spacing > resolution:
                centres[k], half_widths[k] = found[k], 1.5 * spacing
                narrowing[k], done = True, False
                initial[k] = False
        if done:
            return found
    raise CharacterisationError(f"the search did not reach {resolution * 1e3:g} mV in {rounds} rounds")


def search_thresholds(codes, decide):
    codes = [int(code) for code in codes]
    for code in codes:
        code_bits(code)
    result = {}
    for start in range(0, len(codes), SLICERS_PER_DECK):
        group = codes[start:start + SLICERS_PER_DECK]
        windows = np.array([coarse_window(code) for code in group])

        def decide_group(sweeps, name, group=group, start=start):
            if max(np.max(np.abs(levels)) for levels in sweeps) > INPUT_LIMIT + 1e-9:
                raise CharacterisationError(f"a threshold lies beyond +-{INPUT_LIMIT * 1e3:g} mV of input")
            return decide(group, sweeps, f"thresholds_{name}_{start}")
        try:
            found = narrowing_search(decide_group, windows.mean(axis=1), (windows[:, 1] - windows[:, 0]) / 2,
                                     SEARCH_LEVELS, SEARCH_KEPT, SEARCH_RESOLUTION, SEARCH_ROUNDS_MAX,
                                     first_levels=SEARCH_FIRST_LEVELS)
        except CharacterisationError as error:
            raise CharacterisationError(f"codes {group}: {error}") from None
        result.update(zip(group, found))
    return [result[code] for code in codes]


def thresholds(header, netlist, codes, folder, common_mode=COMMON_MODE):
    def decide(group, sweeps, name):
        return simulate_sweep(header, netlist, group, sweeps, folder, name, common_mode)
    return search_thresholds(codes, decide)


# SAMPLING DELAY

def transition_bracket(offsets, decisions):
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if offsets.size != decisions.size or np.any(np.diff(offsets) <= 0):
        raise CharacterisationError("step offsets must rise and match the decisions")
    if decisions[0] != 1 or decisions[-1] != 0:
        raise CharacterisationError("the sampling instant lies outside the searched window")
    if np.any(np.diff(decisions) > 0):
        raise CharacterisationError("decisions against step time are not monotonic")
    last_one = int(np.nonzero(decisions == 1)[0][-1])
    return offsets[last_one], offsets[last_one + 1]


def probe_offsets(low, high, first):
    if first:
        return np.linspace(low, high, PROBES_PER_PHASE)
    return np.linspace(low, high, PROBES_PER_PHASE + 2)[1:-1]


def delay_deck(header, netlist, rising_offsets, falling_offsets, table):
    lines = deck_head("* hs_clkbuf to hs_slicer sampling delay", header, netlist)
    lines += bias_lines(2 * PROBES_PER_PHASE)
    index = 0
    for clock, falling, offsets in (("ck", False, rising_offsets), ("ckb", True, falling_offsets)):
        for offset in offsets:
            when = edge_time(DELAY_WARM, falling) + offset
            points = step_points(-STEP_AMPLITUDE, STEP_AMPLITUDE, when)
            positive, negative = differential(points)
            lines += slicer_lines(index, 0, clock, positive, negative, demux=False)
            index += 1
    stop = edge_time(DELAY_WARM, True) + READ_AFTER_EDGE + READ_MARGIN
    vectors = ["v(vdda)"] + [f"v(q{k})" for k in range(index)]
    lines += control_lines(stop, vectors, table)
    return "\n".join(lines) + "\n"


def search_sampling_instants(decide):
    brackets = {False: SEARCH_START, True: SEARCH_START}
    for round_number in range(SEARCH_ROUNDS):
        offsets = {falling: probe_offsets(*brackets[falling], round_number == 0) for falling in (False, True)}
        decided = decide(offsets[False], offsets[True], f"sampling_delay_{round_number}")
        for falling, decisions in zip((False, True), decided):
            points = offsets[falling]
            decisions = list(decisions)
            if round_number:
                points = np.concatenate(([brackets[falling][0]], points, [brackets[falling][1]]))
                decisions = [1] + decisions + [0]
            brackets[falling] = transition_bracket(points, decisions)
    return {"ckout": float(np.mean(brackets[False])), "ckoutb": float(np.mean(brackets[True]))}


def sampling_delay(header, netlist, folder):
    def decide(rising_offsets, falling_offsets, name):
        run_ngspice(delay_deck(header, netlist, rising_offsets, falling_offsets, f"{name}.txt"), folder, name)
        table = read_table(Path(folder) / f"{name}.txt")
        time = column(table, "time")
        supply = supply_of(table)
        decided = []
        for phase, falling in enumerate((False, True)):
            read = edge_time(DELAY_WARM, falling) + READ_AFTER_EDGE
            decided.append([int(value_at(time, column(table, f"v(q{phase * PROBES_PER_PHASE + k})"), read) > supply / 2)
                            for k in range(PROBES_PER_PHASE)])
        return decided
    return search_sampling_instants(decide)


# RESOLVE TIME

def resolve_delays(time, clock, latch, supply, edges):
    delays = []
    for edge in edges:
        clock_rise = first_crossing_after(time, clock, supply / 2, edge - PERIOD / 4, rising=True)
        delays.append(first_crossing_after(time, latch, supply / 2, clock_rise) - clock_rise)
    delays = np.array(delays)
    if np.any(delays > PERIOD):
        raise CharacterisationError("the latch did not change within a clock period")
    return delays


def resolve_time(header, netlist, folder, overdrive=0.02, cycles=8, threshold=None, code=0,
                 common_mode=COMMON_MODE, name="resolve"):
    if threshold is None:
        threshold = thresholds(header, netlist, [code], folder, common_mode=common_mode)[0]
    levels = [threshold + (overdrive if j % 2 else -overdrive) for j in range(cycles)]
    lines = deck_head("* hs_slicer resolve time", header, netlist)
    lines += bias_lines(SLICERS_PER_BUFFER)
    positive, negative = differential(staircase(levels, WARM_CYCLES), common_mode)
    # the measured slicer shares its buffer with two more at the same code and input, as in the lane
    for index in range(SLICERS_PER_BUFFER):
        lines += slicer_lines(index, code, "ck", positive, negative)
    stop = edge_time(WARM_CYCLES + cycles) + 0.1e-9
    lines += control_lines(stop, ["v(vdda)", "v(ck)", "v(q0)"], f"{name}.txt")
    run_ngspice("\n".join(lines) + "\n", folder, name)
    table = read_table(Path(folder) / f"{name}.txt")
    edges = [edge_time(WARM_CYCLES + j) for j in range(1, cycles)]
    delays = resolve_delays(column(table, "time"), column(table, "v(ck)"), column(table, "v(q0)"),
                            supply_of(table), edges)
    return float(delays.max())
