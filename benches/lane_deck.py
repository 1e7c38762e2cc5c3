import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import spice  # noqa: E402
from codes import to_bits  # noqa: E402

UI = 0.8e-9
DATA_START = 1e-9
EDGE = 80e-12
LAUNCH_EMF = 1.6          # differential, so +-400 mV into the matched line
DC_BLOCK = 100e-9
CLOCK_EDGE = 50e-12
CLOCK_SOURCE = 50.0
PULSE_SPAN_UI = 60
PULSE_LEAD_UI = 5
PULSE_LINE_CUT_UI = 100   # line delay left out of the pulse decks
MAX_STEP = 50e-12

RELEASE_FLOPS = ("first", "second", "third")

LANE = ROOT / "lane" / "hs_lane.spice"
CHANNEL = ROOT / "benches" / "channel.spice"


class DeckError(RuntimeError):
    pass


# BENCH SOURCES

def symbol_pwl(symbols, t0, s_init, amplitude, offset):
    """PWL points of a leg driven by symbols (+-1) from t0, edges centred on the UI boundaries."""
    points = [(0.0, offset + amplitude * s_init)]
    previous = s_init
    for k, symbol in enumerate(symbols):
        if symbol != previous:
            start = t0 + k * UI - EDGE / 2
            points.append((start, offset + amplitude * previous))
            points.append((start + EDGE, offset + amplitude * symbol))
            previous = symbol
    return " ".join(f"{t:.6e} {v:.5f}" for t, v in points)


