#!/usr/bin/env python3
import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# One BLAS thread, as for ngspice
for _variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import capture  # noqa: E402
import clock_order  # noqa: E402
import eye  # noqa: E402
import lane_deck  # noqa: E402
import lane_run  # noqa: E402
import logic_tb  # noqa: E402
import placement as placing  # noqa: E402
import slicer_char  # noqa: E402
import spice  # noqa: E402
import superpose  # noqa: E402
import training  # noqa: E402
import waveform  # noqa: E402
from prbs import prbs7  # noqa: E402

UI = lane_deck.UI
SYMBOL = eye.UI_HALF_SPEED
STEP = lane_run.STEP
DATA_START = lane_deck.DATA_START
GROUPS = lane_run.GROUPS
# The fill keeps the full-speed run's 38 ns for the channel's tail, 24 symbols at 625 MBd.
FILL_SYMBOLS = 24
COUNTED_SYMBOLS = 128
RUN_SYMBOLS = 262
HALF_TIE = "rhalf half 0 1k"


class HalfSpeedError(RuntimeError):
    pass


# DECKS

def half_deck(deck):
    """A lane_run deck with HALF tied high in place of low."""
    if deck.count(HALF_TIE) != 1:
        raise HalfSpeedError("the lane deck has no single HALF tie to replace")
    return deck.replace(HALF_TIE, "rhalf half vdda 1k")


def slicer_common_mode(header, netlist, vdd, folder):
    """Common mode at the slicer inputs with HALF high, from the pulse deck's operating point."""
    deck = lane_deck.pulse_deck("front-end operating point, HALF high", header, netlist, vdd, [-1], 0,
                               half=True, op=True)
    log = spice.run(deck, folder, "op")
    found = dict(re.findall(r"(?im)^v\(xlane\.(fp|fn)\)\s*=\s*([-+0-9.eE]+)", log))
    if set(found) != {"fp", "fn"}:
        raise HalfSpeedError(f"operating point printed no slicer input levels ({folder})")
    return (float(found["fp"]) + float(found["fn"])) / 2


# CHARACTERISATION AND PLACEMENT

def characterise(header, netlist, vdd, folder):
    """Half-speed pulse, sampling delay and DAC scale at this corner, two decks side by side."""
    common = slicer_common_mode(header, netlist, vdd, folder / "op")
    with ThreadPoolExecutor(2) as pool:
        pulse_job = pool.submit(lane_run.model_pulse, header, netlist, vdd, folder / "pulse_half", True)
        delay_job = pool.submit(slicer_char.sampling_delay, header, netlist, folder / "delay")
        scale_job = pool.submit(lane_run.thresholds_at_corner, header, netlist, folder / "thresholds", common)
        h, start, base = pulse_job.result()
        found = delay_job.result()
        scale = scale_job.result()
    delay = {"a0": found["ckout"], "a1": found["ckoutb"], "b0": found["ckout"], "b1": found["ckoutb"]}
    figures = {"slicer_common_mode_v": common, "frontend_offset_mv": 1e3 * base,
               "pulse_main_mv": 1e3 * float(np.max(h)),
               "delay_even_ps": 1e12 * found["ckout"], "delay_odd_ps": 1e12 * found["ckoutb"],
               "step_mv": 1e3 * scale.step, "offset_mv": 1e3 * scale.offset}
    return h, start, delay, scale, figures


def group_instants(placement, delay):
    """Instants after the pulse start: A and B even at the placement's pair within the symbol,
    the odd groups one UI plus their skew later, on the other half of the same clock period."""
    instants = {"a0": placement.instant_a, "b0": placement.instant_b}
    instants["a1"] = instants["a0"] + delay["a1"] - delay["a0"]
    instants["b1"] = instants["b0"] + delay["b1"] - delay["b0"]
    return instants


def choose(h, start, delay, scale):
    """Phase pair and codes from the model at 625 MBd; the odd groups take their phase's codes."""
    placement = placing.place(h, STEP, SYMBOL)
    instants = group_instants(placement, delay)
    codes, clipped = [], 0
    for k in range(12):
        code, was_clipped = scale.code(placement.thresholds["a" if k < 6 else "b"][k % 3])
        codes.append(code)
        clipped += was_clipped
    absolute = {g: start + t for g, t in instants.items()}
    record = {"instants_ps": {g: 1e12 * t for g, t in absolute.items()}, "codes": codes,
              "thresholds_mv": {phase: [1e3 * v for v in placement.thresholds[phase]] for phase in "ab"},
              "log10_ber": placement.log10_ber}
    figures = {"log10_ber_model": placement.log10_ber, "codes_clipped": clipped,
               "phase_offset_ps": 1e12 * (placement.instant_b - placement.instant_a)}
    return absolute, record, figures


# TRAINING ON THE HALF-SPEED MODEL

