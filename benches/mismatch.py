import math
import os
import re
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import dac  # noqa: E402
import spice  # noqa: E402
from prbs import prbs7  # noqa: E402

# Nominal netlist's step in this deck at each corner (least-squares slope over the trimmed span). The error
# after trim is judged against the corner's own step, so only the sample's error counts there.
# typical: nominal run of `signoff sim` of bench mismatch at typical with 12 samples on 2026-12-20, with the
#   auxiliary gates held at the inputs' common mode and a DAC gain guess of 1.05
# slow: mean of four nominal runs of `signoff sim` of bench mismatch at slow with no samples, on the netlist of commit
#   41229c2 with the DAC current mirrored from the bench reference, whose spans of 35 to 38 codes gave 3.3983
#   to 3.4638 mV, because this deck's thresholds at the span's ends repeat to about 1.5 mV
# fast: nominal run of `signoff sim` of bench mismatch at fast with no samples on the netlist of commit 41229c2, span 38 codes
STEP_REFERENCES = {"typical": 3.2343e-3, "slow": 3.4180e-3, "fast": 3.1359e-3}
STEP_REFERENCE = STEP_REFERENCES["typical"]
SPAN = 0.120

PERIOD = 1.6e-9
UI = 0.8e-9
DATA_EDGE = 80e-12
DATA_START = 1e-9
LAUNCH = 0.4                 # each leg's EMF, so 800 mVppd at matched pads
DC_BLOCK = 100e-9
PRBS_UI = 160
CLOCK_START = 1.0e-9         # mid-edge of the first bench clock edge
CLOCK_EDGE = 50e-12
CLOCK_SOURCE = 50.0
READ_AFTER = 1.5e-9          # latch read after the bench edge
IREF = 50e-6

# calibration
RESIDUAL_SETTLE = 4e-9
RESIDUAL_SPAN = 16e-9
SAR_FIRST_EDGE = 3           # decisions in the first 8 ns after the start were seen 1 mV off
SPLIT_SHARE = 0.25           # residual, as a share of the step, below which few decisions suffice
FEW_DECISIONS = 3
HARDWARE_DECISIONS = 64

# threshold search
SEARCH_FIRST_EDGE = 5
RAMP = (0.3e-9, 1.8e-9)
CHANGE_AFTER = 0.4e-9        # a level changes this long after the bench edge that sampled the last one
LEVEL_EDGE = 100e-12
CODE_EDGE = 50e-12
GAIN_GUESS = 0.375           # fan-out signal over differential EMF: pad divider 0.5, front end 0.75
DAC_GAIN_GUESS = 1.05        # threshold over DAC voltage, nominal at typical
EMF_LIMIT = 1.0
TOLERANCE = 1.0e-3
WINDOW = (1.5e-3, 0.15)      # half-width of the first bracket: fixed part and share of the guess, for 10% step sigma
MAX_ROUNDS = 14
MAX_STEP = 25e-12


class BenchError(RuntimeError):
    pass


# CODES

def span_codes(step_reference=STEP_REFERENCE, span=SPAN):
    """Code offsets whose nominal thresholds cover -span..+span, the first codes at or past the ends included."""
    if not step_reference > 0:
        raise BenchError("reference step must be positive")
    reach = math.ceil(span / step_reference - 1e-9)
    return list(range(-reach, reach + 1))


def reference_step(corner):
    if corner not in STEP_REFERENCES:
        raise BenchError(f"no reference step for corner {corner!r}")
    return STEP_REFERENCES[corner]


def saturate(code):
    return max(-64, min(63, int(code)))


def sar_search(decide, decisions=HARDWARE_DECISIONS):
    """hs_calibrate's search: offset binary u, bits 6 down to 0, a bit kept when ones > N/2. The
    slicer is then counted again at u and at high = min(u + 1, 127), and the code is high when the
    two counts add up to more than N, else high - 1, which leaves the half-ones point nearer to it.

    decide(code) gives the ones of one count, scaled to N decisions, and is called nine times in
    that order."""
    u = 0
    for bit in range(6, -1, -1):
        trial = u | (1 << bit)
        if decide(trial - 64) > decisions / 2:
            u = trial

    high = min(u + 1, 127)
    total = decide(u - 64)
    total += decide(high - 64)
    return (high if total > decisions else high - 1) - 64


