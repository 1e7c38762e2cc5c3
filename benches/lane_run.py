#!/usr/bin/env python3
import json
import os
import re
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

# One BLAS thread, as for ngspice: the model's products otherwise take every core of a shared machine
for _variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import capture  # noqa: E402
import clock_order  # noqa: E402
import detector  # noqa: E402
from lane_deck import (CHANNEL, DATA_START, LANE, PULSE_LEAD_UI, PULSE_LINE_CUT_UI, PULSE_SPAN_UI,  # noqa: E402
                       UI, lane_deck, pulse_deck, short_channel)
import noise  # noqa: E402
import placement as placing  # noqa: E402
import samples  # noqa: E402
import slicer_char  # noqa: E402
import spice  # noqa: E402
import superpose  # noqa: E402
# the mismatch bench's reference steps: the typical one as the first centre of a nominal run's search,
# and a sample's threshold errors against its own corner's nominal step
from mismatch import STEP_REFERENCE as REFERENCE_STEP, reference_step  # noqa: E402
import training  # noqa: E402
import wake  # noqa: E402
import waveform  # noqa: E402
from codes import ThresholdScale  # noqa: E402
from eye import SIGMA_JITTER, SIGMA_NOISE, UI_HALF_SPEED  # noqa: E402
from noise_split import NoiseSplit  # noqa: E402
from prbs import prbs7  # noqa: E402

STEP = 5e-12              # grid of the pulse response and the model's waveforms
TREE_DELAY = 150e-12      # estimated CKL tree delay to the capture flops
FILL_UI = 48
COUNTED_UI = 128
RUN_UI = 340
CLOCK_START_UI = 32
CHAR_CODES = (-32, 0, 31)
GROUPS = ("a0", "a1", "b0", "b1")


# CHARACTERISATION

def slicer_common_mode(header, netlist, vdd, folder):
    """Common mode at the slicer inputs, from the operating point with EN high of the pulse deck,
    whose front end and slicers are wired as in the lane and whose clocks are stopped as in the
    lane's own operating point."""
    deck = pulse_deck("front-end operating point", header, netlist, vdd, [-1], 0, op=True)
    log = spice.run(deck, folder, "op")
    found = dict(re.findall(r"(?im)^v\(xlane\.(fp|fn)\)\s*=\s*([-+0-9.eE]+)", log))
    if set(found) != {"fp", "fn"}:
        raise RuntimeError(f"operating point of the lane printed no slicer input levels ({folder})")
    return (float(found["fp"]) + float(found["fn"])) / 2


def pulse_response(header, netlist, vdd, folder):
    """h at the slicer inputs for a lone +1 symbol in a -1 stream, with the slicer clocks stopped.

    The deck starts awake and with PULSE_LINE_CUT_UI left out of the line, which is added back to
    the start of h. Woken 2 ns into the deck, the front end's gain was still 2% low when a pulse
    through the shortened line arrived, and the full line only delays a settled, quiet input."""
    launch_index = 10
    symbols = -np.ones(launch_index + 150 - PULSE_LINE_CUT_UI + PULSE_SPAN_UI, dtype=int)
    symbols[launch_index] = 1
    stop = DATA_START + len(symbols) * UI
    deck = pulse_deck("pulse response through the channel", header, netlist, vdd, symbols, stop,
                      channel=short_channel(folder), awake=True)
    spice.run(deck, folder, "pulse")
    time, waves = waveform.read_wrdata(Path(folder) / "result.txt", ["fp", "fn"])
    h, start, base = extract_pulse(time, waves["fp"] - waves["fn"], DATA_START + launch_index * UI, stop - UI)
    return h, start + PULSE_LINE_CUT_UI * UI, base


def extract_pulse(time, differential, launch, end):
    """h = (y - y_settled) / 2 from launch on, where y answers a lone +1 in a settled -1 stream.
    The -1 stream's level is read at the launch, long before the pulse arrives through the line;
    h is kept from PULSE_LEAD_UI before its first arrival (2% of its peak) for
    PULSE_LEAD_UI + PULSE_SPAN_UI. Returns (h, start of h after the launch, settled level)."""
    base = float(np.interp(launch, time, differential))
    _, y = waveform.resample(time, differential, STEP, launch, end)
    h = (y - base) / 2
    peak = np.max(np.abs(h))
    if not np.isfinite(peak) or peak == 0:
        raise ValueError("no pulse in the response")
    first = int(np.argmax(np.abs(h) > 0.02 * peak))
    begin = max(0, first - int(round(PULSE_LEAD_UI * UI / STEP)))
    end_index = begin + int(round((PULSE_LEAD_UI + PULSE_SPAN_UI) * UI / STEP))
    if end_index > len(h):
        raise ValueError("the response ends before the pulse's span")
    return h[begin:end_index], begin * STEP, base


