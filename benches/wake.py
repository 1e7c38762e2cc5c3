#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import slicer_char  # noqa: E402
import spice  # noqa: E402
import waveform  # noqa: E402
from lane_deck import CHANNEL, LANE, DeckError, channel_without_delay, lane_deck, replace_once  # noqa: E402
from lane_deck import MAX_STEP as LANE_MAX_STEP  # noqa: E402

# codes spread over the range with both signs; the two extremes carry the largest differential
# current and settle last in millivolts
CODES = (-64, -45, -27, -12, -4, 0, 3, 10, 22, 36, 50, 63)
BAND_MV = 2.0
# The threshold_step row holds the step at or below 4.0 mV at every corner, so this step bounds the
# input-referred error from above wherever that row is met.
STEP_BOUND_MV = 4.0
SUPPLY_BAND_PCT = 1.0
IDLE_CODES = 1.0          # a DAC output further from zero than this at the start is not idle
EN_RISE = 5e-9
EN_EDGE = 100e-12
RUN_AFTER_EN = 800e-9
LONG_RUN_AFTER_EN = 1.2e-6  # once, for a wake not settled by the end of the first run
MAX_STEP = 2e-9
LONG_MAX_STEP = 5e-9      # the long run only follows a slow settling
SENSITIVITY_CODES = (-64, 63)
AUX_SHIFT = 20e-3         # V, auxiliary common mode moved up and down in the sensitivity deck

TESTBENCH = ROOT / "tb" / "tb_hs_wake.sv"
LOGIC_FIGURES = ("wake_cycles", "ckc_period_ns", "wakes", "wakes_without_data", "wakes_retrained",
                 "command_to_data_ns", "en_to_data_ns")
RECORDED_WORDS = 48
WAIT_NS = 13 * 40.0       # WAKE_CYCLES of CKC
WORD_NS = 12.8


class WakeError(RuntimeError):
    pass


class NotSettled(WakeError):
    pass


# MEASUREMENT

def dac_volts_per_code(codes, settled):
    """Differential DAC output per code, a least-squares line through the settled outputs of
    slicers at different codes. It must rise with the code."""
    codes = np.asarray(codes, dtype=float)
    settled = np.asarray(settled, dtype=float)
    if codes.shape != settled.shape or codes.ndim != 1 or len(codes) < 2:
        raise WakeError("need one settled output for each of two or more codes")
    if not np.all(np.isfinite(settled)):
        raise WakeError("a settled DAC output is not finite")
    if np.ptp(codes) == 0:
        raise WakeError("the codes are all equal, so no step can be found")
    slope = np.polyfit(codes, settled, 1)[0]
    if not slope > 0:
        raise WakeError(f"the DAC output falls or stays flat over the codes ({slope:.3g} V a code)")
    return slope


def input_referred_mv(output, settled, volts_per_code, step_mv=STEP_BOUND_MV):
    """Error of a DAC output against its settled value, in mV at the slicer input.

    The auxiliary loads are a matched rppd pair, so auxn - auxp is the differential DAC current
    times the load. Dividing its error by the settled volts per code gives the error in codes and
    takes the load out, so the corner's resistor value is never needed. The threshold step then
    takes codes to the input."""
    if not volts_per_code > 0:
        raise WakeError("volts per code must be positive")
    return (np.asarray(output, dtype=float) - settled) / volts_per_code * step_mv