# SOURCES

def data_pwl(bits, start, amplitude):
    symbols = 2 * np.asarray(bits, dtype=int) - 1
    points = [(0.0, 0.0)]
    previous = 0
    for k, symbol in enumerate(symbols):
        if symbol != previous:
            at = start + k * UI - DATA_EDGE / 2
            points += [(at, amplitude * previous), (at + DATA_EDGE, amplitude * symbol)]
            previous = symbol
    return " ".join(f"{t:.6e} {v:.5f}" for t, v in points)


# DECK

def netlist_lines(header, netlist, vdd):
    bits = prbs7(PRBS_UI)
    width = PERIOD / 2 - CLOCK_EDGE
    lines = ["* hs_slicer trimmed on transistors behind the front end, PRBS7 at the pads",
             spice.header_lines(header, netlist), ".options method=gear", ""]

    lines += ["* SUPPLY, REFERENCE AND CONTROLS",
              f"vsupply vdda 0 {vdd}",
              f"ven en_s 0 {vdd}", "ren en_s en 1k",
              f"vcal cal_s 0 {vdd}", "rcal cal_s cal 1k",
              "rhalf half 0 1k",
              f"iref 0 iref {IREF:g}", "riref iref 0 10meg",
              "xbias iref en ictle ifan " + " ".join(f"idac{k}" for k in range(11, -1, -1)) + " vdda 0 hs_bias",
              "cw_bias_ctle ictle 0 10f", "cw_bias_fan ifan 0 10f"]
    lines += [f"cw_bias_dac{k} idac{k} 0 10f" for k in range(12)]
    lines.append("* the other eleven DAC references end in their slicers' diodes")
    lines += [f"xdiode{k} idac{k} idac{k} 0 0 sg13_lv_nmos w=0.5u l=4u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u"
              for k in range(1, 12)]

    lines += ["", "* DATA AT THE PADS",
              "* The source drives the pads directly: without the channel the leak in CAL is at its largest,",
              "* and the line's 110 ns of delay is not simulated.",
              f"vdatap datap_s 0 PWL({data_pwl(bits, DATA_START, LAUNCH)})",
              f"vdatan datan_s 0 PWL({data_pwl(bits, DATA_START, -LAUNCH)})",
              "rdatap datap_s datap 50", "rdatan datan_s datan 50",
              f"cblockp datap rxp {DC_BLOCK:g}", f"cblockn datan rxn {DC_BLOCK:g}"]

    lines += ["", "* FRONT END",
              "xterm rxp rxn tp tn cal en vdda 0 hs_term",
              "cw_term_p tp 0 15f", "cw_term_n tn 0 15f",
              "xctle tp tn cp cn ictle half vdda 0 hs_ctle",
              "cw_ctle_p cp 0 20f", "cw_ctle_n cn 0 20f",
              "xfan cp cn fp fn ifan vdda 0 hs_fanout",
              "cw_fan_p fp 0 100f", "cw_fan_n fn 0 100f",
              "* The other eleven slicers are their input capacitance, 3.5 fF a side while evaluating,",
              "* so their kickback on the fan-out is not included.",
              "cothers_p fp 0 38f", "cothers_n fn 0 38f"]

    lines += ["", "* CLOCKS",
              f"vclock clock_s 0 PULSE(0 {vdd} {CLOCK_START - CLOCK_EDGE / 2:.6e} {CLOCK_EDGE:g} "
              f"{CLOCK_EDGE:g} {width:.6e} {PERIOD:.6e})",
              f"rclock clock_s cka {CLOCK_SOURCE:g}",
              "xclock cka ck ckb en vdda 0 hs_clkbuf",
              "cw_clk ck 0 40f", "cw_clkb ckb 0 40f",
              "* two more slicers on this buffer, 7.6 fF of clock input each",
              "cslicers_ck ck 0 15f",
              f"vreset reset_s 0 PWL(0 0 0.5n 0 0.55n {vdd})", "rreset reset_s rstn 1k",
              "xdivider ckb rstn ckd vdda 0 hs_div2",
              "cw_ckd ckd 0 30f",
              "* two more demultiplexers (9 fF each) and the logic clock receiver (4 fF) on this divider",
              "cdemux_ckd ckd 0 22f"]

    lines += ["", "* SLICER UNDER TRIM",
              "* Each code input is a PWL source for the transients in series with one bit of the swept",
              "* offset binary code for the DC sweep (D6 inverted); the sweep source rests at -1, which gives 0.",
              "vsweep sweep 0 -1"]
    for bit in range(6, -1, -1):
        lines += [f"bcode{bit} code{bit}_b 0 v = v(sweep) > -0.5 ? {vdd} * ({dac.bit_formula(bit, 'v(sweep)')}) : 0",
                  f"vcode{bit} code{bit}_s code{bit}_b PWL(0 0)", f"rcode{bit} code{bit}_s d{bit} 1k"]
    lines += ["xslicer fp fn ck sp sn d6 d5 d4 d3 d2 d1 d0 idac0 en vdda 0 hs_slicer"]
    lines += dac.complement_lines("xslicer", vdd, "v(code{bit}_s)", "v(sweep) > -0.5")
    lines += ["xlatch sp sn q qb vdda 0 hs_srlatch",
              "xdemux q ckd qe qo vdda 0 hs_demux",
              "cw_latch q 0 5f", "cw_qe qe 0 20f", "cw_qo qo 0 20f"]
    return lines


