import os

import pya

# Rows of kit PCells, each in its own guard ring. Every diffusion leaves upwards and every gate and
# resistor foot downwards on a Metal2 stub into a channel of Metal3 tracks, one track a net; a Metal4
# trunk near the net's pins joins its tracks in different channels.

layout = pya.Layout()
layout.dbu = 0.001
top = None
PORTS = []

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "m4pin": (50, 2), "m4text": (50, 25), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
LAYER = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

# RULES (nm)
GRID = 5
VIA = 190
PAD = 290                  # metal around a via, 50 nm on every side
PITCH = 520                # Metal3 tracks and Metal4 trunks
DEVICE_GAP = 700           # between devices of a row
RING_WIDTH = 360
RING_CLEARANCE = 600
CHANNEL_MARGIN = 500
CORE_PITCH = 1300          # wider tracks pitch where the latch nodes run
CORE_NETS = set()            # nets whose trunks keep a free slot either side
LONGER_STUBS = {}
RING_NET = {"p": "VSSA", "n": "VDDA"}
PAIRS = {}                   # second net of each differential pair: first
WELL_ENCLOSURE = 300


def snap(value):
    return int(round(value / GRID)) * GRID


def box(layer, left, bottom, right, top_):
    top.shapes(LAYER[layer]).insert(pya.Box(snap(left), snap(bottom), snap(right), snap(top_)))


def square(layer, x, y, size):
    x, y, half = snap(x), snap(y), size // 2
    box(layer, x - half, y - half, x + half, y + half)


def via(level, x, y):
    """Via between Metal(level) and Metal(level + 1), with pads on both."""
    below = "m1" if level == 1 else f"m{level}"
    above = f"m{level + 1}"
    square(f"via{level}", x, y, VIA)
    square(below, x, y, PAD if level == 1 else 390)
    square(above, x, y, 390 if level >= 2 else PAD)


# DEVICES

class Device:
    """A kit PCell placed in a row; pins are (x, y, side, net) in the row's own frame."""

    def __init__(self, kind, params, nets, name):
        self.kind, self.params, self.nets, self.name = kind, params, nets, name
        self.cell = layout.create_cell(kind, "SG13_dev", params)
        box_ = self.cell.bbox()
        self.left, self.right = box_.left, box_.right
        self.bottom, self.top = box_.bottom, box_.top

    def shapes(self, layer):
        index = layout.find_layer(*LAYERS[layer])
        found = set()
        it = self.cell.begin_shapes_rec(index)
        while not it.at_end():
            b = it.shape().bbox().transformed(it.trans())
            found.add((b.left, b.bottom, b.right, b.top))
            it.next()
        return sorted(found)