def settle_time(time, error, start, band=BAND_MV):
    """Time from `start` to the last instant at which |error| exceeds the band. An error still
    outside the band at the end of the run has not settled, and that fails."""
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if time.ndim != 1 or time.shape != error.shape or len(time) < 2:
        raise WakeError("time and error differ in shape or hold fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(error))):
        raise WakeError("time or error is not finite")
    if np.any(np.diff(time) <= 0):
        raise WakeError("time does not rise strictly")
    if not time[0] <= start < time[-1]:
        raise WakeError(f"start {start:.4g} s lies outside the run {time[0]:.4g}..{time[-1]:.4g} s")
    outside = np.abs(error) > band
    if outside[-1]:
        raise NotSettled(f"error of {error[-1]:.3g} at the end of the run, {time[-1] - start:.4g} s "
                         f"after the start, is outside +-{band}")
    late = np.flatnonzero(outside & (time >= start))
    if len(late) == 0:
        return 0.0
    last = late[-1]

    # into the band between the last sample outside and the next one
    excess = abs(error[last]) - band
    inside = band - abs(error[last + 1])
    crossing = time[last] + (time[last + 1] - time[last]) * excess / (excess + inside)
    return max(crossing - start, 0.0)


def rise_instant(time, value, level):
    """First instant at which `value` rises through `level`, interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = np.flatnonzero((value[:-1] < level) & (value[1:] >= level))
    if len(above) == 0:
        raise WakeError(f"the signal never rises through {level:.3g}")
    k = above[0]
    return time[k] + (time[k + 1] - time[k]) * (level - value[k]) / (value[k + 1] - value[k])


# DECKS

PAD_NETS = ["v(rxp)", "v(rxn)"]
INPUT_NETS = ["v(xlane.fp)", "v(xlane.fn)"]
SUPPLY = "i(vsupply)"


def auxiliary_nets(count=len(CODES)):
    return [f"v(xlane.xslicer{k}.{side})" for k in range(count) for side in ("auxp", "auxn")]


def measured_nets():
    return [SUPPLY, *PAD_NETS, *INPUT_NETS, *auxiliary_nets()]


def wake_deck(header, netlist, vdd, folder, trained=False, run_after_en=RUN_AFTER_EN):
    """Bench lane's deck with its channel and DC blocks, the bench clocks stopped and the far end
    static. The transient starts from the idle operating point (EN low) and EN rises at EN_RISE.
    The trained deck is the operating point with EN high, the state in which the codes were found."""
    stop = EN_RISE + run_after_en
    max_step = MAX_STEP if run_after_en == RUN_AFTER_EN else LONG_MAX_STEP
    saves = measured_nets() if trained else ["v(en)", *measured_nets()]
    deck = lane_deck("lane wake from idle", header, netlist, vdd, [-1], -1, CODES,
                     {"a": None, "b": None}, stop, saves, op=trained)

    # The channel's ideal delay lines only postpone reflections of the pad common mode, and with
    # the far end static they cost time steps for nothing.
    channel = channel_without_delay(folder)
    deck = replace_once(deck, f".include {CHANNEL.resolve()}", f".include {Path(channel).resolve()}")
    if not trained:
        deck = replace_once(deck, f"ven en_s 0 PWL(0 0 2n 0 2.1n {vdd})",
                            f"ven en_s 0 PWL(0 0 {EN_RISE:.6e} 0 {EN_RISE + EN_EDGE:.6e} {vdd})")
        deck = replace_once(deck, f"tran {LANE_MAX_STEP} {stop:.6e} 0 {LANE_MAX_STEP}",
                            f"tran 100p {stop:.6e} 0 {max_step:.6e}")
    return deck


def parse_print(text, names):
    """Values of `names` from ngspice's print of an operating point."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise WakeError(f"the operating point prints {len(found)} values of {name}, expected one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise WakeError(f"garbled value of {name}: {found[0]!r}") from None
        if not np.isfinite(values[name]):
            raise WakeError(f"{name} is not finite at the operating point")
    return values


# WAVEFORMS

def dac_output(values, k):
    return values[f"v(xlane.xslicer{k}.auxn)"] - values[f"v(xlane.xslicer{k}.auxp)"]


def common_mode_gap(values, k):
    """Auxiliary gates' common mode less the slicer inputs', which the slicer's loop nulls."""
    auxiliary = 0.5 * (values[f"v(xlane.xslicer{k}.auxp)"] + values[f"v(xlane.xslicer{k}.auxn)"])
    return auxiliary - 0.5 * (values["v(xlane.fp)"] + values["v(xlane.fn)"])


def wake_figures(time, waves, trained, vdd, bound=False, sensitivity=None):
    """Settling of every slicer's DAC after EN rises, input referred, with the auxiliary common
    mode, the supply current and the pad common mode. `trained` holds the operating point with EN
    high, under the same names. With `bound`, an error still outside its band at the end of the
    run gives the run's length, a lower bound, and wake_settled = 0.

    With `sensitivity` (threshold mV per mV of auxiliary common mode at each code of
    SENSITIVITY_CODES), settle_ns judges each slicer's threshold error from both: the DAC error
    plus the sensitivity at its code times its common-mode gap error, in magnitude. Without it,
    settle_ns is the DAC's alone, as settle_dac_ns is in either case."""
    missing = [name for name in ["v(en)", *measured_nets()] if name not in waves]
    missing += [name for name in measured_nets() if name not in trained]
    if missing:
        raise WakeError(f"no waveform or trained value of {missing[0]}")
    time = np.asarray(time, dtype=float)
    en_rise = rise_instant(time, waves["v(en)"], vdd / 2)
    idle = time < en_rise
    if not idle.any():
        raise WakeError("the run holds no point before EN rises")

    settled = np.array([dac_output(trained, k) for k in range(len(CODES))])
    volts_per_code = dac_volts_per_code(CODES, settled)
    slopes = None if sensitivity is None else code_sensitivities(sensitivity)
    settles, dacs, gaps = [], [], []
    for k in range(len(CODES)):
        output = dac_output(waves, k)
        if abs(output[0]) > IDLE_CODES * volts_per_code:
            raise WakeError(f"slicer {k} starts {1e3 * output[0]:.3g} mV from zero, so the run does not start "
                            "from idle, where every DAC unit is off")
        dac_error = input_referred_mv(output, settled[k], volts_per_code)
        gap_error = 1e3 * (common_mode_gap(waves, k) - common_mode_gap(trained, k))
        dacs.append(bounded(settle_time, bound, time, en_rise, dac_error))
        gaps.append(bounded(settle_time, bound, time, en_rise, gap_error))
        if slopes is None:
            settles.append(dacs[-1])
        else:
            threshold_error = np.abs(dac_error) + abs(slopes[k]) * np.abs(gap_error)
            settles.append(bounded(settle_time, bound, time, en_rise, threshold_error))
    worst = int(np.argmax(settles))

    # The operating point holds the six latches whose clock sits high at their balanced point, which
    # the transient soon leaves, so the supply current is judged against its own end value.
    supply = np.asarray(waves[SUPPLY], dtype=float)
    supply_error = 100 * (supply - supply[-1]) / supply[-1]
    pad = 0.5 * (np.asarray(waves["v(rxp)"]) + np.asarray(waves["v(rxn)"]))
    figures = {
        "settle_ns": 1e9 * settles[worst],
        "settle_worst_code": CODES[worst],
        "settle_code0_ns": 1e9 * settles[CODES.index(0)],
        "settle_dac_ns": 1e9 * max(dacs),
        "aux_cm_settle_ns": 1e9 * max(gaps),
        "supply_settle_ns": 1e9 * bounded(settle_time, bound, time, en_rise, supply_error, SUPPLY_BAND_PCT),
        "supply_run_ma": -1e3 * supply[-1],
        "dac_mv_per_code": 1e3 * volts_per_code,
        "pad_cm_idle_mv": 1e3 * pad[0],
        "pad_cm_run_mv": 1e3 * pad[-1],
        "pad_cm_excursion_mv": 1e3 * np.max(np.abs(pad - pad[0])),
        "wake_settled": int(max(settles + gaps) < time[-1] - en_rise),
    }
    if sensitivity is not None:
        for code, slope in zip(SENSITIVITY_CODES, sensitivity):
            figures[f"aux_sensitivity_{'low' if code < 0 else 'high'}"] = slope
    return figures


def bounded(measure, bound, time, start, error, *band):
    """settle_time, or with `bound` the run's length after `start` when the error never settles."""
    try:
        return measure(time, error, start, *band)
    except NotSettled:
        if not bound:
            raise
        return float(time[-1] - start)


# THRESHOLD AGAINST THE AUXILIARY COMMON MODE

def shifted_netlist(netlist, folder):
    """The cells with a parameter aux_shift on hs_slicer that raises its auxiliary gates' common
    mode by that much against the inputs'. The loop transistor on the auxiliary side (drain
    cmmirror, gate auxmid, source cmtail) takes its gate from a node held aux_shift below auxmid,
    so the loop settles auxmid that much above the inputs' common mode. Nothing else changes."""
    text = Path(netlist).read_text()
    header = re.compile(r"(?im)^(\.subckt\s+hs_slicer\s[^\n]*?)\s*$")
    found = header.findall(text)
    if len(found) != 1 or "params:" in found[0].lower():
        raise WakeError(f"{netlist}: expected one hs_slicer subcircuit without parameters")
    start = header.search(text).start()
    end = text.lower().index(".ends", start)
    body = text[start:end]
    loop = re.compile(r"(?im)^(x\S+\s+cmmirror\s+)auxmid(\s+cmtail\s)")
    if len(loop.findall(body)) != 1:
        raise WakeError(f"{netlist}: expected one loop transistor from cmmirror to cmtail gated by auxmid in hs_slicer")
    body = loop.sub(r"\1auxsense\2", body)
    body = header.sub(r"\1 params: aux_shift=0\nvaux_shift auxmid auxsense {aux_shift}", body, count=1)
    path = Path(folder) / "cells_aux_shift.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text[:start] + body + text[end:])
    return path


def shift_slicers(deck, shifts):
    """A staircase deck of slicer_char with slicer k given aux_shift = shifts[k]."""
    for k, shift in enumerate(shifts):
        deck, count = re.subn(rf"(?m)^(Xslicer{k} .* hs_slicer)$", rf"\1 aux_shift={shift:.6g}", deck)
        if count != 1:
            raise WakeError(f"the staircase deck holds {count} lines of slicer {k}, expected one")
    return deck


def aux_sensitivity(header, netlist, common_mode, folder):
    """Threshold change per change of the auxiliary common mode (mV per mV) at each code of
    SENSITIVITY_CODES, from the thresholds with the gates AUX_SHIFT above and below the inputs'
    common mode, found by slicer_char's narrowing staircases in one deck."""
    folder = Path(folder)
    cells = shifted_netlist(netlist, folder)
    codes = [code for code in SENSITIVITY_CODES for _ in (0, 1)]
    shifts = [sign * AUX_SHIFT for _ in SENSITIVITY_CODES for sign in (-1, 1)]

    def decide(sweeps, name):
        deck = shift_slicers(slicer_char.sweep_deck(Path(header).resolve(), cells.resolve(), codes, sweeps,
                                                     f"{name}.txt", common_mode), shifts)
        slicer_char.run_ngspice(deck, folder, name)
        table = slicer_char.read_table(folder / f"{name}.txt")
        time = slicer_char.column(table, "time")
        supply = slicer_char.supply_of(table)
        return [slicer_char.decisions_from_latch(time, slicer_char.column(table, f"v(q{k})"), supply,
                                                 slicer_char.WARM_CYCLES, len(levels))
                for k, levels in enumerate(sweeps)]

    windows = np.array([slicer_char.coarse_window(code) for code in codes])
    found = slicer_char.narrowing_search(decide, windows.mean(axis=1), (windows[:, 1] - windows[:, 0]) / 2,
                                         slicer_char.SEARCH_LEVELS, slicer_char.SEARCH_KEPT,
                                         slicer_char.SEARCH_RESOLUTION, slicer_char.SEARCH_ROUNDS_MAX,
                                         first_levels=slicer_char.SEARCH_FIRST_LEVELS)
    return [(found[2 * i + 1] - found[2 * i]) / (2 * AUX_SHIFT) for i in range(len(SENSITIVITY_CODES))]


def code_sensitivities(sensitivity):
    """Sensitivity at every code of CODES, linear in the code between the measured ones, since
    the auxiliary pair's share of the threshold grows with the DAC voltage."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    if sensitivity.shape != (len(SENSITIVITY_CODES),) or not np.all(np.isfinite(sensitivity)):
        raise WakeError(f"need one finite sensitivity at each of the codes {SENSITIVITY_CODES}")
    return np.interp(CODES, SENSITIVITY_CODES, sensitivity)


# RUNS

def trained_state(header, netlist, vdd, folder):
    folder = Path(folder)
    log = spice.run(wake_deck(header, netlist, vdd, folder, trained=True), folder, "trained")
    return parse_print(log, measured_nets())


def wake_run(header, netlist, vdd, folder, run_after_en=RUN_AFTER_EN):
    folder = Path(folder)
    spice.run(wake_deck(header, netlist, vdd, folder, run_after_en=run_after_en), folder, "wake")
    return waveform.read_wrdata(folder / "result.txt", ["v(en)", *measured_nets()])


def transistor_wake(header, netlist, vdd, folder, measure_sensitivity=False):
    """The decks side by side, one ngspice thread each, and the figures of bench wake. With
    `measure_sensitivity`, the threshold's sensitivity to the auxiliary common mode is measured at
    the trained inputs' common mode while the wake runs, and settle_ns judges both. A wake that
    has not settled by the end of its run is run once more, 1.5 times as long. One that has not
    settled then either is printed with the run's length, beyond both wake rows' limits."""
    folder = Path(folder)
    sensitivity = None
    with ThreadPoolExecutor(2) as pool:
        wake_job = pool.submit(wake_run, header, netlist, vdd, folder / "wake")
        trained = trained_state(header, netlist, vdd, folder / "trained")
        if measure_sensitivity:
            common = 0.5 * (trained["v(xlane.fp)"] + trained["v(xlane.fn)"])
            sensitivity = aux_sensitivity(header, netlist, common, folder / "sensitivity")
        time, waves = wake_job.result()
    try:
        return wake_figures(time, waves, trained, vdd, sensitivity=sensitivity)
    except NotSettled:
        time, waves = wake_run(header, netlist, vdd, folder / "wake_long", LONG_RUN_AFTER_EN)
        return wake_figures(time, waves, trained, vdd, bound=True, sensitivity=sensitivity)


# LOGIC

def tool(name):
    path = shutil.which(name)
    if not path:
        raise WakeError(f"{name} is not on PATH")
    return path


FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")
ACCEPTED = (re.compile(r"^wake \d+: \S.*$"), re.compile(r"^\S+:\d+: \$finish called at \d+ \(1ps\)$"))


def parse_logic(text):
    """Figures of tb_hs_wake. Any other line, a missing or repeated figure, a wake without data or
    a wake that trains again fails."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or any(pattern.match(line) for pattern in ACCEPTED):
            continue
        match = FIGURE.match(line)
        if not match:
            raise WakeError(f"unexpected line from the wake testbench: {line!r}")
        if match.group(1) in found:
            raise WakeError(f"{match.group(1)} is printed twice")
        found[match.group(1)] = float(match.group(2))
    missing = [name for name in LOGIC_FIGURES if name not in found]
    if missing:
        raise WakeError(f"the wake testbench printed no {missing[0]}")
    if found["wakes"] < 1:
        raise WakeError("the wake testbench woke the logic no time")
    if found["wakes_without_data"] != 0:
        raise WakeError(f"data did not resume after {found['wakes_without_data']:.0f} of {found['wakes']:.0f} wakes")
    if found["wakes_retrained"] != 0:
        raise WakeError(f"the logic trained again after {found['wakes_retrained']:.0f} of {found['wakes']:.0f} wakes")
    return found


def recorded_words(ready_ns):
    """Words the testbench records after each wake: 48 when the slicers are ready within the
    logic's wait, and one more for each word time that they are late."""
    if not ready_ns >= 0:
        raise WakeError(f"ready time {ready_ns} ns is not a time")
    return RECORDED_WORDS + math.ceil(max(0.0, ready_ns - WAIT_NS) / WORD_NS)


def logic_wake(folder, ready_ns):
    """The RTL's own wake, from the SLEEP-clear write to the first word of a correct run, with the
    slicers giving random bits until `ready_ns` after EN rises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl or not TESTBENCH.is_file():
        raise WakeError(f"missing the RTL or {TESTBENCH}")
    image = folder / "tb_hs_wake.vvp"
    built = subprocess.run([tool("iverilog"), "-g2012", "-I", str(ROOT / "tb"), "-s", "tb_hs_wake", "-o", str(image),
                            f"-Ptb_hs_wake.WORDS={recorded_words(ready_ns)}",
                            str(TESTBENCH), *map(str, rtl)], capture_output=True, text=True)
    (folder / "iverilog.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise WakeError(f"iverilog failed:\n{built.stderr[-2000:]}")
    done = subprocess.run([tool("vvp"), "-n", str(image), f"+settle_ps={round(1e3 * ready_ns)}"],
                          capture_output=True, text=True)
    (folder / "tb_hs_wake.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise WakeError(f"the wake testbench exited {done.returncode}:\n{(done.stdout + done.stderr)[-1500:]}")
    return parse_logic(done.stdout)


def resume_figures(settle_ns, ready_ns, logic):
    """Data resumes at the first word of a correct run after the SLEEP-clear write. The slicers
    give random bits until the later of the DAC and the auxiliary common mode has settled, so a
    settling longer than the logic's own wait delays that word and is part of the figure."""
    wait_ns = logic["wake_cycles"] * logic["ckc_period_ns"]
    return {
        "resume_ns": logic["command_to_data_ns"],
        "resume_after_en_ns": logic["en_to_data_ns"],
        "wake_settle_ns": settle_ns,
        "wake_ready_ns": ready_ns,
        "wake_wait_ns": wait_ns,
        "wake_wait_short": int(ready_ns > wait_ns),
    }


def resume(header, netlist, vdd, folder):
    """Bench model's wake: this corner's transistor settling, then the logic's wake on it."""
    found = transistor_wake(header, netlist, vdd, folder)
    ready_ns = max(found["settle_ns"], found["aux_cm_settle_ns"])
    figures = resume_figures(found["settle_ns"], ready_ns, logic_wake(Path(folder) / "logic", ready_ns))
    figures["wake_settled"] = found["wake_settled"]
    return figures


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise WakeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for needed in (header, netlist, LANE, CHANNEL):
        if not Path(needed).is_file():
            raise WakeError(f"missing {needed}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "wake")
    folder.mkdir(parents=True, exist_ok=True)

    figures = transistor_wake(header, netlist, spice.corner_vdd(header), folder, measure_sensitivity=True)
    figures["bench_cpu_s"] = spice.bench_cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (WakeError, DeckError, slicer_char.CharacterisationError, spice.SimulationError, waveform.WaveformError,
            OSError, ValueError) as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        sys.exit(1)