def edge(index):
    return CLOCK_START + index * PERIOD


def set_code(vdd, vector):
    """Control lines that put the code of offset binary `vector` on the code sources."""
    lines = []
    for bit in range(7):
        lines += [f"let level = {vdd} * ({dac.bit_formula(bit, vector)})", f"alter @vcode{bit}[pwl] = [ 0 $&level ]"]
    return lines


def count_ones(first_edge, count_vector, vdd):
    return ["let ones = 0", "let j = 0",
            f"while j < {count_vector}",
            f"  let when = {edge(first_edge) + READ_AFTER:.6e} + j * {PERIOD:.6e}",
            "  let reading = -1",
            "  meas tran reading find v(q) at=$&when",
            f"  if reading > {vdd / 2}",
            "    let ones = ones + 1",
            "  end",
            "  let j = j + 1",
            "end"]


def later_trial(vdd):
    """One count of kdec decisions at the code already set."""
    lines = [f"let stop = {edge(SAR_FIRST_EDGE) + READ_AFTER + 0.1e-9:.6e} + (kdec - 1) * {PERIOD:.6e}",
             f"tran 10p $&stop 0 {MAX_STEP:g}",
             "let decisions = kdec"]
    return lines + count_ones(SAR_FIRST_EDGE, "decisions", vdd)