def train(corner, folder, order=(0, 0, 0, 0), seed=1):
    """Calibrate and train the RTL with HALF set, in closed loop on the half-speed lane model."""
    order = [int(bit) for bit in order]
    if len(order) != 4 or order[0]:
        raise HalfSpeedError(f"order {order} is not four bits with group 0 plain")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = logic_tb.build_verilator(folder)
    slicers = training.transfer(corner, np.zeros(12))
    bits, values, slopes = training.half_pattern_samples(corner)
    lane = folder / "lane.txt"
    training.write_lane(lane, bits, values, slopes, slicers, training.noise_split(corner))
    swapped = sum(bit << g for g, bit in enumerate(order))
    text = logic_tb.simulate(binary, [f"+lane={lane}", "+run=train", "+name=train", "+half", f"+order={swapped:x}",
                                   f"+seed={int(seed)}", f"+words={logic_tb.WORDS}",
                                   f"+trace={folder / 'trace.txt'}"], folder / "train.log")
    found, failed = logic_tb.parse(text, ("failures", "train.data_errors", "train.data_bits"))
    trained = logic_tb.training_figures(found, "train")
    thresholds = training.realised(slicers, trained["codes"])
    return {"codes": trained["codes"], "trims": trained["trims"], "order": trained["order"],
            "tables": trained["tables"].tolist(), "flags": trained["flags"], "thresholds_v": thresholds.tolist(),
            "log10_ber": training.half_log10_ber(corner, thresholds, trained["tables"]),
            "data_errors": int(found["train.data_errors"]), "data_bits": int(found["train.data_bits"]),
            "failures": failed}


# CAPTURE AND PLAYBACK

def logic_view(even, odd, group, order):
    """Bits of a group's middle slicer by cycle as the logic takes them, [QE side, QO side]."""
    view = capture.logic_view(even, odd, group, order)
    return [view[ui] for ui in sorted(view)]


def agreement(view, symbols, start):
    """Share of agreeing bits when the two bits of cycle c are symbols start + 2c and start + 2c + 1."""
    matched, total = 0, 0
    for half, received in enumerate(view):
        index = start + 2 * np.arange(len(received)) + half
        valid = (index >= 8) & (index < len(symbols))
        matched += int(np.sum(received[valid] == symbols[index[valid]]))
        total += int(np.sum(valid))
    if total < 32:
        raise HalfSpeedError(f"only {total} received bits overlap the sent symbols at latency {start}")
    return matched / total


def align(even, odd, symbols, estimate, window=8):
    """Latency in symbols from A even and the order bit of B even; the odd groups stay plain, as
    the logic leaves them at half speed. Returns (start, order, agreements of a0 and b0)."""
    symbols = np.asarray(symbols)
    span = [start for start in range(estimate - window, estimate + window + 1)
            if start + 2 * len(even) > 8 + 32 and start < len(symbols) - 32]
    if not span:
        raise HalfSpeedError(f"no latency near {estimate} overlaps the sent symbols")
    reference = logic_view(even, odd, 0, 0)
    scores = [agreement(reference, symbols, start) for start in span]
    start = span[int(np.argmax(scores))]
    plain = agreement(logic_view(even, odd, 2, 0), symbols, start)
    swapped = agreement(logic_view(even, odd, 2, 1), symbols, start)
    return start, int(swapped > plain) << 2, [max(scores), max(plain, swapped)]


def first_counted_word(start, fill):
    """First whole word whose symbols all come after the fill, word w being cycles 8w to 8w + 7."""
    return max(0, int(np.ceil((fill - start) / 16)))


