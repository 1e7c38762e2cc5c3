import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import rows  # noqa: E402
from rows import CORE_PITCH, Capacitor, Resistor, dummy, nmos, pmos  # noqa: E402

# The MIM capacitors sit at the bottom and the StrongARM core on top.

OUTPUT = "build/layout/hs_slicer.gds"

PORTS = ["INP", "INN", "CK", "OUTP", "OUTN", "D6", "D5", "D4", "D3", "D2", "D1", "D0", "IDAC", "EN", "VDDA", "VSSA"]
CORE_NETS = {"latchp", "latchn", "drainp", "drainn", "bufferp", "buffern", "tail", "CK", "auxp", "auxn", "INP", "INN",
             "OUTP", "OUTN"}
PAIRS = {"INN": "INP", "OUTN": "OUTP", "auxn": "auxp", "drainn": "drainp", "latchn": "latchp",
         "buffern": "bufferp"}

# The PCell's l is a segment's; the extracted length counts the bends too, so 100 um in all.
RHIGH_SEGMENT = "24.115u"


# DAC UNIT ARRAY
# Ten rows of fourteen unit fingers (0.5 um by 4 um). Fingers pair up on a shared drain, and the two
# middle rows end in single fingers for XU0, XUC and the two units of XCMTAIL. Pair sites are given to
# the weights in pairs reflected through the array's centre, nearest the centre first, each weight
# taking the next site when it lags its share most, so that every weight spreads from the middle out.

ARRAY_ROWS, ARRAY_SLOTS = 10, 7
WEIGHTS = {"sink6": 32, "sink5": 16, "sink4": 8, "sink3": 4, "sink2": 2, "IDAC": 5, "sink1": 1}


def array_assignment():
    sites = []
    for row in range(ARRAY_ROWS):
        slots = 6 if row in (4, 5) else 7
        offset = 1 if slots == 6 else 0.5
        sites += [(row, slot, slot + offset) for slot in range(slots)]
    centre_x = 3.5
    centre_y = (ARRAY_ROWS - 1) / 2

    def mirror(site):
        row, _, x = site
        return next(s for s in sites if s[0] == ARRAY_ROWS - 1 - row and abs(s[2] - (2 * centre_x - x)) < 1e-9)

    couples, seen = [], set()
    for site in sorted(sites, key=lambda s: ((s[0] - centre_y) ** 2 + (s[2] - centre_x) ** 2, s[0], s[1])):
        if site in seen:
            continue
        other = mirror(site)
        seen.update({site, other})
        couples.append((site, other))

    # the single-pair weight and the odd pair of the reference share the couple nearest the centre
    given = {couples[0][0]: "sink1", couples[0][1]: "IDAC"}
    left = dict(WEIGHTS)
    left["sink1"] -= 1
    left["IDAC"] -= 1
    taken = {name: 0 for name in left}
    for a, b in couples[1:]:
        name = min((n for n in left if taken[n] < left[n]), key=lambda n: (taken[n] / left[n], -left[n]))
        given[a] = given[b] = name
        taken[name] += 2
    assert all(taken[n] == left[n] for n in left), taken
    return given


def array_rows():
    given = array_assignment()
    rows = []
    for row in range(ARRAY_ROWS):
        if row in (4, 5):
            ends = ("sink0", "cmtail") if row == 4 else ("cmtail", "sinkc")
            drains = [ends[0]] + [given[(row, slot, slot + 1)] for slot in range(6)] + [ends[1]]
            diffusions = []
            for index, net in enumerate(drains):
                diffusions += [net] if index == len(drains) - 1 else [net, "VSSA"]
        else:
            drains = [given[(row, slot, slot + 0.5)] for slot in range(7)]
            diffusions = ["VSSA"]
            for net in drains:
                diffusions += [net, "VSSA"]
        unit = nmos("7u", "4u", 14, diffusions, ["IDAC"] * 14, f"array{row}")
        rows.append({"items": [dummy("0.5u", "4u", False), unit, dummy("0.5u", "4u", False)], "ring": "p"})
    return rows


# ROWS, BOTTOM TO TOP