def calibration_lines(vdd, step_reference):
    # results kept across runs live in the constant plot, since destroy removes every other
    lines = ["", "setplot const", "let offset = 0", "let residual = 0", "let kdec = 0", "let u = 0",
             "let trim = 0", "let dac = vector(128)"]
    lines += ["", "* DAC AT EVERY CODE", "dc vsweep 0 127 1",
              "let swept = v(xslicer.auxn) - v(xslicer.auxp)",
              "let k = 0", "while k < 128", "  let dac[k] = swept[k]", "  let k = k + 1", "end",
              "destroy all", "alter vsweep dc = -1"]
    lines += ["", "* FRONT-END OFFSET IN CAL", "op", "let offset = v(fp) - v(fn)",
             "echo offset_cal_v = $&offset", "destroy all"]

    lines += ["", "* CALIBRATION SEARCH",
              "* In a noiseless transient the decisions of a trial all agree unless the CAL residual straddles",
              "* its threshold. Only a trial whose threshold lies within the residual of the input can split its",
              "* count, and either outcome moves the trim by one code at most, as the 64-decision count can.",
              "* A residual under a quarter of a step therefore gets three decisions a step, and a larger one the",
              "* hardware's 64. The residual taken is the largest deviation of the fan-out signal from its CAL",
              "* offset at the first trial's sampling instants: the leak of PRBS7 plus what is left of the slicer's",
              "* own kickback at the next edge, which an opposite decision would mirror. The peak of the signal,",
              "* mostly kickback while the slicer regenerates after its sampling instant, is printed beside it.",
              "let u = 0"]
    first_count = int((RESIDUAL_SPAN - READ_AFTER - edge(SAR_FIRST_EDGE)) / PERIOD) + 1
    for bit in range(6, -1, -1):
        lines += ["", f"let trial = u + {2 ** bit}"] + set_code(vdd, "trial")
        if bit == 6:
            lines += [f"tran 10p {RESIDUAL_SPAN:.6e} 0 {MAX_STEP:g}",
                      "let signal = v(fp) - v(fn) - offset",
                      f"let late = time ge {RESIDUAL_SETTLE:.6e}",
                      "let residual = vecmax(abs(signal) * late)",
                      "echo cal_residual_v = $&residual",
                      "let delay = -1",
                      f"meas tran delay when v(ck)={vdd / 2} rise=1",
                      f"let delay = delay - {CLOCK_START:.6e}",
                      "let lowest = 1", "let highest = -1", "let j = 0",
                      f"while j < {first_count}",
                      f"  let when = {edge(SAR_FIRST_EDGE):.6e} + j * {PERIOD:.6e} + delay",
                      f"  if when > {RESIDUAL_SETTLE:.6e}",
                      "    meas tran seen find signal at=$&when",
                      "    if seen < lowest", "      let lowest = seen", "    end",
                      "    if seen > highest", "      let highest = seen", "    end",
                      "  end",
                      "  let j = j + 1",
                      "end",
                      "let leak = (highest - lowest) / 2",
                      "echo cal_leak_v = $&leak",
                      "let sampled = abs(highest)",
                      "if abs(lowest) > sampled", "  let sampled = abs(lowest)", "end",
                      "echo cal_sampled_v = $&sampled",
                      f"let decisions = {first_count}"]
            lines += count_ones(SAR_FIRST_EDGE, "decisions", vdd)
            lines += [f"if sampled < {SPLIT_SHARE * step_reference:.6e}",
                      f"  let kdec = {FEW_DECISIONS}",
                      "else",
                      f"  let kdec = {HARDWARE_DECISIONS}",
                      "end",
                      "echo decisions_per_step = $&kdec"]
        else:
            lines += later_trial(vdd)
        lines += ["if ones * 2 > decisions", "  let u = trial", "end",
                  f"echo trim_step bit={bit} trial=$&trial ones=$&ones decisions=$&decisions",
                  "destroy all"]

    lines += ["", "* ROUNDING",
              "* As in hs_calibrate, u and the code above it are counted again into one sum. The ones are",
              "* summed before they are scaled to 64, so that a sum of exactly half the decisions gives 64",
              "* and not a rounding error of 64/3 beside it.",
              "let upper = u + 1", "if upper > 127", "  let upper = 127", "end", "let summed = 0"]
    for name in ("u", "upper"):
        lines += ["", f"let trial = {name}"] + set_code(vdd, "trial") + later_trial(vdd)
        lines += ["let summed = summed + ones",
                  "echo trim_recount trial=$&trial ones=$&ones decisions=$&decisions",
                  "destroy all"]
    lines += ["let total = summed * 64 / kdec",
              "if total > 64", "  let u = upper", "else", "  let u = upper - 1", "end",
              "let trim = u - 64", "echo trim_code = $&trim"]
    return lines


