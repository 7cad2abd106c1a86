import copy
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from output import save  # noqa: E402

LABELS = ["inp", "inn", "clk", "outp", "outn", "vdd", "vss", "intp", "intn"]

# routing in um: metal1 stubs, metal2 tracks in the channels between rows, metal3 risers
PITCH = 0.55
MARGIN = 0.45
PAD = 0.29
WIRE = 0.30
STUB = 0.16
SPAN_GAP = 0.30

# stubs of two nets that come from opposite sides closer than this must not overlap in height
CLEAR = 0.47

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator")
ACTIV, GATPOLY, CONT, NWELL, PSD = (layout.layer(n, 0) for n in (1, 5, 6, 31, 14))
METAL1, VIA1, METAL2, VIA2, METAL3 = (layout.layer(n, 0) for n in (8, 19, 10, 29, 30))
METAL2_TEXT = layout.layer(10, 25)


def fail(message):
    """Stop with the reason and a non-zero status: klayout -r ends a SystemExit with a string
    silently and with status 0."""
    print(f"comparator layout: {message}", file=sys.stderr)
    sys.exit(1)


def snap(value, grid=0.005):
    return round(value / grid) * grid


def box(layer, left, bottom, right, top_edge):
    top.shapes(layer).insert(pya.DBox(left, bottom, right, top_edge))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in parameters.items()})
    if cell is None:
        fail(f"no {name} pcell: set KLAYOUT_PATH to the kit's klayout folder")
    return cell


# the pmos pcell draws some of its shapes twice
def unique_boxes(cell, layer):
    found = {(round(s.dbox.left, 3), round(s.dbox.right, 3)): s.dbox
             for s in cell.shapes(layer).each() if s.is_box()}
    return [found[k] for k in sorted(found)]


def mirrored(net):
    for stem in ("int", "in", "feed", "lat", "out", "stack"):
        if net in (stem + "p", stem + "n"):
            return stem + ("n" if net.endswith("p") else "p")
    return {"setb": "resetb", "resetb": "setb"}.get(net, net)


class Terminal:
    def __init__(self, net, x, y, side):
        self.net, self.x, self.y, self.side = net, x, y, side


class Mos:
    """a kit pcell, with its source and drain nets from left to right"""

    def __init__(self, model, w, l, strips, gate, ng=1):
        self.cell = pcell(model, w=f"{w}u", l=f"{l}u", ng=ng)
        self.strips, self.gate = strips, gate
        self.width = self.cell.dbbox_per_layer(ACTIV).width()
        self.height = self.cell.dbbox_per_layer(ACTIV).height()
        fingers = unique_boxes(self.cell, GATPOLY)
        self.fingers = [f.center().x for f in fingers]
        self.finger_width = fingers[0].width()
        self.strip_x = [s.center().x for s in unique_boxes(self.cell, METAL1)]

    def twin(self):
        other = copy.copy(self)
        other.strips = [mirrored(n) for n in reversed(self.strips)]
        other.gate = mirrored(self.gate)
        return other

    def terminals(self, x, y, gate_side):
        strip_side = "down" if gate_side == "up" else "up"
        strip_edge = y if gate_side == "up" else y + self.height
        gate_edge = y + self.height + 0.42 if gate_side == "up" else y - 0.42
        found = [Terminal(net, x + sx, strip_edge, strip_side) for net, sx in zip(self.strips, self.strip_x)]
        return found + [Terminal(self.gate, x + f, gate_edge, gate_side) for f in self.fingers]

    def draw(self, x, y, gate_side):
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(x, y)))

        # gate contacts far enough out to clear the source and drain metal
        edge, sign = (y + self.height, 1) if gate_side == "up" else (y, -1)
        half = max(0.30, self.finger_width) / 2
        for finger in self.fingers:
            centre = x + finger
            poly = sorted((edge + sign * 0.14, edge + sign * 0.44))
            metal = sorted((edge + sign * 0.16, edge + sign * 0.42))
            box(GATPOLY, centre - half, poly[0], centre + half, poly[1])
            square(CONT, centre, edge + sign * 0.29, 0.16)
            box(METAL1, centre - STUB / 2, metal[0], centre + STUB / 2, metal[1])


class Tap:
    """one long kit tap along an edge, reached by a stub every few microns"""

    def __init__(self, kind, net, length):
        self.cell = pcell(kind, w=f"{length:.2f}u", l="0.78u")
        self.net = net
        self.width = self.cell.dbbox_per_layer(ACTIV).width()
        self.metal = self.cell.dbbox_per_layer(METAL1)
        count = int(length // 2.5) + 1
        inner = self.metal.width() - 0.6
        self.stubs = [snap(self.metal.left + 0.3 + k * inner / (count - 1)) for k in range(count)]

    def terminals(self, x, y, side):
        edge = y + (self.metal.top if side == "up" else self.metal.bottom)
        return [Terminal(self.net, x + stub, edge, side) for stub in self.stubs]

    def draw(self, x, y, side):
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(x, y)))