def thresholds_at_corner(header, netlist, folder, common):
    """Step and offset at the fan-out's own output level, since the step moves with common mode."""
    codes = np.array(CHAR_CODES)
    values = np.asarray(slicer_char.thresholds(header, netlist, codes, folder, common_mode=common))
    return ThresholdScale(codes, values)


def clock_plan(instants, delay, arrival):
    """First rising edge of each bench clock. Even groups evaluate on the rising edge, so the
    edge for bit k (k even) sits at its launch plus the group's instant less the pin delay.
    The clocks start CLOCK_START_UI after the first arrival, which leaves the divider release
    and the checker's seed word ahead of the first counted bit."""
    plan = {}
    for phase in "ab":
        first = DATA_START + instants[phase + "0"] - delay[phase + "0"]
        cycles = np.ceil((arrival + CLOCK_START_UI * UI - first) / (2 * UI))
        plan[phase] = first + cycles * 2 * UI
    return plan


SETTLED_WINDOW_UI = (20, 10)   # before the peak, where the settled level is read


def settled_pulse(time, differential, launch, end):
    """h = (y - y_settled) / 2 like extract_pulse, with the settled level read just ahead of the
    pulse's arrival. In a deck that wakes the lane, the front-end offset takes tens of
    nanoseconds to settle with mismatch, so the level at the launch is not yet the offset."""
    grid, y = waveform.resample(time, differential, STEP, launch, end)
    peak = int(np.argmax(np.abs(y - np.median(y))))
    first, last = (peak - int(round(ui * UI / STEP)) for ui in SETTLED_WINDOW_UI)
    if first < 0:
        raise ValueError("the pulse arrives too early to read the settled level ahead of it")
    base = float(np.median(y[first:last]))
    h = (y - base) / 2
    arrival = first + int(np.argmax(np.abs(h[first:]) > 0.02 * np.max(np.abs(h))))
    begin = max(0, arrival - int(round(PULSE_LEAD_UI * UI / STEP)))
    end_index = begin + int(round((PULSE_LEAD_UI + PULSE_SPAN_UI) * UI / STEP))
    if end_index > len(h):
        raise ValueError("the response ends before the pulse's span")
    return h[begin:end_index], begin * STEP, base


def model_pulse(header, netlist, vdd, folder, half=False):
    """h at the slicer inputs for a lone +1 symbol in a -1 stream, clocks stopped; at 625 MBd
    with HALF high, a symbol is two 1.25 GBd bits. The deck is pulse_response's, awake and on
    the shortened line."""
    launch_index = 10
    symbols = -np.ones(launch_index + 150 - PULSE_LINE_CUT_UI + PULSE_SPAN_UI, dtype=int)
    symbols[launch_index:launch_index + (2 if half else 1)] = 1
    stop = DATA_START + len(symbols) * UI
    deck = pulse_deck("pulse response through the channel", header, netlist, vdd, symbols, stop, half,
                      channel=short_channel(folder), awake=True)
    spice.run(deck, folder, "pulse_half" if half else "pulse")
    time, waves = waveform.read_wrdata(Path(folder) / "result.txt", ["fp", "fn"])
    h, start, base = settled_pulse(time, waves["fp"] - waves["fn"], DATA_START + launch_index * UI, stop - UI)
    return h, start + PULSE_LINE_CUT_UI * UI, base