def search_lines(vdd, step_reference, offsets):
    reach = max(offsets)
    anchors = [-reach, 0, reach]
    low_window, share = WINDOW
    lines = ["", "* THRESHOLD SEARCH",
             "* CAL is released and the pads get levels instead of PRBS7. Each round bisects every open code once,",
             "* in rising order. A level is held for two clock edges and decided on the second, because decisions",
             "* right after jumps of 60 mV and more read up to 2.4 mV off a sweep with each level held. The bracket",
             "* takes the fan-out signal read at the clock edge, so the front end's gain need not be known.",
             "alter vcal dc = 0"]
    for index, offset in enumerate(anchors):
        lines += [f"let anchor{index} = trim + {offset}",
                  f"if anchor{index} < -64", f"  let anchor{index} = -64", "end",
                  f"if anchor{index} > 63", f"  let anchor{index} = 63", "end"]
    chosen = " | ".join(f"(code eq anchor{index})" for index in range(len(anchors)))
    lines += ["let wanted = vector(128) * 0",
             "let finished = vector(128) * 0",
             "let low = vector(128) * 0", "let high = vector(128) * 0",
             "let lowseen = vector(128) * 0", "let highseen = vector(128) * 0",
             "let bias = vector(128) * 0", "let probes = vector(128) * 0", "let window = vector(128) * 0",
             "let zero = dac[trim + 64]",
             "let k = 0",
             "while k < 128",
             "  let code = k - 64",
             f"  if {chosen} | (k eq 0) | (k eq 127)",
             "    let wanted[k] = 1",
             "  end",
             f"  let guess = (dac[k] - zero) * {DAC_GAIN_GUESS}",
             f"  let window[k] = {low_window:.6e} + {share} * abs(guess)",
             "  let low[k] = guess - window[k]",
             "  let high[k] = guess + window[k]",
             "  let k = k + 1",
             "end",
             "let inconsistent = 0",
             "let round = 0",
             "let open = 1",
             "while open > 0",
             "  let round = round + 1",
             f"  if round > {MAX_ROUNDS}",
             "    echo search_unfinished = 1",
             "    break",
             "  end"]

    # schedule
    lines += ["  let slotcode = vector(200) * 0", "  let slotedge = vector(200) * 0",
              "  let slotemf = vector(200) * 0",
              "  let padp = vector(1200) * 0", "  let padn = vector(1200) * 0"]
    lines += [f"  let bits{bit} = vector(1200) * 0" for bit in range(7)]
    lines += ["  let nslot = 0", "  let npad = 0", "  let nbits = 0", "  let lastedge = 0",
              "  let lastemf = 0",
              "  let k = 0",
              "  while k < 128",
              "    if (wanted[k] > 0) & (finished[k] < 1)",
              "      let target = (low[k] + high[k]) / 2",
              f"      let emf = (target - bias[k]) / {GAIN_GUESS}",
              f"      if emf > {EMF_LIMIT}", f"        let emf = {EMF_LIMIT}", "      end",
              f"      if emf < {-EMF_LIMIT}", f"        let emf = {-EMF_LIMIT}", "      end"]
    lines += [f"      let level{bit} = {dac.bit_formula(bit, 'k')}" for bit in range(7)]
    lines += ["      if nslot eq 0",
              f"        let thisedge = {SEARCH_FIRST_EDGE}",
              "        let padp[0] = 0", "        let padp[1] = 0",
              f"        let padp[2] = {RAMP[0]:.6e}", "        let padp[3] = 0",
              f"        let padp[4] = {RAMP[1]:.6e}", "        let padp[5] = emf / 2",
              "        let npad = 6"]
    for bit in range(7):
        lines += [f"        let bits{bit}[0] = 0", f"        let bits{bit}[1] = level{bit} * {vdd}"]
    lines += ["        let nbits = 2",
              "      else",
              "        let thisedge = lastedge + 2",
              f"        let change = {CLOCK_START + CHANGE_AFTER:.6e} + lastedge * {PERIOD:.6e}",
              "        let padp[npad] = change", "        let padp[npad + 1] = lastemf / 2",
              f"        let padp[npad + 2] = change + {LEVEL_EDGE:.6e}", "        let padp[npad + 3] = emf / 2",
              "        let npad = npad + 4"]
    for bit in range(7):
        lines += [f"        let bits{bit}[nbits] = change",
                  f"        let bits{bit}[nbits + 1] = bits{bit}[nbits - 1]",
                  f"        let bits{bit}[nbits + 2] = change + {CODE_EDGE:.6e}",
                  f"        let bits{bit}[nbits + 3] = level{bit} * {vdd}"]
    lines += ["        let nbits = nbits + 4",
              "      end",
              "      let slotcode[nslot] = k", "      let slotedge[nslot] = thisedge", "      let slotemf[nslot] = emf",
              "      let nslot = nslot + 1", "      let lastedge = thisedge",
              "      let lastemf = emf",
              "    end",
              "    let k = k + 1",
              "  end"]

    # sources and run
    lines += ["  let i = 0",
              "  while i < npad",
              "    let padn[i] = padp[i]",
              "    let padn[i + 1] = -padp[i + 1]",
              "    let i = i + 2",
              "  end",
              "  let points = padp[0, npad - 1]", "  alter @vdatap[pwl] = [ $&points ]",
              "  let points = padn[0, npad - 1]", "  alter @vdatan[pwl] = [ $&points ]"]
    for bit in range(7):
        lines += [f"  let points = bits{bit}[0, nbits - 1]", f"  alter @vcode{bit}[pwl] = [ $&points ]"]
    lines += [f"  let stop = {CLOCK_START + READ_AFTER + 0.1e-9:.6e} + lastedge * {PERIOD:.6e}",
              f"  tran 10p $&stop 0 {MAX_STEP:g}",
              "  let signal = v(fp) - v(fn)",
              "  let delay = -1",
              f"  meas tran delay when v(ck)={vdd / 2} rise=1",
              f"  let delay = delay - {CLOCK_START:.6e}"]

    # decisions and brackets
    lines += ["  echo clock_delay = $&delay",
              "  let s = 0",
              "  while s < nslot",
              "    let k = slotcode[s]",
              "    let code = k - 64",
              f"    let when = {CLOCK_START + READ_AFTER:.6e} + slotedge[s] * {PERIOD:.6e}",
              "    let reading = -1",
              "    meas tran reading find v(q) at=$&when",
              f"    let when = {CLOCK_START:.6e} + slotedge[s] * {PERIOD:.6e} + delay",
              "    let seen = -10",
              "    meas tran seen find signal at=$&when",
              "    let seen = seen - offset",
              "    let probes[k] = probes[k] + 1",
              "    let a = slotemf[s]",
              "    let b = low[k]", "    let c = high[k]",
              "    echo probe code=$&code emf=$&a seen=$&seen reading=$&reading low=$&b high=$&c",
              f"    let bias[k] = seen - {GAIN_GUESS} * slotemf[s]",
              f"    if reading > {vdd / 2}",
              "      if (lowseen[k] > 0) & (seen <= low[k])",
              "        let inconsistent = inconsistent + 1",
              "        let lowseen[k] = 0",
              "        let low[k] = seen - window[k]",
              "      end",
              "      if (seen < high[k]) | (highseen[k] < 1)",
              "        let high[k] = seen",
              "        let highseen[k] = 1",
              "      end",
              "      if low[k] >= high[k]",
              "        let low[k] = high[k] - window[k]",
              "      end",
              "    else",
              "      if (highseen[k] > 0) & (seen >= high[k])",
              "        let inconsistent = inconsistent + 1",
              "        let highseen[k] = 0",
              "        let high[k] = seen + window[k]",
              "      end",
              "      if (seen > low[k]) | (lowseen[k] < 1)",
              "        let low[k] = seen",
              "        let lowseen[k] = 1",
              "      end",
              "      if high[k] <= low[k]",
              "        let high[k] = low[k] + window[k]",
              "      end",
              "    end",
              f"    if high[k] - low[k] < {TOLERANCE:.6e}",
              "      if (lowseen[k] > 0) & (highseen[k] > 0)",
              "        let finished[k] = 1",
              "      else",
              "        if lowseen[k] < 1",
              "          let low[k] = high[k] - 2 * window[k]",
              "        else",
              "          let high[k] = low[k] + 2 * window[k]",
              "        end",
              "      end",
              "    end",
              "    let s = s + 1",
              "  end",
              "  echo search_round round=$&round slots=$&nslot last_edge=$&lastedge",
              "  destroy all",
              "  let open = 128 * mean(wanted * (1 - finished))",
              "end",
              "echo inconsistent_decisions = $&inconsistent",
              "let k = 0",
              "while k < 128",
              "  let code = k - 64",
              "  let volts = dac[k]",
              "  echo dac code=$&code volts=$&volts",
              "  let k = k + 1",
              "end",
              "let k = 0",
              "while k < 128",
              "  if wanted[k] > 0",
              "    let code = k - 64",
              "    let a = low[k]", "    let b = high[k]", "    let n = probes[k]", "    let f = finished[k]",
              "    echo threshold code=$&code low=$&a high=$&b probes=$&n finished=$&f",
              "  end",
              "  let k = k + 1",
              "end"]
    return lines