def nmos(w, l, strips, gate, ng=1):
    return Mos("nmos", w, l, strips, gate, ng)


def pmos(w, l, strips, gate, ng=1):
    return Mos("pmos", w, l, strips, gate, ng)


def mirror_pairs(outer_to_inner, centre, gap):
    """the centre device on the axis, each other device left of it and its twin right of it"""
    spots = [(centre, -centre.width / 2)]
    edge = centre.width / 2
    for device in reversed(outer_to_inner):
        x = snap(edge + gap, 0.01)
        spots += [(device, -x - device.width), (device.twin(), x)]
        edge = x + device.width
    return spots


# input pair as a cross-quad, with dummies at the row ends and the tail in the lower row's gap
pair_half = dict(w=4, l=0.6, ng=2)
# a dummy is one finger of the pair (2u x 0.6u), so the outer fingers see the same poly and diffusion edges as the inner
dummy = nmos(w=2, l=0.6, strips=["vss", "vss"], gate="vss")
tail = nmos(w=0.5, l=1, strips=["vss", "tail"], gate="clk")
pair_lower = mirror_pairs([dummy, nmos(**pair_half, strips=["tail", "intn", "tail"], gate="inn")], tail, 0.30)
pair_upper = [(d.twin() if d.gate in ("inp", "inn") else d, x) for d, x in pair_lower if d is not tail]

# latch and sr latch in columns from the left edge inwards, nmos below pmos, the p side left of the axis
nmos_columns = [
    None,
    nmos(0.5, 0.13, ["vss", "stackp"], "outn"),
    nmos(0.5, 0.13, ["stackp", "outp"], "setb"),
    nmos(0.3, 0.13, ["vss", "setb"], "latp"),
    nmos(0.5, 0.13, ["vss", "latp"], "clkb"),
    nmos(0.5, 0.2, ["vss", "latp"], "latn"),
]
pmos_columns = [
    pmos(0.5, 0.13, ["vdd", "intp"], "clk"),
    pmos(0.5, 0.13, ["vdd", "outp"], "outn"),
    pmos(0.5, 0.13, ["vdd", "outp"], "setb"),
    pmos(0.5, 0.13, ["vdd", "setb"], "latp"),
    pmos(1, 0.3, ["vdd", "feedp"], "intp"),
    pmos(0.5, 0.2, ["feedp", "latp"], "latn"),
]
clock_n = nmos(0.5, 0.13, ["vss", "clkb"], "clk")
clock_p = pmos(1, 0.13, ["vdd", "clkb"], "clk")

# one column pitch for both rows, so that each nmos sits under its pmos
latch_spots, logic_spots = [], []
edge = max(clock_n.width, clock_p.width) / 2
latch_spots.append((clock_n, -clock_n.width / 2))
logic_spots.append((clock_p, -clock_p.width / 2))
for lower, upper in reversed(list(zip(nmos_columns, pmos_columns))):
    column = max(d.width for d in (lower, upper) if d)
    centre = snap(edge + 0.40 + column / 2, 0.01)
    for device, spots in ((lower, latch_spots), (upper, logic_spots)):
        if device:
            spots.append((device, -centre - device.width / 2))
            spots.append((device.twin(), centre - device.width / 2))
    edge = centre + column / 2

# taps along the bottom and top edges
width = max(x + d.width for spots in (pair_lower, latch_spots, logic_spots) for d, x in spots)
tap_length = snap(2 * width, 0.01)
ptap = Tap("ptap1", "vss", tap_length)
ntap = Tap("ntap1", "vdd", tap_length)

# rows from the bottom, with the side their gates face
rows = [
    ([(ptap, -tap_length / 2)], "up"),
    (pair_lower, "down"),
    (pair_upper, "down"),
    (latch_spots, "up"),
    (logic_spots, "down"),
    ([(ntap, -tap_length / 2)], "down"),
]
row_terminals = [[t for device, x in spots for t in device.terminals(x, 0.0, side)] for spots, side in rows]

# channel c lies between rows c and c + 1 and is reached from both
channels = []
for c in range(len(rows) - 1):
    below = [t for t in row_terminals[c] if t.side == "up"]
    above = [t for t in row_terminals[c + 1] if t.side == "down"]
    channels.append(below + above)