def slicer_rows():
    array = array_rows()

    # steering pairs share their unit's drain, code inverters share the supply
    steering = []
    for bit, width in enumerate(["0.6u", "0.6u", "0.6u", "0.6u", "1u", "2u", "4u"]):
        gates = [f"D{bit}", f"D{bit}B"] if bit < 6 else ["D6B", "D6"]
        steering.append(nmos(width, "0.13u", 2, ["auxp", f"sink{bit}", "auxn"], gates, f"XSP{bit}/XSN{bit}"))
    steering.append(nmos("0.3u", "0.13u", 1, ["auxn", "sinkc"], ["EN"], "XSC"))
    inverters_n = [nmos("0.6u", "0.13u", 2, [f"D{a}B", "VSSA", f"D{b}B"], [f"D{a}", f"D{b}"], f"XIN{a}/XIN{b}")
                   for a, b in [(0, 1), (2, 3), (4, 5)]]
    inverters_n.append(nmos("0.6u", "0.13u", 2, ["D6B", "VSSA", "enb"], ["D6", "EN"], "XIN6/XINE"))
    steering_row = {"items": steering + inverters_n, "ring": "p"}

    tail_row = {"items": [
        nmos("0.3u", "0.13u", 1, ["VSSA", "IDAC"], ["enb"], "XOFF"),
        dummy("1u", "1u", False),
        nmos("4u", "1u", 2, ["cmgate", "cmtail", "cmmirror"], ["inmid", "auxmid"], "XCMI/XCMA"),
        dummy("1u", "1u", False),
        dummy("3.375u", "0.13u", False),
        nmos("6.75u", "0.13u", 2, ["VSSA", "tail", "VSSA"], ["CK", "CK"], "XTAIL"),
        dummy("3.375u", "0.13u", False),
    ], "ring": "p"}

    # main and auxiliary pairs interdigitated about the centre on shared drains
    pair_row = {"items": [
        dummy("1.5u", "0.13u", False),
        nmos("12u", "0.13u", 8,
             ["tail", "drainp", "tail", "drainn", "tail", "drainn", "tail", "drainp", "tail"],
             ["INP", "auxp", "INN", "auxn", "auxn", "INN", "auxp", "INP"], "XINP/XINN/XAUXP/XAUXN"),
        dummy("1.5u", "0.13u", False),
    ], "ring": "p", "pitch": CORE_PITCH}

    # latch, buffers and drivers mirrored about the centre
    latch_n_row = {"items": [
        nmos("3u", "0.13u", 1, ["OUTN", "VSSA"], ["buffern"], "XDNN"),
        nmos("0.6u", "0.13u", 1, ["buffern", "VSSA"], ["latchn"], "XBNN"),
        nmos("4.5u", "0.13u", 1, ["latchn", "drainn"], ["latchp"], "XLNN"),
        nmos("4.5u", "0.13u", 1, ["drainp", "latchp"], ["latchn"], "XLNP"),
        nmos("0.6u", "0.13u", 1, ["VSSA", "bufferp"], ["latchp"], "XBNP"),
        nmos("3u", "0.13u", 1, ["VSSA", "OUTP"], ["bufferp"], "XDNP"),
    ], "ring": "p", "pitch": CORE_PITCH}
    latch_p_row = {"items": [
        pmos("1.2u", "0.13u", 1, ["OUTN", "VDDA"], ["buffern"], "XDPN"),
        pmos("3u", "0.13u", 1, ["buffern", "VDDA"], ["latchn"], "XBPN"),
        pmos("1.2u", "0.13u", 1, ["drainn", "VDDA"], ["CK"], "XPDN"),
        pmos("1.5u", "0.13u", 1, ["latchn", "VDDA"], ["CK"], "XPON"),
        pmos("2u", "0.13u", 1, ["latchn", "VDDA"], ["latchp"], "XLPN"),
        pmos("2u", "0.13u", 1, ["VDDA", "latchp"], ["latchn"], "XLPP"),
        pmos("1.5u", "0.13u", 1, ["VDDA", "latchp"], ["CK"], "XPOP"),
        pmos("1.2u", "0.13u", 1, ["VDDA", "drainp"], ["CK"], "XPDP"),
        pmos("3u", "0.13u", 1, ["VDDA", "bufferp"], ["latchp"], "XBPP"),
        pmos("1.2u", "0.13u", 1, ["VDDA", "OUTP"], ["bufferp"], "XDPP"),
    ], "ring": "n", "pitch": CORE_PITCH}

    inverters_p = [pmos("1u", "0.13u", 2, [f"D{a}B", "VDDA", f"D{b}B"], [f"D{a}", f"D{b}"], f"XIP{a}/XIP{b}")
                   for a, b in [(0, 1), (2, 3), (4, 5)]]
    inverters_p.append(pmos("1u", "0.13u", 2, ["D6B", "VDDA", "enb"], ["D6", "EN"], "XIP6/XIPE"))
    pmos_row = {"items": [
        pmos("8u", "0.13u", 4, ["VDDA", "cmtop", "VDDA", "cmtop", "VDDA"], ["cmgate"] * 4, "XCMTOP"),
        pmos("2u", "1u", 2, ["cmmirror", "VDDA", "cmgate"], ["cmmirror", "cmmirror"], "XCMDIODE/XCMLOAD"),
    ] + inverters_p, "ring": "n"}

    # sense resistors bent three times, DAC loads and the common-mode resistor straight
    def rhigh(nets, name):
        return Resistor("rhigh", {"w": "0.5u", "l": RHIGH_SEGMENT, "b": "3"}, nets, name)

    def rppd(length, nets, name):
        return Resistor("rppd", {"w": "0.5u", "l": length, "b": "0"}, nets, name)

    resistor_row = {"items": [
        rhigh(["INP", "inmid"], "XSIP"), rhigh(["inmid", "INN"], "XSIN"),
        rppd("2.8u", ["auxp", "cmtop"], "XRLP"), rppd("4.6u", ["cmtop", "VDDA"], "XCMR"),
        rppd("2.8u", ["auxn", "cmtop"], "XRLN"),
        rhigh(["auxp", "auxmid"], "XSAP"), rhigh(["auxmid", "auxn"], "XSAN"),
    ], "ring": "p"}

    def cmim(nets, name):
        return Capacitor("cmim", {"w": "8u", "l": "8u"}, nets, name)

    cap_row = {"items": [cmim(["auxp", "VSSA"], "XCAP"), cmim(["cmgate", "VDDA"], "XCMCAP"),
                         cmim(["auxn", "VSSA"], "XCAN")], "ring": None, "gap": 3000}

    # The core sits on top, so no trunk of another net crosses its channels, and the capacitors at
    # the bottom, so no trunk runs under their plates.
    return [cap_row] + array + [steering_row, pmos_row, tail_row, resistor_row, pair_row, latch_n_row,
                                latch_p_row]


if __name__ == "__main__":
    rows.start("hs_slicer", PORTS, PAIRS, CORE_NETS)
    rows.build(slicer_rows(), OUTPUT)