def deck(header, netlist, vdd, step_reference=STEP_REFERENCE):
    offsets = span_codes(step_reference)
    lines = netlist_lines(header, netlist, vdd)
    lines += ["", ".control", "set num_threads=1", "save v(fp) v(fn) v(ck) v(q) v(xslicer.auxp) v(xslicer.auxn)"]
    lines += calibration_lines(vdd, step_reference)
    lines += search_lines(vdd, step_reference, offsets)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RESULTS

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def count_fields(match, names):
    fields = dict(re.findall(rf"(\w+)=({NUMBER})", match.group(1)))
    if set(fields) != names:
        raise BenchError(f"garbled count: {match.group(0).strip()!r}")
    return {key: int(float(value)) for key, value in fields.items()}


def parse_log(text):
    """Scalars, search steps, the two recounts and thresholds that the deck echoed; anything missing or
    garbled fails."""
    scalars = {}
    for name in ("offset_cal_v", "cal_residual_v", "cal_leak_v", "cal_sampled_v", "decisions_per_step", "trim_code",
                 "inconsistent_decisions"):
        found = re.findall(rf"(?m)^\s*{name} = (\S+)\s*$", text)
        if len(found) != 1:
            raise BenchError(f"the log holds {len(found)} values of {name}, expected one")
        try:
            scalars[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{name} is not a number: {found[0]!r}") from None
    if re.search(r"(?m)^\s*search_unfinished = ", text):
        raise BenchError(f"the threshold search did not close every bracket in {MAX_ROUNDS} rounds")

    steps = [count_fields(match, {"bit", "trial", "ones", "decisions"})
             for match in re.finditer(r"(?m)^\s*trim_step (.*)$", text)]
    if [step["bit"] for step in steps] != list(range(6, -1, -1)):
        raise BenchError("the log does not hold the seven trim steps in order")
    recounts = [count_fields(match, {"trial", "ones", "decisions"})
                for match in re.finditer(r"(?m)^\s*trim_recount (.*)$", text)]
    if len(recounts) != 2:
        raise BenchError(f"the log holds {len(recounts)} recounts, expected two")

    thresholds = {}
    for match in re.finditer(r"(?m)^\s*threshold (.*)$", text):
        fields = dict(re.findall(rf"(\w+)=({NUMBER})", match.group(1)))
        if set(fields) != {"code", "low", "high", "probes", "finished"}:
            raise BenchError(f"garbled threshold line: {match.group(0).strip()!r}")
        code = int(float(fields["code"]))
        low, high = float(fields["low"]), float(fields["high"])
        if float(fields["finished"]) != 1 or not low < high:
            raise BenchError(f"code {code} has no closed bracket")
        if code in thresholds:
            raise BenchError(f"code {code} is reported twice")
        thresholds[code] = (low + high) / 2
    if not thresholds:
        raise BenchError("the log holds no thresholds")
    return scalars, steps, recounts, thresholds


def check_trim(steps, recounts, trim, decisions):
    """The counts that the deck echoed, fed in their order to the search's own rule, must ask for the
    codes that the deck counted and give the code that it reports."""
    counts = iter(steps + recounts)

    def decide(code):
        count = next(counts, None)
        if count is None or count["trial"] - 64 != code:
            raise BenchError(f"the search asks for code {code}, which the deck did not count there")
        if not 0 <= count["ones"] <= count["decisions"] or count["decisions"] < 1:
            raise BenchError(f"impossible count at code {code}: {count['ones']} of {count['decisions']}")
        return Fraction(count["ones"] * decisions, count["decisions"])
    found = sar_search(decide, decisions)
    if found != trim:
        raise BenchError(f"the deck's counts give code {found}, the deck reported {trim}")


def threshold_map(measured, dac_volts):
    """Threshold at every code from the DAC voltage, through the transfer that the measured codes give.

    The threshold is a smooth function of the differential voltage at the auxiliary gates, so it is
    interpolated over that voltage; each code's own DAC error is kept."""
    dac_volts = np.asarray(dac_volts, dtype=float)
    if dac_volts.shape != (128,) or not np.all(np.isfinite(dac_volts)):
        raise BenchError("need a finite DAC voltage at each of the 128 codes")
    codes = sorted(measured)
    if len(codes) < 2:
        raise BenchError("fewer than two measured codes")
    volts = np.array([dac_volts[code + 64] for code in codes])
    values = np.array([measured[code] for code in codes])
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(values) <= 0):
        raise BenchError("measured thresholds or their DAC voltages do not rise with code")
    if dac_volts.min() < volts[0] or dac_volts.max() > volts[-1]:
        raise BenchError("a DAC voltage lies outside those of the measured codes")
    found = {code: float(np.interp(dac_volts[code + 64], volts, values)) for code in range(-64, 64)}
    found.update(measured)
    return found