def nominal_header(header, folder):
    """The sample's header without its mismatch sections, for the sampling-delay search.

    That search steps code-0 slicers by +-50 mV and reads each probe from a different slicer, so a
    sample's offsets can make its decisions non-monotonic. At a mismatch sample it runs on the
    corner's nominal devices, and the clock path's mismatch is left out of the even-odd skew."""
    text = Path(header).read_text()
    nominal, count = re.subn(r"(?im)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text)
    if count == 0:
        raise RuntimeError(f"{header} holds no mismatch sections")
    path = Path(folder) / "header_nominal.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(nominal)
    return path


def corner_temperature(header):
    found = re.findall(r"(?im)^\.temp\s+([-+0-9.eE]+)", Path(header).read_text())
    if len(found) != 1:
        raise RuntimeError(f"{header}: expected one '.temp' line, found {len(found)}")
    return float(found[0])


def characterise(header, netlist, vdd, folder, kind="lane", seeded=False):
    """Everything the model needs at this corner, measured on transistors. Bench model adds the
    half-speed pulse, the noise runs and the twelve slicers' transfers of its mismatch sample."""
    figures = {}
    extra = {}
    common = slicer_common_mode(header, netlist, vdd, folder / "op")

    # independent runs go two side by side, one ngspice thread each
    with ThreadPoolExecutor(2) as pool:
        if kind == "model":
            count = samples.SLICERS if seeded else 1
            transfer_job = pool.submit(samples.slicer_transfers, header, netlist, folder / "transfers", common,
                                       sample_reference_step() if seeded else REFERENCE_STEP, count)
        if kind == "model":
            pulse_job = pool.submit(model_pulse, header, netlist, vdd, folder / "pulse")
            half_job = pool.submit(model_pulse, header, netlist, vdd, folder / "pulse_half", True)
        else:
            pulse_job = pool.submit(pulse_response, header, netlist, vdd, folder / "pulse")
        delay_header = nominal_header(header, folder / "delay") if kind == "model" and seeded else header
        delay_job = pool.submit(slicer_char.sampling_delay, delay_header, netlist, folder / "delay")
        if kind == "model":
            operating = lane_deck("lane noise", header, netlist, vdd, [-1], -1, [0] * 12, {"a": None, "b": None},
                                  0, ["v(xlane.fp)", "v(xlane.fn)"], op=True)
            frontend_job = pool.submit(noise.frontend_noise, operating, folder / "noise_frontend")
            slicer_job = pool.submit(noise.slicer_noise, header, netlist, common, 273.15 + corner_temperature(header),
                                     folder / "noise_slicer")
        else:
            scale_job = pool.submit(thresholds_at_corner, header, netlist, folder / "thresholds", common)
        h, start, base = pulse_job.result()
        found = delay_job.result()
        if kind == "model":
            transfers = transfer_job.result()
            scale = ThresholdScale(np.array(samples.CODES), transfers.mean(axis=0))
            extra["transfers"] = transfers
            extra["half"] = half_job.result()
            extra["frontend_noise"] = frontend_job.result()
            extra["slicer_noise"] = slicer_job.result()
        else:
            scale = scale_job.result()
    figures.update(pulse_figures(h, base))
    figures["slicer_common_mode_v"] = common
    extra["residual"] = base

    delay = {"a0": found["ckout"], "a1": found["ckoutb"], "b0": found["ckout"], "b1": found["ckoutb"]}
    figures["delay_even_ps"] = 1e12 * found["ckout"]
    figures["delay_odd_ps"] = 1e12 * found["ckoutb"]

    figures["step_mv"] = 1e3 * scale.step
    figures["offset_mv"] = 1e3 * scale.offset
    if kind == "model":
        return h, start, delay, scale, figures, extra
    return h, start, delay, scale, figures


def pulse_figures(h, base):
    peak = int(np.argmax(h))
    return {"pulse_main_mv": 1e3 * h[peak],
            "pulse_h1_mv": 1e3 * np.interp((peak * STEP) + UI, STEP * np.arange(len(h)), h),
            "frontend_offset_mv": 1e3 * base}


def saved_names():
    """Columns of the whole-lane transient's result, in the order of its saves."""
    return ["fp", "fn", "ckl", "en"] + [f"q{i}" for i in range(24)] + wake.auxiliary_nets(12)


def sample_reference_step():
    """The nominal step of this run's corner (bench mismatch's reference for it), so that a mismatch
    sample's threshold errors hold only what the sample adds to its corner's scale. A corner without
    a measured reference fails."""
    return reference_step(os.environ.get("SIGNOFF_CORNER"))


def nominal_model(header, netlist, vdd, folder):
    """Bench model without a mismatch sample: the corner's pulse and the six-slicer placement on it."""
    h, start, base = model_pulse(header, netlist, vdd, folder / "pulse")
    figures = pulse_figures(h, base)
    placement = placing.place(h, STEP, UI)
    figures["log10_ber_model"] = placement.log10_ber
    figures["phase_offset_ps"] = 1e12 * (placement.instant_b - placement.instant_a)
    record = {"pulse_v": h.tolist(), "pulse_start_s": start, "dt_s": STEP, "ui_s": UI,
              "instants_ps": [1e12 * (start + t) for t in placement.instants],
              "thresholds_mv": {phase: [1e3 * v for v in placement.thresholds[phase]] for phase in "ab"}}
    (folder / "model_nominal.json").write_text(json.dumps(record, indent=1))
    return figures


def model_rows(h, delay, extra, figures):
    """Noise split, placements and the error-rate rows of bench model."""
    frontend_rms, lags, correlation = extra["frontend_noise"]
    slicer = extra["slicer_noise"]
    measured = NoiseSplit(frontend_rms, 1e-3 * slicer["noise_slicer_measured_mv"], SIGMA_JITTER, lags, correlation)
    split = measured.scaled(SIGMA_NOISE)
    figures.update(slicer)
    figures["noise_frontend_measured_mv"] = 1e3 * frontend_rms
    figures["noise_frontend_mv"] = 1e3 * split.frontend
    figures["noise_slicer_mv"] = 1e3 * split.slicer
    figures["noise_total_mv"] = 1e3 * split.total
    figures["jitter_ps"] = 1e12 * split.jitter

    six = placing.place(h, STEP, UI, noise=split)
    figures["noise_correlation"] = split.rho(six.instant_b - six.instant_a)
    four = placing.place(h, STEP, UI, counts=(2, 2), noise=split)
    h_half = extra["half"][0]
    half = placing.place(h_half, STEP, UI_HALF_SPEED, noise=split)
    model = samples.SampleModel(h, STEP, UI, delay["a1"] - delay["a0"], extra["transfers"], extra["residual"], split,
                                sample_reference_step(), h_half, UI_HALF_SPEED)
    figures.update(samples.error_rate_rows(model, six, four, half))
    figures.update(comparison_rows(model, six, four))
    return six, model


def clipped_flash(model):
    """The flash spread over its whole noiseless reach, with the thresholds beyond the DAC's range
    on its limits, as model.flash gives the flash spread within the range."""
    instant = placing.flash_instant(model.h, model.step, model.ui)
    thresholds = placing.flash_thresholds(model.h, model.step, instant, model.ui, clipped=True)
    codes = samples.codes_for(thresholds, model.reference_step)
    errors = model.errors([k % samples.SLICERS for k in range(len(codes))], codes)
    nominal = [np.array(codes) * model.reference_step]
    return [(np.array([instant + shift]), nominal, errors) for shift in (0.0, model.skew)]


def comparison_rows(model, six, four):
    """Figures printed beside the error-rate rows: the clipped flash, the joint-count detector's
    bound, the summed detector with unquantised tables, and the margins with all noise in the
    front end. Each takes the worse of the even and odd slicer sets."""
    noise = model.noise
    pairs = {"six": model.pairs(six, 3), "four": model.pairs(four, 2), "flash": model.flash(noise),
             "flash_clipped": clipped_flash(model)}

    def summed(name, quantised=True):
        return lambda split: max(placing.estimated_ber(model.h, model.step, instants, nominal, errors, model.ui,
                                                       split, quantised=quantised)
                                 for instants, nominal, errors in pairs[name])

    def bound(name):
        return lambda split: max(placing.estimated_bound(model.h, model.step, instants, nominal, errors, model.ui,
                                                         split)
                                 for instants, nominal, errors in pairs[name])

    figures = {"log10_ber_flash_clipped": summed("flash_clipped")(noise),
               "noise_margin_flash_clipped_mv": 1e3 * placing.noise_margin(summed("flash_clipped"), noise),
               "noise_margin_six_unquantised_mv": 1e3 * placing.noise_margin(summed("six", False), noise)}
    for name in ("six", "four"):
        figures[f"log10_bound_{name}"] = bound(name)(noise)
        figures[f"noise_margin_bound_{name}_mv"] = 1e3 * placing.noise_margin(bound(name), noise)
    front = noise.in_front_end()
    for name in ("six", "four", "flash"):
        figures[f"noise_margin_{name}_front_end_mv"] = 1e3 * placing.noise_margin(summed(name), front)
    return figures


def choose(h, start, delay, scale, placement=None):
    """Phases, codes and tables from the model, with the odd groups at their own skewed instants."""
    if placement is None:
        placement = placing.place(h, STEP, UI)
    instants = {"a0": placement.instant_a, "b0": placement.instant_b}
    instants["a1"] = instants["a0"] + delay["a1"] - delay["a0"]
    instants["b1"] = instants["b0"] + delay["b1"] - delay["b0"]

    codes, clipped = [], 0
    for k in range(12):
        wanted = placement.thresholds["a" if k < 6 else "b"][k % 3]
        code, was_clipped = scale.code(wanted)
        codes.append(code)
        clipped += was_clipped
    realised = {g: [float(scale.threshold(codes[3 * i + level])) for level in range(3)]
                for i, g in enumerate(GROUPS)}
    tables, _ = detector.group_tables(h, STEP, UI, instants, realised)
    absolute = {g: start + t for g, t in instants.items()}
    figures = {"log10_ber_model": placement.log10_ber, "codes_clipped": clipped,
               "phase_offset_ps": 1e12 * (instants["b0"] - instants["a0"])}
    record = {"instants_ps": {g: 1e12 * t for g, t in absolute.items()}, "codes": codes,
              "thresholds_mv": {g: [1e3 * v for v in realised[g]] for g in GROUPS},
              "tables": np.asarray(tables).tolist()}
    return absolute, codes, tables, record, figures


def first_counted_edges(instants, delay):
    """The bench clock edge at which each slicer starts to decide the first counted bit of its
    parity, its sampling instant less its group's sampling delay."""
    return [DATA_START + (FILL_UI + int(group.endswith("1"))) * UI + instants[group] - delay[group]
            for group in GROUPS for _ in range(3)]


def threshold_settle(time, waves, trained, codes, sensitivity, sampled, period=2 * UI):
    """Distance of every slicer's input-referred threshold from its trained value over the clock
    period that ends at its instant in `sampled`, worked out as bench wake does: the DAC error in
    codes times the step bound, plus the sensitivity at the slicer's code times its auxiliary
    common-mode gap error, in magnitude. `trained` holds the nets' values at the operating point
    with EN high and the codes applied.

    Each part is averaged over the period. The twelve slicers kick the shared inputs and their
    own gates by several millivolts within every period, as they did when the thresholds were
    characterised, and the mean leaves only the drift that a wake would leave. The worst value
    at the instants themselves is given as well."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) != 12 or len(sampled) != 12:
        raise wake.WakeError("need a code and an instant for each of the twelve slicers")
    names = [*wake.INPUT_NETS, *wake.auxiliary_nets(12)]
    missing = [name for name in names if name not in waves or name not in trained]
    if missing:
        raise wake.WakeError(f"no waveform or trained value of {missing[0]}")
    time = np.asarray(time, dtype=float)
    if not all(time[0] <= t - period and t <= time[-1] for t in sampled):
        raise wake.WakeError("a sampling instant lies outside the run")

    settled = np.array([wake.dac_output(trained, k) for k in range(12)])
    volts_per_code = wake.dac_volts_per_code(codes, settled)
    slopes = np.interp(codes, wake.SENSITIVITY_CODES, np.asarray(sensitivity, dtype=float))
    errors, dacs, gaps, edges = [], [], [], []
    for k, instant in enumerate(sampled):
        dac = wake.input_referred_mv(wake.dac_output(waves, k), settled[k], volts_per_code)
        gap = 1e3 * (wake.common_mode_gap(waves, k) - wake.common_mode_gap(trained, k))
        grid = instant - period + (np.arange(128) + 0.5) * period / 128
        dacs.append(abs(float(np.mean(np.interp(grid, time, dac)))))
        gaps.append(abs(float(np.mean(np.interp(grid, time, gap)))))
        errors.append(dacs[-1] + abs(slopes[k]) * gaps[-1])
        edges.append(float(np.interp(instant, time, np.abs(dac) + abs(slopes[k]) * np.abs(gap))))
    worst = int(np.argmax(errors))
    return {"threshold_settle_mv": errors[worst], "threshold_settle_slicer": worst,
            "threshold_settle_dac_mv": max(dacs), "threshold_settle_aux_cm_mv": max(gaps),
            "threshold_settle_edge_mv": max(edges)}


def run_lane(header, netlist, vdd, folder, h, start, instants, delay, plan, codes, tables, order, common_mode):
    """The whole transistor lane with PRBS7 from a balanced idle, on the logic's codes, tables and
    order bits, sampled at the logic's edges. It starts from the operating point with EN high and
    the codes applied, the trained state, so every threshold is settled before the first bit."""
    bits = prbs7(RUN_UI)
    symbols = 2 * bits.astype(int) - 1
    stop = DATA_START + RUN_UI * UI
    auxiliary = wake.auxiliary_nets(12)
    saves = ["v(xlane.fp)", "v(xlane.fn)", "v(ckl)", "v(en)"] + [f"v(q{i})" for i in range(24)] + auxiliary
    deck = lane_deck("lane, PRBS7 through the channel", header, netlist, vdd, symbols, 0, codes, plan,
                     stop, saves, awake=True)

    # the sensitivity decks run beside the lane, one ngspice thread each
    with ThreadPoolExecutor(1) as pool:
        sensitivity_job = pool.submit(wake.aux_sensitivity, header, netlist, common_mode, folder / "sensitivity")
        spice.run(deck, folder / "lane", "lane")
        sensitivity = sensitivity_job.result()
    time, waves = waveform.read_wrdata(folder / "lane" / "result.txt", saved_names())
    outputs = np.array([waves[f"q{i}"] for i in range(24)])
    if not waves["en"][0] > vdd / 2:
        raise RuntimeError("the lane transient does not start with EN high")

    # capture at the logic's edges
    rising = waveform.crossings(time, waves["ckl"], vdd / 2, "rising") + TREE_DELAY
    falling = waveform.crossings(time, waves["ckl"], vdd / 2, "falling") + TREE_DELAY
    cycles = capture.cycles(time, outputs, rising, falling, vdd)
    figures = {"undecided_samples": cycles.undecided}

    # order bits and latency against the sent pattern, then the logic
    # A-even's QE at the first even capture was decided about 2.6 ns earlier: two half-rate
    # periods of demux and divider, plus their delays
    estimate = int(round((cycles.first_even - 2.6e-9 - DATA_START - instants["a0"]) / UI))
    # the logic's order bits come from its training; the capture's own search only checks them
    alignment = capture.align(cycles.even, cycles.odd, bits, estimate)
    figures["order_bits_logic"] = order
    figures["order_bits_capture"] = alignment.order
    setup, hold = capture.windows(time, outputs, rising, falling, order, vdd)
    figures["capture_setup_ps"], figures["capture_hold_ps"] = 1e12 * setup, 1e12 * hold
    # BSEL low or another release can start a divider in its other phase, which the order bit undoes
    setup, hold = capture.windows_other_order(time, outputs, rising, falling, order, vdd, 2 * UI)
    figures["capture_setup_other_order_ps"], figures["capture_hold_other_order_ps"] = 1e12 * setup, 1e12 * hold
    figures["middle_agreement_min"] = min(alignment.agreements)
    first_word = capture.first_counted_word(alignment, FILL_UI)
    figures.update(capture.run_playback(folder / "playback", cycles, tables, order, first_word, ROOT))

    # sampling margin on the counted bits, transistors against the model
    counted = np.arange(FILL_UI, FILL_UI + COUNTED_UI)
    superposed = superpose.superpose(bits, h, STEP, UI, 0)
    measured, model = [], []
    for phase in "ab":
        group = np.where(counted % 2 == 0, instants[phase + "0"], instants[phase + "1"])
        times = DATA_START + counted * UI + group
        measured.append(np.interp(times, time, waves["fp"] - waves["fn"]))
        model.append(superpose.sample(superposed, times - DATA_START - start, STEP))
    margin_measured = superpose.sampling_margin(measured, bits[counted], bits[counted - 1])
    margin_model = superpose.sampling_margin(model, bits[counted], bits[counted - 1])
    figures["margin_mv"] = 1e3 * margin_measured
    figures["margin_model_mv"] = 1e3 * margin_model
    figures["margin_error_pct"] = superpose.margin_error_pct(margin_model, margin_measured)

    # thresholds at the first counted bit against the operating point, the transient's first point
    nets = {"v(xlane.fp)": waves["fp"], "v(xlane.fn)": waves["fn"], **{name: waves[name] for name in auxiliary}}
    trained = {name: value[0] for name, value in nets.items()}
    figures.update(threshold_settle(time, nets, trained, codes, sensitivity, first_counted_edges(instants, delay)))
    for code, slope in zip(wake.SENSITIVITY_CODES, sensitivity):
        figures[f"aux_sensitivity_{'low' if code < 0 else 'high'}"] = slope
    return figures


def train_logic(header, netlist, vdd, folder, h, start, instants, scale, plan, record):
    """Codes, tables and order bits from the logic's own training on this corner's model. The model
    takes the group order from one wake of the clock path with the lane's clock offset."""
    order = clock_order.measure(header, netlist, vdd, folder / "order", plan["b"] - plan["a"])
    corner = training.corner_from(h, STEP, UI, start, instants, scale,
                                  os.environ.get("SIGNOFF_CORNER", "unknown"))
    trained = training.train(corner, folder / "training", order=[(order >> g) & 1 for g in range(4)])
    if trained["failures"] or trained["data_errors"]:
        raise RuntimeError(f"training on the model failed: {trained['failures']} failed checks, "
                           f"{trained['data_errors']} data errors")
    (folder / "trained.json").write_text(json.dumps({key: trained[key] for key in
                                                     ("codes", "trims", "order", "tables", "thresholds_v",
                                                      "reference_v", "log10_ber")}, indent=1))
    figures = {"order_bits_clock_path": order, "log10_ber_logic": trained["log10_ber"]}
    for group, name in enumerate(GROUPS):
        for level in range(3):
            k = 3 * group + level
            figures[f"threshold_logic_{name}_{level}_mv"] = 1e3 * trained["thresholds_v"][k]
            figures[f"threshold_model_{name}_{level}_mv"] = record["thresholds_mv"][name][level]
    return trained, figures


def main(kind):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for needed in (header, netlist, LANE, CHANNEL):
        if not Path(needed).is_file():
            raise SystemExit(f"missing {needed}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "lane_run")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner_vdd(header)

    # The error-rate rows are judged on the slow corner's mismatch samples, so only a seeded run of
    # bench model pays for the noise runs, the half-speed pulse and the twelve slicers' transfers. A
    # nominal run of bench model serves no row, so it takes the pulse and places on it, and leaves the
    # clock path and the DAC to bench lane, which measures them at every corner for its own run.
    full_model = kind == "model" and bool(os.environ.get("SIGNOFF_SEED"))
    if kind == "model" and not full_model:
        figures = nominal_model(header, netlist, vdd, folder)
        # row wake_resume: this corner's DAC settling, then the logic's own restart on it
        figures.update(wake.resume(header, netlist, vdd, folder / "wake"))
    elif full_model:
        h, start, delay, scale, figures, extra = characterise(header, netlist, vdd, folder, kind, True)
        placement, model = model_rows(h, delay, extra, figures)
        np.savez(folder / "model.npz", h=h, h_half=extra["half"][0], transfers=extra["transfers"],
                 trims=np.array(model.trims), residual=extra["residual"], skew=delay["a1"] - delay["a0"],
                 noise=np.array([model.noise.frontend, model.noise.slicer, model.noise.jitter]),
                 lags=model.noise.lags, correlation=model.noise.correlation, reference_step=model.reference_step,
                 instants=placement.instants, threshold_a=placement.thresholds["a"],
                 threshold_b=placement.thresholds["b"])
    else:
        h, start, delay, scale, figures = characterise(header, netlist, vdd, folder)
        placement = None
    if kind == "lane" or full_model:
        instants, codes, tables, record, chosen = choose(h, start, delay, scale, placement)
        if full_model:
            chosen.pop("phase_offset_ps")
        figures.update(chosen)
        (folder / "placement.json").write_text(json.dumps(record, indent=1))
        corner = {"corner": os.environ.get("SIGNOFF_CORNER", "unknown"), "vdd": vdd, "ui_s": UI, "dt_s": STEP,
                  "pulse_v": h.tolist(), "pulse_start_s": start, "delay_s": delay,
                  "scale_codes": scale.codes.tolist(), "scale_thresholds_v": scale.thresholds.tolist()}
        (folder / "corner.json").write_text(json.dumps(corner, indent=1))
    if kind == "lane":
        plan = clock_plan(instants, delay, DATA_START + start + PULSE_LEAD_UI * UI)
        trained, found = train_logic(header, netlist, vdd, folder, h, start, instants, scale, plan, record)
        figures.update(found)
        figures.update(run_lane(header, netlist, vdd, folder, h, start, instants, delay, plan, trained["codes"],
                                np.asarray(trained["tables"]), trained["order"], figures["slicer_common_mode_v"]))
    figures["bench_cpu_s"] = spice.bench_cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "lane"):
        raise SystemExit("usage: lane_run.py model|lane")
    main(sys.argv[1])