def run_playback(folder, cycles, tables, order, first_word):
    """Play the captured cycles into the logic with HALF set, in Icarus."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    capture.write_cycles(folder / "cycles.txt", cycles)
    capture.write_tables(folder / "llr.hex", tables)
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "tb" / "hs_playback.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "playback.vvp"), "-s", "hs_playback", *sources],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(folder / "playback.vvp"), f"+cycles={folder / 'cycles.txt'}",
                           f"+llr={folder / 'llr.hex'}", f"+order={order:x}", f"+count_from={first_word}", "+half"],
                          capture_output=True, text=True)
    (folder / "playback.log").write_text(done.stdout + done.stderr)
    figures = {name: int(value) for name, value in capture.FIGURE.findall(done.stdout)}
    if done.returncode != 0 or set(figures) != {"prbs_errors", "prbs_bits", "words"}:
        raise HalfSpeedError(f"playback failed (exit {done.returncode}): {done.stdout[-400:]}{done.stderr[-400:]}")
    return figures


# SAMPLING MARGIN

def margins(time, differential, symbols, h, start, instants, counted):
    """Sampling margin of the counted symbols at A and B even, transistors and model, V."""
    superposed = superpose.superpose(symbols, h, STEP, SYMBOL, 0)
    measured, model = [], []
    for group in ("a0", "b0"):
        times = DATA_START + counted * SYMBOL + instants[group]
        measured.append(np.interp(times, time, differential))
        model.append(superpose.sample(superposed, times - DATA_START - start, STEP))
    return (superpose.sampling_margin(measured, symbols[counted], symbols[counted - 1]),
            superpose.sampling_margin(model, symbols[counted], symbols[counted - 1]))


# WHOLE LANE

def run_lane(header, netlist, vdd, folder, h, start, instants, plan, trained, clock_path):
    """The transistor lane at 625 MBd with HALF high, PRBS7 symbols of two UIs, the logic's codes."""
    symbols = prbs7(RUN_SYMBOLS)
    levels = np.repeat(2 * symbols.astype(int) - 1, 2)
    stop = DATA_START + 2 * RUN_SYMBOLS * UI
    saves = ["v(xlane.fp)", "v(xlane.fn)", "v(ckl)"] + [f"v(q{i})" for i in range(24)]
    deck = half_deck(lane_deck.lane_deck("lane at 625 MBd, PRBS7 through the channel", header, netlist, vdd,
                                         levels, 0, trained["codes"], plan, stop, saves))
    spice.run(deck, folder / "lane", "lane")
    names = ["fp", "fn", "ckl"] + [f"q{i}" for i in range(24)]
    time, waves = waveform.read_wrdata(folder / "lane" / "result.txt", names)
    outputs = np.array([waves[f"q{i}"] for i in range(24)])

    # capture at the logic's edges
    rising = waveform.crossings(time, waves["ckl"], vdd / 2, "rising") + lane_run.TREE_DELAY
    falling = waveform.crossings(time, waves["ckl"], vdd / 2, "falling") + lane_run.TREE_DELAY
    cycles = capture.cycles(time, outputs, rising, falling, vdd)
    figures = {"undecided_samples": cycles.undecided}

    # latency and order against the sent symbols, then the logic
    # The first even capture takes A-even's QE about 2.6 ns after it was decided, as at full speed.
    estimate = int(round((cycles.first_even - 2.6e-9 - DATA_START - instants["a0"]) / SYMBOL))
    latency, order, agreements = align(cycles.even, cycles.odd, symbols, estimate)
    figures["order_bits_logic"] = trained["order"]
    figures["order_bits_capture"] = order
    figures["agreement_a0"], figures["agreement_b0"] = agreements
    # The logic leaves the odd groups plain at half speed, so their windows are taken at the
    # edges that the clock path's order bits give.
    setup, hold = capture.windows(time, outputs, rising, falling, (clock_path & 0b1010) | trained["order"], vdd)
    figures["capture_setup_ps"], figures["capture_hold_ps"] = 1e12 * setup, 1e12 * hold
    first_word = first_counted_word(latency, FILL_SYMBOLS)
    figures.update(run_playback(folder / "playback", cycles, np.asarray(trained["tables"]), trained["order"],
                                first_word))

    counted = np.arange(FILL_SYMBOLS, FILL_SYMBOLS + COUNTED_SYMBOLS)
    measured, model = margins(time, waves["fp"] - waves["fn"], symbols, h, start, instants, counted)
    figures["margin_mv"] = 1e3 * measured
    figures["margin_model_mv"] = 1e3 * model
    figures["margin_error_pct"] = superpose.margin_error_pct(model, measured)
    return figures


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for needed in (header, netlist, lane_deck.LANE, lane_deck.CHANNEL):
        if not Path(needed).is_file():
            raise SystemExit(f"missing {needed}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "lane_half")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner_vdd(header)

    h, start, delay, scale, figures = characterise(header, netlist, vdd, folder)
    instants, record, chosen = choose(h, start, delay, scale)
    figures.update(chosen)
    (folder / "placement.json").write_text(json.dumps(record, indent=1))

    # the logic trains on the model with the same clock offset as the lane
    plan = lane_run.clock_plan(instants, delay, DATA_START + start + lane_deck.PULSE_LEAD_UI * UI)
    order = clock_order.measure(header, netlist, vdd, folder / "order", plan["b"] - plan["a"])
    corner = training.corner_from(h, STEP, UI, start, instants, scale, os.environ.get("SIGNOFF_CORNER", "unknown"))
    trained = train(corner, folder / "training", order=[(order >> g) & 1 for g in range(4)])
    (folder / "trained.json").write_text(json.dumps({key: trained[key] for key in
                                                     ("codes", "trims", "order", "tables", "thresholds_v",
                                                      "log10_ber")}, indent=1))
    figures["order_bits_clock_path"] = order
    figures["log10_ber_logic"] = trained["log10_ber"]
    figures["training_data_errors"] = trained["data_errors"]
    figures["training_data_bits"] = trained["data_bits"]
    figures["training_failures"] = len(trained["failures"])
    for k in (0, 1, 2, 6, 7, 8):
        name = GROUPS[k // 3]
        figures[f"code_logic_{name}_{k % 3}"] = trained["codes"][k]
        figures[f"threshold_logic_{name}_{k % 3}_mv"] = 1e3 * trained["thresholds_v"][k]
        figures[f"threshold_model_{name}_{k % 3}_mv"] = record["thresholds_mv"][name[0]][k % 3]
    if trained["failures"] or trained["data_errors"]:
        for name, value in figures.items():
            print(f"{name} = {float(value):.6g}")
        raise SystemExit(f"training at half speed failed: {trained['failures']}, "
                         f"{trained['data_errors']} data errors")

    figures.update(run_lane(header, netlist, vdd, folder, h, start, instants, plan, trained, order))
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures["bench_cpu_s"] = sum(usage.ru_utime + usage.ru_stime for usage in used)
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    main()