def step_of(thresholds, trim, offsets):
    codes = [trim + c for c in offsets if -64 <= trim + c <= 63]
    if len(codes) < 2:
        raise BenchError("fewer than two codes in the span")
    return float(np.polyfit(codes, [thresholds[code] for code in codes], 1)[0])


def worst_error(thresholds, base, offsets, step_reference):
    return max(abs(thresholds[saturate(base + c)] - c * step_reference) for c in offsets)


def figures(scalars, steps, recounts, measured, dac_volts, step_reference=STEP_REFERENCE):
    trim = int(scalars["trim_code"])
    if not -64 <= trim <= 63:
        raise BenchError(f"trim code {trim} is outside -64..63")
    check_trim(steps, recounts, trim, HARDWARE_DECISIONS)
    for code in (-64, 63, trim):
        if code not in measured:
            raise BenchError(f"no threshold measured at code {code}")
    thresholds = threshold_map(measured, dac_volts)
    offsets = span_codes(step_reference)
    zero = thresholds[trim]
    step = step_of(thresholds, trim, offsets)
    return {
        "threshold_error_mv": 1e3 * worst_error(thresholds, trim, offsets, step_reference),
        "trimmed_range_mv": 1e3 * min(thresholds[63] - zero, zero - thresholds[-64]),
        "untrimmed_error_mv": 1e3 * worst_error(thresholds, 0, offsets, step_reference),
        "trim_code": trim,
        "search_code": recounts[0]["trial"] - 64,
        "offset_mv": 1e3 * thresholds[0],
        "cal_residual_mv": 1e3 * scalars["cal_residual_v"],
        "cal_leak_mv": 1e3 * scalars["cal_leak_v"],
        "cal_sampled_mv": 1e3 * scalars["cal_sampled_v"],
        "decisions_per_step": scalars["decisions_per_step"],
        "inconsistent_decisions": scalars["inconsistent_decisions"],
        "step_mv": 1e3 * step,
        "nominal_step_mv": 1e3 * step,     # the own row reads it on the nominal netlist
        "reference_step_mv": 1e3 * step_reference,
    }


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "mismatch")
    step_reference = reference_step(os.environ.get("SIGNOFF_CORNER"))
    vdd = spice.corner_vdd(header)
    log = spice.run(deck(header, netlist, vdd, step_reference), folder, "mismatch")
    scalars, steps, recounts, measured = parse_log(log)
    try:
        dac_volts = dac.parse_log(log)
    except dac.BenchError as error:
        raise BenchError(str(error)) from None
    result = figures(scalars, steps, recounts, measured, dac_volts, step_reference)
    trim, reach = int(scalars["trim_code"]), max(span_codes(step_reference))
    named = {"code_m64": -64, "span_low": saturate(trim - reach), "trimmed": trim,
             "span_high": saturate(trim + reach), "code_p63": 63}
    for name, code in named.items():
        if code not in measured:
            raise BenchError(f"no threshold measured at code {code}")
        print(f"threshold_{name}_mv = {1e3 * measured[code]:.4f}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"bench_cpu_s = {spice.bench_cpu_seconds():.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, OSError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