class Mos(Device):
    """nets: diffusions left to right, then gates left to right."""

    def __init__(self, kind, w, l, ng, diffusions, gates, name):
        super().__init__(kind, {"w": w, "l": l, "ng": str(ng)}, None, name)
        self.diffusions, self.gates = diffusions, gates
        self.strips = [s for s in self.shapes("m1") if s[1] == 0]
        self.fingers = [s for s in self.shapes("poly") if s[1] == -180]
        assert len(self.strips) == ng + 1 and len(self.fingers) == ng, name
        assert len(diffusions) == ng + 1 and len(gates) == ng, name
        self.height = self.strips[0][3]

    def draw(self, x0, y0, ring_net=None):
        """Pins on the ring's own supply go straight to the ring on Metal1 and take no track."""
        top.insert(pya.CellInstArray(self.cell.cell_index(), pya.Trans(x0, y0)))
        pins = []
        for (left, _, right, height), net in zip(self.strips, self.diffusions):
            x = x0 + (left + right) // 2
            box("m1", x - 80, y0 + height - 10, x + 80, y0 + height + 110)
            box("m1", x - PAD // 2, y0 + height + 100, x + PAD // 2, y0 + height + 390)
            if net == ring_net:
                pins.append((x, y0 + height + 245, "ring up", net))
                continue
            square("via1", x, y0 + height + 245, VIA)
            pins.append((x, y0 + height + 245, "up", net))
        for (left, _, right, _), net in zip(self.fingers, self.gates):
            x = x0 + (left + right) // 2
            half = max((right - left) // 2, 150)
            box("poly", x - half, y0 - 700, x + half, y0 - 170)
            square("cont", x, y0 - 520, 160)
            box("m1", x - PAD // 2, y0 - 1000, x + PAD // 2, y0 - 380)
            if net == ring_net:
                pins.append((x, y0 - 855, "ring down", net))
                continue
            square("via1", x, y0 - 855, VIA)
            pins.append((x, y0 - 855, "down", net))
        return pins

    def extent(self):
        return self.left, -1000, self.right, self.height + 390


class Resistor(Device):
    """nets: the foot at the left, then the other end (the head of a straight one)."""

    def draw(self, x0, y0):
        top.insert(pya.CellInstArray(self.cell.cell_index(), pya.Trans(x0, y0)))
        pins = []
        for (left, bottom, right, top_), net in zip(self.shapes("m1"), self.nets):
            x, y = x0 + (left + right) // 2, y0 + (bottom + top_) // 2
            if bottom < 0:
                box("m1", x0 + left, y0 - 520, x0 + right, y0 + top_)
                square("via1", x, y0 - 330, VIA)
                pins.append((x, y0 - 330, "down", net))
            else:
                box("m1", x0 + left, y0 + bottom, x0 + right, y0 + top_ + 90)
                square("via1", x, y + 45, VIA)
                pins.append((x, y + 45, "up", net))
        return pins

    def extent(self):
        return self.left, -520, self.right, self.top


class Capacitor(Device):
    """MIM: nets are the top plate, then the bottom plate; both leave upwards."""

    def draw(self, x0, y0):
        top.insert(pya.CellInstArray(self.cell.cell_index(), pya.Trans(x0, y0)))
        size = self.right - 600
        middle = x0 + size // 2

        # top plate up a TopMetal1 tongue to a Metal5 island above the bottom plate
        box("tm1", middle - 2000, y0 + size - 220, middle + 2000, y0 + size + 3200)
        box("m5", middle - 1500, y0 + size + 1300, middle + 1500, y0 + size + 2900)
        square("topvia1", middle + 800, y0 + size + 2100, 420)
        stack_top = (middle - 800, y0 + size + 2100)

        # bottom plate from its own margin outside the MIM
        stack_bottom = (x0 + size - 400, y0 + size + 350)
        pins = []
        for (x, y), net in zip([stack_top, stack_bottom], self.nets):
            square("via4", x, y, VIA)
            square("m4", x, y, 390)
            via(3, x, y)
            via(2, x, y)
            pins.append((x, y, "up", net))
        return pins

    def extent(self):
        return self.left, self.bottom, self.right, self.right - 600 + 3200


def nmos(w, l, ng, diffusions, gates, name):
    return Mos("nmos", w, l, ng, diffusions, gates, name)


def pmos(w, l, ng, diffusions, gates, name):
    return Mos("pmos", w, l, ng, diffusions, gates, name)


def dummy(w, l, well):
    net = "VDDA" if well else "VSSA"
    return Mos("pmos" if well else "nmos", w, l, 1, [net, net], [net], "dummy")


def start(name, ports, pairs, core_nets):
    """Open the block's top cell; later calls draw into it."""
    global top
    top = layout.create_cell(name)
    PORTS[:] = ports
    PAIRS.clear()
    PAIRS.update(pairs)
    CORE_NETS.clear()
    CORE_NETS.update(core_nets)
    LONGER_STUBS.clear()


# PLACEMENT AND ROUTING

def ring(kind, left, bottom, right, top_):
    """Guard ring: p+ tie to VSSA around n devices, n+ tie to VDDA in the well around p devices."""
    outer = (left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, top_ + RING_WIDTH)
    sides = [(outer[0], outer[1], outer[2], bottom), (outer[0], top_, outer[2], outer[3]),
             (outer[0], bottom, left, top_), (right, bottom, outer[2], top_)]
    for side in sides:
        box("activ", *side)
        box("m1", *side)
        x0, y0, x1, y1 = side
        horizontal = (x1 - x0) > (y1 - y0)
        length = (x1 - x0) if horizontal else (y1 - y0)
        count = max(1, (length - 400) // 700)
        for k in range(count + 1):
            t = 200 + 80 + k * ((length - 560) // max(count, 1))
            if horizontal:
                square("cont", x0 + t, (y0 + y1) // 2, 160)
            else:
                square("cont", (x0 + x1) // 2, y0 + t, 160)
    if kind == "p":
        box("psd", outer[0] - 100, outer[1] - 100, outer[2] + 100, bottom + 100)
        box("psd", outer[0] - 100, top_ - 100, outer[2] + 100, outer[3] + 100)
        box("psd", outer[0] - 100, bottom, left + 100, top_)
        box("psd", right - 100, bottom, outer[2] + 100, top_)
    else:
        box("nwell", outer[0] - WELL_ENCLOSURE, outer[1] - WELL_ENCLOSURE,
            outer[2] + WELL_ENCLOSURE, outer[3] + WELL_ENCLOSURE)
    # tie to the supply track of the channel above
    x = left - RING_WIDTH // 2
    y = top_ + RING_WIDTH // 2
    square("via1", x, y, VIA)
    return (x, y, "up", "VSSA" if kind == "p" else "VDDA"), outer


def groups(nets):
    """Track groups of a channel: supplies and single nets, each differential pair, the clock."""
    paired = [(first, second) for first, second in PAIRS.items() if first in nets and second in nets]
    single = [net for net in nets if net != "CK" and not any(net in pair for pair in paired)]
    single.sort(key=lambda net: net not in ("VSSA", "VDDA"))
    return [group for group in [single] + [list(pair) for pair in paired] + [["CK"] if "CK" in nets else []]
            if group]


def depth(nets, pitch):
    found = groups(nets)
    tracks = sum(len(group) for group in found)
    return 2 * CHANNEL_MARGIN + (tracks - 1 + len(found) - 1) * pitch if tracks else 0


def channel(pins, bottom, tracks_below_pins, pitch=PITCH):
    """Tracks for the nets of these pins; returns {net: y} and the channel's far edge.

    A pair's tracks are neighbours with a free track either side, so nothing else runs next to one
    side only; the clock's track lies farthest from the row, so that no other stub crosses it. The
    farther net of a pair has the longer stubs, so the order within a pair alternates between
    channels to keep both sides' wiring equal."""
    nets = []
    for x, _, _, net in sorted(pins):
        if net not in nets:
            nets.append(net)
    ordered = []
    for group in groups(nets):
        if len(group) == 2 and group[0] in PAIRS:
            stubs = {net: sum(1 for p in pins if p[3] == net) for net in group}
            group = sorted(group, key=lambda net: -LONGER_STUBS.get(net, 0))
            LONGER_STUBS[group[1]] = LONGER_STUBS.get(group[1], 0) + stubs[group[1]]
        if ordered:
            ordered.append(None)
        ordered += group
    sign = -1 if tracks_below_pins else 1
    ys = {net: bottom + sign * (CHANNEL_MARGIN + k * pitch) for k, net in enumerate(ordered) if net}
    edge = bottom + sign * depth(nets, pitch)
    return ys, edge


def place(rows):
    plan = []
    widest = 0
    for row in rows:
        gap = row.get("gap", DEVICE_GAP)
        x = 0
        spots = []
        for item in row["items"]:
            left, _, right, _ = item.extent()
            spots.append(x - left)
            x += right - left + gap
        width = x - gap
        low = min(item.extent()[1] for item in row["items"])
        high = max(item.extent()[3] for item in row["items"])
        direct = RING_NET.get(row["ring"])
        down_nets = {n for item in row["items"] for n in pin_nets(item, "down")
                     if not (isinstance(item, Mos) and n == direct)}
        up_nets = {n for item in row["items"] for n in pin_nets(item, "up")
                   if not (isinstance(item, Mos) and n == direct)}
        if row["ring"]:
            up_nets.add("VSSA" if row["ring"] == "p" else "VDDA")
        plan.append((row, spots, width, low, high, down_nets, up_nets))
        widest = max(widest, width)

    tracks = []
    y = 0
    core_left = widest
    for row, spots, width, low, high, down_nets, up_nets in plan:
        ring_space = RING_CLEARANCE + RING_WIDTH if row["ring"] else 0
        # channel below the row for gates and resistor feet
        pitch = row.get("pitch", PITCH)
        gate_channel = depth(down_nets, pitch)
        y_devices = snap(y + gate_channel + ring_space - low + 5)
        shift = snap((widest - width) // 2)
        pins = []
        for item, spot in zip(row["items"], spots):
            if isinstance(item, Mos):
                pins += item.draw(shift + spot, y_devices, RING_NET.get(row["ring"]))
            else:
                pins += item.draw(shift + spot, y_devices)
        if row.get("pitch") == CORE_PITCH:
            core_left = min([core_left] + [p[0] for p in pins])
        inner = (shift - RING_CLEARANCE, y_devices + low - RING_CLEARANCE,
                 shift + width + RING_CLEARANCE, y_devices + high + RING_CLEARANCE)
        row_top = y_devices + high
        if row["ring"]:
            tie, outer = ring(row["ring"], *inner)
            for x, pin_y, side, _ in pins:
                if side == "ring up":
                    box("m1", x - PAD // 2, pin_y, x + PAD // 2, inner[3] + RING_WIDTH // 2)
                elif side == "ring down":
                    box("m1", x - PAD // 2, inner[1] - RING_WIDTH // 2, x + PAD // 2, pin_y)
            box("m1", tie[0] - PAD // 2, tie[1] - PAD // 2, tie[0] + PAD // 2, tie[1] + PAD // 2)
            pins.append(tie)
            row_top = outer[3]

        down = [p for p in pins if p[2] == "down"]
        up = [p for p in pins if p[2] == "up"]
        if down:
            assert {p[3] for p in down} == down_nets, row
            ys, _ = channel(down, y + gate_channel, True, pitch)
            tracks += connect(down, ys)
        y = row_top
        if up:
            ys, edge = channel(up, y, False, pitch)
            tracks += connect(up, ys)
            y = edge
    return tracks, core_left, widest // 2


def pin_nets(item, side):
    if isinstance(item, Mos):
        return item.diffusions if side == "up" else item.gates
    if isinstance(item, Capacitor):
        return item.nets if side == "up" else []
    # a straight resistor has its head on top; a bent one ends beside its foot
    straight = any(s[1] >= 0 for s in item.shapes("m1"))
    if straight:
        return item.nets[1:] if side == "up" else item.nets[:1]
    return [] if side == "up" else item.nets


def connect(pins, ys):
    """Metal2 stub from each pin to its net's track; returns the tracks as (net, y, xs)."""
    by_net = {}
    for x, y, _, net in pins:
        track = ys[net]
        low, high = sorted((y, track))
        box("m2", x - PAD // 2, low - PAD // 2, x + PAD // 2, high + PAD // 2)
        square("via2", x, track, VIA)
        by_net.setdefault(net, []).append(x)
    return [(net, ys[net], xs) for net, xs in by_net.items()]


def trunks(tracks, core_left, centre):
    """One Metal4 trunk a net with more than one track, or a port, at the free slot nearest its pins.

    The two nets of a differential pair take slots mirrored about the block's axis."""
    by_net = {}
    for net, y, xs in tracks:
        by_net.setdefault(net, []).append((y, xs))
    taken = {}             # slot -> [(low, high)]
    wide = {"VSSA": 3, "VDDA": 3}
    ends = {}

    def span(net):
        low = min(e[0] for e in by_net[net])
        return low, max(max(e[0] for e in by_net[net]), low + 1000)

    def slots(net, slot):
        width = wide.get(net, 1)
        return [slot + k for k in range(-1, width + 1)] if width > 1 or net in CORE_NETS else [slot]

    def free(net, slot):
        low, high = span(net)
        return all(not any(a < high + PITCH and low - PITCH < b for a, b in taken.get(u, []))
                   for u in slots(net, slot))

    def draw(net, slot):
        low, high = span(net)
        for u in slots(net, slot):
            taken.setdefault(u, []).append((low - PITCH, high + PITCH))
        width = wide.get(net, 1)
        x = slot * PITCH + (width - 1) * PITCH // 2
        half = (width - 1) * PITCH // 2 + PAD // 2
        box("m4", x - half, low - PAD // 2, x + half, high + PAD // 2)
        for net_y, xs in by_net[net]:
            reach = [slot * PITCH, (slot + width - 1) * PITCH]
            left, right = min(xs + reach) - PAD // 2, max(xs + reach) + PAD // 2
            box("m3", left, net_y - PAD // 2, max(right, left + 500), net_y + PAD // 2)
            for k in range(width):
                square("via3", slot * PITCH + k * PITCH, net_y, VIA)
        ends[net] = (x, (low + high) // 2, half)

    def mirror(slot):
        return round((2 * centre - slot * PITCH) / PITCH)

    def nearest(want, fits, leftwards_only=False):
        for distance in range(0, 2000):
            for candidate in ((want - distance,) if leftwards_only else (want - distance, want + distance)):
                if fits(candidate):
                    return candidate
        raise SystemExit("no free trunk slot")

    for net in sorted(by_net, key=lambda n: (n not in ("VSSA", "VDDA"), n)):
        entries = by_net[net]
        if len(entries) < 2 and net not in PORTS:
            net_y, xs = entries[0]
            box("m3", min(xs) - PAD // 2, net_y - PAD // 2, max(max(xs) + PAD // 2, min(xs) + 400), net_y + PAD // 2)
            continue
        if net in PAIRS.values():
            continue
        every_x = [x for _, xs in entries for x in xs]
        want = round((sum(every_x) / len(every_x)) / PITCH)
        if net == "CK":
            continue
        if net in PAIRS:
            partner = PAIRS[net]
            slot = nearest(want, lambda c: c != mirror(c) and free(net, c) and free(partner, mirror(c)))
            draw(net, slot)
            draw(partner, mirror(slot))
        else:
            draw(net, nearest(want, lambda c: free(net, c)))

    # The clock gets two trunks mirrored about the axis, outside every trunk of the core, and its
    # tracks run between them, so both sides of the latch see the same clock wiring.
    if "CK" not in by_net:
        return ends
    core = [ends[net][0] for net in ends if net in CORE_NETS]
    reach = max(centre - min(core), max(core) - centre) + 1000
    slot = nearest(round((centre - reach) / PITCH), lambda c: free("CK", c) and free("CK", mirror(c)),
                   leftwards_only=True)
    draw("CK", slot)
    draw("CK", mirror(slot))
    return ends


def label(ends):
    for net in PORTS:
        if net not in ends:
            raise SystemExit(f"port {net} has no trunk")
        x, y, half = ends[net]
        box("m4pin", x - half, y - 300, x + half, y + 300)
        top.shapes(LAYER["m4text"]).insert(pya.Text(net, snap(x), snap(y)))



def build(rows, output):
    """Place the rows, join the tracks, label the ports and write the flattened block."""
    track_list, core_left, centre = place(rows)
    label(trunks(track_list, core_left, centre))
    top.flatten(-1, True)
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    print(f"{top.name}: {top.bbox().width() / 1000:.2f} x {top.bbox().height() / 1000:.2f} um")