net_channels = {}
for c, terminals in enumerate(channels):
    for t in terminals:
        net_channels.setdefault(t.net, set()).add(c)

# risers: twins at mirrored places, a net of its own twin at both places, all clear of the crossovers
risers = {}
occupied = []


def free(x, low, high):
    return abs(x) > 1.5 and all(abs(x - other) > 0.5 or high < bottom or low > ceiling
                                for other, bottom, ceiling in occupied)


for net in sorted(net_channels, key=lambda n: (-len(net_channels[n]), n)):
    used = net_channels[net]
    if len(used) < 2 or net in risers:
        continue
    low, high = min(used), max(used)
    xs = sorted(t.x for c in used for t in channels[c] if t.net == net)
    twin = mirrored(net)
    wanted = xs[len(xs) // 2] if twin != net else 0.0
    for k in sorted(range(-40, 41), key=lambda k: (abs(k * PITCH - wanted), k)):
        if all(free(x, low, high) for x in {k * PITCH, -k * PITCH}):
            break
    else:
        fail(f"no room for the {net} riser")
    occupied += [(k * PITCH, low, high), (-k * PITCH, low, high)]
    if twin == net:
        risers[net] = [-k * PITCH, k * PITCH]
    else:
        risers[net], risers[twin] = [k * PITCH], [-k * PITCH]


# tracks: a net lies below another wherever their stubs would meet; twins share a level, or
# where their spans overlap, swap two levels at the axis so that each sees what the other does
def assign_tracks(c):
    terminals = channels[c]
    spans = {}
    for t in terminals:
        spans.setdefault(t.net, []).append(t.x)
    for net, xs in spans.items():
        xs += risers.get(net, []) if len(net_channels[net]) > 1 else []
        left, right = min(xs) - WIRE / 2, max(xs) + WIRE / 2
        if mirrored(net) == net:
            right = max(-left, right, 0.3)
            left = -right
        elif right - left < 0.6:
            middle = snap((left + right) / 2)
            left, right = middle - 0.3, middle + 0.3
        spans[net] = (left, right)

    lower = {net: set() for net in spans}
    for b in terminals:
        for a in terminals:
            if b.side == "up" and a.side == "down" and a.net != b.net and abs(a.x - b.x) < CLEAR:
                lower[a.net].add(b.net)

    levels = []

    def fits(level, span):
        while len(levels) <= level:
            levels.append([])
        return all(span[1] + SPAN_GAP <= s[0] or s[1] + SPAN_GAP <= span[0] for s in levels[level])

    def apart(first, second):
        return spans[first][1] + SPAN_GAP <= spans[second][0] or spans[second][1] + SPAN_GAP <= spans[first][0]

    track = {}
    crossings = []
    waiting = sorted(spans, key=lambda n: (spans[n][0], n))
    while waiting:
        for net in waiting:
            group = sorted({net, mirrored(net)} & set(waiting))
            if all(m in track for g in group for m in lower[g] if m not in group):
                break
        else:
            fail(f"channel {c}: stubs meet in a cycle")
        level = max([max(track[m]) + 1 for g in group for m in lower[g] if m in track], default=0)
        if len(group) == 2 and not apart(*group):
            union = (min(-1.2, *(spans[g][0] for g in group)), max(1.2, *(spans[g][1] for g in group)))
            while not (fits(level, union) and fits(level + 1, union)):
                level += 1
            first, second = group
            track[first], track[second] = (level, level + 1), (level + 1, level)
            crossings.append((first, second))
            levels[level].append(union)
            levels[level + 1].append(union)
        else:
            while not all(fits(level, spans[g]) for g in group):
                level += 1
            for g in group:
                track[g] = (level, level)
                levels[level].append(spans[g])
        for g in group:
            waiting.remove(g)

    for t in terminals:
        if any(t.net in pair for pair in crossings) and abs(t.x) < 1.2:
            fail(f"channel {c}: a {t.net} stub is in the way of the crossover")
    for b in terminals:
        for a in terminals:
            if b.side == "up" and a.side == "down" and a.net != b.net and abs(a.x - b.x) < CLEAR:
                if level_of(track, b.net, b.x) >= level_of(track, a.net, a.x):
                    fail(f"channel {c}: {b.net} and {a.net} stubs meet")
    return track, spans, len(levels), crossings


def level_of(track, net, x):
    return track[net][0] if x < 0 else track[net][1]


tracks = [assign_tracks(c) for c in range(len(channels))]


# heights: each channel holds its tracks between the terminals of the rows on either side
def extent(terminals, side):
    edges = [t.y for t in terminals if t.side == side]
    return max(edges) if side == "up" else min(edges)


bases = [0.0]
channel_floor = []
for c in range(len(channels)):
    floor = snap(bases[c] + extent(row_terminals[c], "up") + MARGIN, 0.01)
    ceiling = floor + (tracks[c][2] - 1) * PITCH + MARGIN
    channel_floor.append(floor)
    bases.append(snap(ceiling - extent(row_terminals[c + 1], "down"), 0.01))

# devices, then the well and implant of the pmos row
placed = []
for (spots, side), base in zip(rows, bases):
    placed.append([t for device, x in spots for t in device.terminals(x, base, side)])
    for device, x in spots:
        device.draw(x, base, side)

logic_base, ntap_base = bases[4], bases[5]
pmos_left = min(x for _, x in logic_spots)
pmos_right = max(x + d.width for d, x in logic_spots)
pmos_height = max(d.height for d, _ in logic_spots)
box(NWELL, -tap_length / 2 - 0.62, logic_base - 0.31, tap_length / 2 + 0.62, ntap_base + 1.02)
box(PSD, pmos_left - 0.18, logic_base - 0.30, pmos_right + 0.18, logic_base + pmos_height + 0.30)

# stubs, pads, tracks and risers
def track_height(c, net, x):
    return channel_floor[c] + level_of(tracks[c][0], net, x) * PITCH


def crossover(c, first, second):
    """first runs low on the left and high on the right, second the other way, over a metal3 bridge"""
    low, high = (channel_floor[c] + level * PITCH for level in sorted(tracks[c][0][first]))
    left, right = tracks[c][1][first]
    box(METAL2, min(left, -0.3), low - WIRE / 2, 0.45, low + WIRE / 2)
    box(METAL2, 0.15, low - WIRE / 2, 0.45, high + WIRE / 2)
    box(METAL2, 0.15, high - WIRE / 2, max(right, 1.2), high + WIRE / 2)
    left, right = tracks[c][1][second]
    box(METAL2, min(left, -1.2), high - WIRE / 2, -0.45, high + WIRE / 2)
    square(VIA2, -0.6, high, 0.19)
    box(METAL3, -0.75, high - WIRE / 2, 1.15, high + WIRE / 2)
    box(METAL3, 0.85, low - WIRE / 2, 1.15, high + WIRE / 2)
    square(VIA2, 1.0, low, 0.19)
    box(METAL2, 0.85, low - WIRE / 2, max(right, 1.2), low + WIRE / 2)


for c in range(len(channels)):
    track, spans, _, crossings = tracks[c]
    crossing_nets = {net for pair in crossings for net in pair}
    for net in track:
        if net not in crossing_nets:
            y = track_height(c, net, 0)
            box(METAL2, spans[net][0], y - WIRE / 2, spans[net][1], y + WIRE / 2)
    for first, second in crossings:
        crossover(c, first, second)

    pads = {}
    for t in [t for t in placed[c] if t.side == "up"] + [t for t in placed[c + 1] if t.side == "down"]:
        y = track_height(c, t.net, t.x)
        box(METAL1, t.x - STUB / 2, min(t.y, y), t.x + STUB / 2, max(t.y, y))
        square(METAL1, t.x, y, PAD)
        pads.setdefault((t.net, y), set()).add(round(t.x, 3))

    # close pads of one net share a bar and a via
    for (net, y), xs in pads.items():
        xs = sorted(xs)
        last_via = None
        for left, right in zip([None] + xs, xs):
            if left is not None and right - left - PAD < 0.18:
                box(METAL1, left, y - PAD / 2, right, y + PAD / 2)
            if last_via is None or right - last_via >= 0.41:
                square(VIA1, right, y, 0.19)
                last_via = right

for net, xs in risers.items():
    for x in xs:
        ys = [track_height(c, net, x) for c in sorted(net_channels[net])]
        box(METAL3, x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, max(ys) + WIRE / 2)
        for y in ys:
            square(VIA2, x, y, 0.19)

# ports, and the integration nodes that the noise bench reaches by name
for net in LABELS:
    c = min(net_channels[net])
    x = tracks[c][1][net][0] + 0.3
    top.shapes(METAL2_TEXT).insert(pya.DText(net, pya.DTrans(snap(x), track_height(c, net, x))))

# one flat cell without the pcells' own texts, because the taps' sub! and well would name nets in extraction
top.flatten(-1, True)
for layer in layout.layer_indexes():
    if layer != METAL2_TEXT:
        for text in [s for s in top.shapes(layer).each() if s.is_text()]:
            top.shapes(layer).erase(text)

save(layout, "comparator", 640, 640)

extent_box = top.dbbox()
print(f"comparator {extent_box.width():.2f} um x {extent_box.height():.2f} um, {extent_box.area():.1f} um2")