def lane_deck(title, header, netlist, vdd, symbols, s_init, codes, clock, stop, saves, bsel=1, op=False,
              awake=False, channel=None):
    """A whole-lane deck: bench source, channel, DC blocks, lane, clocks, IREF and controls.
    EN rises 2 ns into a transient, or with `awake` is high from the operating point on; an
    operating point is taken with EN high. `channel` replaces the channel netlist."""
    codes = list(codes)
    if len(codes) != 12:
        raise ValueError("need twelve codes")
    lines = [f"* {title}", spice.header_lines(header, netlist, LANE, CHANNEL if channel is None else channel)]

    lines += ["", "* SUPPLY", f"vsupply vdda 0 {vdd}"]

    lines += ["", "* DATA SOURCE"]
    common = 0.6
    lines.append(f"vdata_p data_p_s 0 PWL({symbol_pwl(symbols, DATA_START, s_init, LAUNCH_EMF / 4, common)})")
    lines.append(f"vdata_n data_n_s 0 PWL({symbol_pwl(symbols, DATA_START, s_init, -LAUNCH_EMF / 4, common)})")
    lines += ["rdata_p data_p_s data_p 50", "rdata_n data_n_s data_n 50",
              "xchannel data_p data_n line_p line_n hs_channel",
              f"cblock_p line_p rxp {DC_BLOCK}", f"cblock_n line_n rxn {DC_BLOCK}"]

    lines += ["", "* CLOCKS"]
    for name, first in (("cka", clock["a"]), ("ckb", clock["b"])):
        if first is None:
            lines.append(f"v{name} {name}_s 0 0")
        else:
            width = UI - CLOCK_EDGE
            lines.append(f"v{name} {name}_s 0 PULSE(0 {vdd} {first - CLOCK_EDGE / 2:.6e} "
                         f"{CLOCK_EDGE} {CLOCK_EDGE} {width:.6e} {2 * UI:.6e})")
        lines.append(f"r{name} {name}_s {name} {CLOCK_SOURCE}")

    lines += ["", "* REFERENCE AND CONTROLS",
              "iref 0 iref 50u", "riref iref 0 10meg",
              f"ven en_s 0 {vdd}" if op or awake else f"ven en_s 0 PWL(0 0 2n 0 2.1n {vdd})", "ren en_s en 1k",
              "rcal cal 0 1k", "rhalf half 0 1k",
              f"rbsel bsel {'vdda' if bsel else '0'} 1k"]
    for k, code in enumerate(codes):
        for bit, value in zip(range(6, -1, -1), to_bits(code)):
            lines.append(f"rcode{k}_{bit} d{k}_{bit} {'vdda' if value else '0'} 1k")

    pins = ["rxp", "rxn", "cka", "ckb", "iref", "en", "cal", "half", "bsel"]
    pins += [f"d{k}_{b}" for k in range(12) for b in range(6, -1, -1)]
    pins += [f"q{i}" for i in range(24)] + ["ckl", "vdda", "0"]
    lines += ["", "* LANE", "xlane " + " ".join(pins) + " hs_lane"]
    lines += [f"cload_q{i} q{i} 0 5f" for i in range(24)] + ["cload_ckl ckl 0 10f"]
    if awake and not op:
        # With EN high at the operating point each release flop's keeper holds either level, so
        # the dividers could start in any phase. The flops start cleared, as EN low leaves them,
        # and release on the first clock edges as after a wake.
        lines.append(".ic " + " ".join(f"v(xlane.xclkctl.{flop}_q)=0" for flop in RELEASE_FLOPS))

    analysis = ["op", "print " + " ".join(saves)] if op else \
        ["save " + " ".join(saves), f"tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}", "wrdata result.txt " + " ".join(saves)]
    lines += ["", ".options method=gear reltol=2e-3", ".control", *analysis, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# slicer clock nets and their levels with the bench clocks stopped
# A clock buffer whose input is low drives CKOUT low and CKOUTB high, so the slicers on the CKB nets
# sit in evaluation.
HELD_CLOCKS = {"CK_a0": 0, "CKB_a1": 1, "CK_b0": 0, "CKB_b1": 1}


def frontend_subcircuit(lane=LANE):
    """The lane top cut down to what a pulse with stopped clocks reaches: term, CTLE, fan-out and
    bias with their wires as the lane wires them, and the twelve slicers on the fan-out with their
    clock wires. The clock nets become ports; clock path, latches and demuxes are left out."""
    sections, current = {}, None
    for line in Path(lane).read_text().splitlines():
        title = re.fullmatch(r"\*\s+([A-Z][A-Z ]+)", line.strip())
        if title:
            current = title.group(1)
            continue
        if current and line.strip() and not line.startswith(".ends"):
            sections.setdefault(current, []).append(line)
    if not {"FRONT END", "BIAS", "CLOCKS", "SLICERS"} <= set(sections):
        raise DeckError(f"{lane} lacks one of its FRONT END, BIAS, CLOCKS or SLICERS sections")

    slicers = [line for line in sections["SLICERS"] if line.lower().startswith("xslicer")]
    clocks = {line.split()[3] for line in slicers}
    if len(slicers) != 12 or clocks != set(HELD_CLOCKS):
        raise DeckError(f"{lane}: expected twelve slicers on {sorted(HELD_CLOCKS)}, found {len(slicers)} "
                           f"on {sorted(clocks)}")
    wires = [line for line in sections["CLOCKS"]
             if line.lower().startswith("cw_") and line.split()[1] in HELD_CLOCKS]
    if len(wires) != len(HELD_CLOCKS):
        raise DeckError(f"{lane}: no wire load on every slicer clock net")

    pins = ["RXP", "RXN", *HELD_CLOCKS, "IREF", "EN", "CAL", "HALF"]
    pins += [f"D{k}_{b}" for k in range(12) for b in range(6, -1, -1)] + ["VDDA", "VSSA"]
    lines = [".subckt hs_lane_frontend " + " ".join(pins)]
    lines += [line for line in sections["FRONT END"] + sections["BIAS"] if not line.startswith("*")]
    lines += wires + slicers + [".ends hs_lane_frontend"]
    return lines


def short_channel(folder, cut_ui=None):
    """The channel with cut_ui UI taken off each leg's T line. The line is a pure delay between
    the fitted sections, so a pulse through it arrives exactly that much earlier."""
    cut_ui = PULSE_LINE_CUT_UI if cut_ui is None else cut_ui
    text = CHANNEL.read_text()
    lines = re.findall(r"(?im)^t\S+\s.*\btd=([-+0-9.eE]+)", text)
    if len(lines) != 2:
        raise DeckError(f"{CHANNEL}: expected a T line in each leg, found {len(lines)}")
    delay = float(lines[0]) - cut_ui * UI
    # an echo of the pulse between the line's ends comes back after twice its delay
    if float(lines[1]) != float(lines[0]) or 2 * delay < (PULSE_LEAD_UI + PULSE_SPAN_UI + 5) * UI:
        raise DeckError(f"{CHANNEL}: T lines too short or unequal to leave {cut_ui} UI out")
    text = re.sub(r"(?im)^(t\S+\s.*\btd=)[-+0-9.eE]+", lambda match: f"{match.group(1)}{delay:.9e}", text)
    path = Path(folder) / "channel_short.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def pulse_deck(title, header, netlist, vdd, symbols, stop, half=False, op=False, channel=None, awake=False):
    """lane_deck with codes 0 and the clocks stopped, its lane swapped for the front end and the
    twelve slicers, each slicer clock held at its stopped level through the bench clock source.
    channel replaces the lane's channel, and awake holds EN high from the operating point on."""
    saves = ["v(xlane.fp)", "v(xlane.fn)"]
    lane = lane_deck(title, header, netlist, vdd, symbols, -1, [0] * 12, {"a": None, "b": None}, stop, saves,
                     op=op, awake=awake, channel=channel)
    blocks = lane.split("\n\n")
    names = [block.splitlines()[0] for block in blocks]
    if names.count("* CLOCKS") != 1 or names.count("* LANE") != 1:
        raise DeckError("the lane deck has no single CLOCKS and LANE section to replace")

    held = ["* HELD SLICER CLOCKS", "vck_low ck_low 0 0", f"vck_high ck_high 0 {vdd}"]
    held += [f"r{net.lower()} {'ck_high' if level else 'ck_low'} {net.lower()} {CLOCK_SOURCE}"
             for net, level in HELD_CLOCKS.items()]
    pins = ["rxp", "rxn", *(net.lower() for net in HELD_CLOCKS), "iref", "en", "cal", "half"]
    pins += [f"d{k}_{b}" for k in range(12) for b in range(6, -1, -1)] + ["vdda", "0"]
    front = ["* FRONT END AND SLICERS", *frontend_subcircuit(), "xlane " + " ".join(pins) + " hs_lane_frontend"]
    blocks[names.index("* CLOCKS")] = "\n".join(held)
    blocks[names.index("* LANE")] = "\n".join(front)
    deck = "\n\n".join(blocks)
    if half:
        if deck.count("rhalf half 0 1k") != 1:
            raise DeckError("the lane deck has no HALF tie to replace")
        deck = deck.replace("rhalf half 0 1k", "rhalf half vdda 1k")
    return deck


# SHORTER DECKS

def channel_without_delay(folder, channel=CHANNEL):
    """The channel with its ideal delay line taken out of each leg, written into `folder`. The line
    is lossless and only delays the signal, and 110 ns of a biased lane would cost more than the
    whole measurement."""
    text = Path(channel).read_text()
    lines = [line for line in text.splitlines() if not re.match(r"(?i)^tline_[PN]\s", line)]
    if len(text.splitlines()) - len(lines) != 2:
        raise DeckError(f"{channel}: expected one delay line a leg")
    shortened = re.sub(r"\bline_([PN])_end\b", r"line_\1", "\n".join(lines) + "\n")
    path = Path(folder) / "channel_without_delay.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(shortened)
    return path


def replace_once(deck, old, new):
    if deck.count(old) != 1:
        raise DeckError(f"the lane deck holds {deck.count(old)} copies of '{old}', expected one")
    return deck.replace(old, new)
