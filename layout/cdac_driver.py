import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from output import save  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "cdac_driver.sp")

# the array's bottom-plate lines leave its lower edge at this pitch, b8a (out17) on the left
PITCH = 4.2
COLUMNS = 18
WIDTH = PITCH * COLUMNS

# in um: drain via stack on the column's centre, gate contact to the left of the gate
GATE_SHIFT = 0.27
CONTACT_SHIFT = 0.36
LINK_SHIFT = 0.7
PAD = 0.29
WIRE = 0.2
OUT_WIRE = 0.3
RAIL = 0.6

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("cdac_driver")
ACTIV, GATPOLY, CONT, NWELL, PSD, NBULAY = (layout.layer(n, 0) for n in (1, 5, 6, 31, 14, 32))
METAL1, VIA1, METAL2, VIA2, METAL3 = (layout.layer(n, 0) for n in (8, 19, 10, 29, 30))
TEXT = {METAL1: layout.layer(8, 25), METAL2: layout.layer(10, 25), METAL3: layout.layer(30, 25)}


def fail(message):
    """Stop with the reason and a non-zero status: klayout -r ends a SystemExit with a string
    silently and with status 0."""
    print(f"cdac_driver layout: {message}", file=sys.stderr)
    sys.exit(1)


def box(layer, left, bottom, right, top_edge):
    top.shapes(layer).insert(pya.DBox(min(left, right), min(bottom, top_edge), max(left, right), max(bottom, top_edge)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, net, x, y):
    top.shapes(TEXT[layer]).insert(pya.DText(net, pya.DTrans(x, y)))


def pcell(name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in parameters.items()})
    if cell is None:
        fail(f"no {name} pcell: set KLAYOUT_PATH to the kit's klayout folder")
    return cell


# resistor sizes from the schematic, so that the drawn bodies follow a retune there
def resistor_sizes():
    sizes = {}
    with open(SCHEMATIC) as netlist:
        for line in netlist:
            found = re.match(r"\s*xr(\d+)\s+\S+\s+\S+\s+\S+\s+rhigh\s+w=([\d.]+)u\s+l=([\d.]+)u", line)
            if found:
                sizes[int(found.group(1))] = (float(found.group(2)), float(found.group(3)))
    if sorted(sizes) != [14, 15, 16, 17]:
        fail(f"expected rhigh xr14 to xr17 in {SCHEMATIC}, found {sorted(sizes)}")
    return sizes


class Mos:
    """a kit pcell placed by its gate's centre and its active's lower edge"""

    def __init__(self, model, w):
        self.cell = pcell(model, w=f"{w}u", l="0.13u", ng=1)
        self.active = self.cell.dbbox_per_layer(ACTIV)
        self.gate = self.cell.dbbox_per_layer(GATPOLY).center().x
        self.poly = self.cell.dbbox_per_layer(GATPOLY)
        strips = sorted({round(s.dbox.center().x, 3) for s in self.cell.shapes(METAL1).each() if s.is_box()})
        metal = self.cell.dbbox_per_layer(METAL1)
        self.strip_offsets = [x - self.gate for x in strips]
        self.strip_bottom, self.strip_top = metal.bottom - self.active.bottom, metal.top - self.active.bottom

    def below(self, gate_x, top_edge):
        return self.place(gate_x, top_edge - self.active.height())

    def place(self, gate_x, bottom, mirrored=False):
        if mirrored:
            trans = pya.DTrans(pya.DTrans.M90, gate_x + self.gate, bottom - self.active.bottom)
        else:
            trans = pya.DTrans(gate_x - self.gate, bottom - self.active.bottom)
        top.insert(pya.DCellInstArray(self.cell.cell_index(), trans))
        offsets = [-x for x in reversed(self.strip_offsets)] if mirrored else self.strip_offsets
        return Placed(self, gate_x, bottom, offsets)


class Placed:
    def __init__(self, mos, gate_x, bottom, offsets):
        self.bottom = bottom
        self.top = bottom + mos.active.height()
        self.left, self.right = (gate_x + x for x in offsets)
        self.strip_bottom = bottom + mos.strip_bottom
        self.strip_top = bottom + mos.strip_top
        self.poly_bottom = bottom + mos.poly.bottom - mos.active.bottom
        self.poly_top = bottom + mos.poly.top - mos.active.bottom
        self.active_left = gate_x - mos.active.width() / 2
        self.active_right = gate_x + mos.active.width() / 2


def strip(x, low, high):
    box(METAL1, x - 0.08, low, x + 0.08, high)


# pads drawn wider or taller than the via where the metal would stay under its least area
def via1(x, y, metal1_width=0.35):
    box(METAL1, x - metal1_width / 2, y - PAD / 2, x + metal1_width / 2, y + PAD / 2)
    square(VIA1, x, y, 0.19)
    square(METAL2, x, y, PAD)


def via2(x, y):
    box(METAL2, x - PAD / 2, y - 0.25, x + PAD / 2, y + 0.25)
    square(VIA2, x, y, 0.19)
    square(METAL3, x, y, PAD)


def gate_contact(gate_x, contact_x, y):
    """a poly branch from the gate line to a contact and via1 beside it"""
    box(GATPOLY, gate_x + (0.065 if contact_x < gate_x else -0.065), y - 0.15, contact_x + (-0.15 if contact_x < gate_x else 0.15), y + 0.15)
    square(CONT, contact_x, y, 0.16)
    via1(contact_x, y)


def poly(gate_x, low, high):
    box(GATPOLY, gate_x - 0.065, low, gate_x + 0.065, high)


sizes = resistor_sizes()
nmos_narrow, nmos_wide = Mos("nmos", 0.15), Mos("nmos", 0.5)
pmos_hold, pmos_rise, pmos_enable = Mos("pmos", 1.3), Mos("pmos", 1.0), Mos("pmos", 0.3)
centre = [PITCH / 2 + PITCH * k for k in range(COLUMNS)]
index = [COLUMNS - 1 - k for k in range(COLUMNS)]

# rows from the bottom, in um
VDD_TAP = 0.35
ENABLE_PMOS = VDD_TAP + 0.78 + 0.61
ENABLE_NMOS = ENABLE_PMOS + 0.3 + 0.72
VSS_TAP = ENABLE_NMOS + 0.3 + 0.35
NMOS_TOP = VSS_TAP + 0.78 + 0.35 + 0.5
CONTACT_LOW = NMOS_TOP + 0.33
DRAIN_VIA = NMOS_TOP + 0.6
CONTACT_HIGH = NMOS_TOP + 0.83
PMOS = NMOS_TOP + 1.2
VREF_TAP = PMOS + 1.3 + 0.61
TRACK_BASE = VREF_TAP + 0.78 + 0.6
TRACK_PITCH = 0.5
RESISTOR_PITCH = max(w for w, _ in sizes.values()) + 0.9
RESISTOR_BASE = TRACK_BASE + 3 * TRACK_PITCH + RESISTOR_PITCH / 2 + 0.4
HEIGHT = RESISTOR_BASE + 3 * RESISTOR_PITCH + RESISTOR_PITCH / 2

# rails across the whole width, so that they can be met from either side
ptap = pcell("ptap1", w=f"{WIDTH - 0.6:.2f}u", l="0.78u")
top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(0.3, VSS_TAP)))
ntap = pcell("ntap1", w=f"{WIDTH - 1.0:.2f}u", l="0.78u")
top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(0.5, VREF_TAP)))
rails = {"vdd": VDD_TAP + 0.39, "vss": VSS_TAP + 0.39, "vref": VREF_TAP + 0.39}
for net, y in rails.items():
    box(METAL1, 0, y - RAIL / 2, WIDTH, y + RAIL / 2)
    label(METAL1, net, 0.3, y)

# vref well over every driver pmos and its tap row
box(NWELL, 0.26, PMOS - 0.31, WIDTH - 0.26, VREF_TAP + 0.78 + 0.24)

outs = {}
links = {}

# drivers
for k in range(COLUMNS):
    i, c = index[k], centre[k]
    gate = c - GATE_SHIFT
    contact = c - GATE_SHIFT - CONTACT_SHIFT

    if i == 13:
        continue

    if i in (17, 15):
        n = nmos_wide.below(gate, NMOS_TOP)
        p = pmos_hold.place(gate, PMOS)
    elif i in (16, 14):
        n = nmos_narrow.below(gate, NMOS_TOP)
        p = pmos_rise.place(gate, PMOS)
    else:
        n = nmos_narrow.below(gate, NMOS_TOP)
        p = pmos_hold.place(gate, PMOS)

    # sources to the rails, gates joined and brought to the input line
    strip(n.left, rails["vss"], n.strip_top)
    strip(p.left, p.strip_bottom, rails["vref"])
    poly(gate, n.poly_top - 0.01, p.poly_bottom + 0.01)
    gate_contact(gate, contact, CONTACT_LOW)
    box(METAL2, contact - WIRE / 2, 0, contact + WIRE / 2, CONTACT_LOW)
    label(METAL2, f"in{i}", contact, 0.15)

    middle = (p.strip_bottom + p.strip_top) / 2
    if i in (17, 15):
        # a half: out on the pmos drain, the fall branch up to its resistor
        via1(c, middle)
        via2(c, middle)
        outs[i] = middle
        strip(n.right, n.strip_bottom, DRAIN_VIA + 0.08)
        box(METAL1, n.right - 0.08, DRAIN_VIA - 0.08, c + LINK_SHIFT, DRAIN_VIA + 0.08)
        via1(c + LINK_SHIFT, DRAIN_VIA)
        links[i] = DRAIN_VIA
    elif i in (16, 14):
        # b half: out on the nmos drain, the rise branch up to its resistor
        strip(n.right, n.strip_bottom, DRAIN_VIA + 0.08)
        box(METAL1, min(n.right, c) - 0.08, DRAIN_VIA - 0.08, max(n.right, c) + 0.08, DRAIN_VIA + 0.08)
        via1(c, DRAIN_VIA)
        via2(c, DRAIN_VIA)
        outs[i] = DRAIN_VIA
        box(METAL1, p.right - 0.08, middle - 0.08, c + LINK_SHIFT, middle + 0.08)
        via1(c + LINK_SHIFT, middle)
        links[i] = middle
    else:
        box(METAL1, min(n.right, p.right) - 0.08, n.strip_bottom, max(n.right, p.right) + 0.08, p.strip_top)
        via1(c, DRAIN_VIA)
        via2(c, DRAIN_VIA)
        outs[i] = DRAIN_VIA

# b6a: two devices in series on each rail, in13 on the rail side and en or enb on the plate side
c = centre[index.index(13)]
outer_gate = c - GATE_SHIFT - 1.2
inner_gate = c - GATE_SHIFT
outer_n = nmos_narrow.below(outer_gate, NMOS_TOP)
inner_n = nmos_narrow.below(inner_gate, NMOS_TOP)
outer_p = pmos_hold.place(outer_gate, PMOS)
inner_p = pmos_hold.place(inner_gate, PMOS)
# one implant over the pair, whose own implants would leave a notch between them
box(PSD, outer_p.active_left - 0.18, PMOS - 0.3, inner_p.active_right + 0.18, inner_p.top + 0.3)
strip(outer_n.left, rails["vss"], outer_n.strip_top)
strip(outer_p.left, outer_p.strip_bottom, rails["vref"])
nmos_middle = (outer_n.strip_bottom + outer_n.strip_top) / 2
pmos_middle = (outer_p.strip_bottom + outer_p.strip_top) / 2
box(METAL1, outer_n.right - 0.08, nmos_middle - 0.08, inner_n.left + 0.08, nmos_middle + 0.08)
box(METAL1, outer_p.right - 0.08, pmos_middle - 0.08, inner_p.left + 0.08, pmos_middle + 0.08)
box(METAL1, min(inner_n.right, inner_p.right) - 0.08, inner_n.strip_bottom, max(inner_n.right, inner_p.right) + 0.08, inner_p.strip_top)
via1(c, pmos_middle)
via2(c, pmos_middle)
outs[13] = pmos_middle

# enable complement on vdd, mirrored so that its contact meets the en line and its drain the enb line
in13 = outer_gate - CONTACT_SHIFT
en = inner_gate - CONTACT_SHIFT
enable_gate = en - CONTACT_SHIFT
enable_p = pmos_enable.place(enable_gate, ENABLE_PMOS, mirrored=True)
enable_n = nmos_narrow.place(enable_gate, ENABLE_NMOS, mirrored=True)
enable_contact = (enable_p.top + enable_n.bottom) / 2
enb = enable_p.left
strip(enable_p.right, rails["vdd"], enable_p.strip_top)
strip(enable_n.right, enable_n.strip_bottom, rails["vss"])
box(METAL1, min(enable_p.left, enable_n.left) - 0.08, enable_p.strip_bottom, max(enable_p.left, enable_n.left) + 0.08, enable_n.strip_top)
poly(enable_gate, enable_p.poly_top - 0.01, enable_n.poly_bottom + 0.01)
gate_contact(enable_gate, en, enable_contact)
via1(enb, enable_contact)
box(METAL2, en - WIRE / 2, 0, en + WIRE / 2, CONTACT_LOW)
box(METAL2, enb - WIRE / 2, enable_contact, enb + WIRE / 2, CONTACT_HIGH)
label(METAL2, "en", en, 0.15)
# own well and tap on vdd
vdd_tap = pcell("ntap1", w="1u", l="0.78u")
top.insert(pya.DCellInstArray(vdd_tap.cell_index(), pya.DTrans(enable_gate - 0.5, VDD_TAP)))
box(NWELL, min(enable_p.active_left, enable_gate - 0.5) - 0.31, VDD_TAP - 0.24,
    max(enable_p.active_right, enable_gate + 0.5) + 0.31, enable_p.top + 0.31)

# b6a gates: in13 to both rails' outer devices, en low and enb high on the inner ones
poly(outer_gate, outer_n.poly_top - 0.01, outer_p.poly_bottom + 0.01)
gate_contact(outer_gate, in13, CONTACT_LOW)
box(METAL2, in13 - WIRE / 2, 0, in13 + WIRE / 2, CONTACT_LOW)
label(METAL2, "in13", in13, 0.15)
poly(inner_gate, inner_n.poly_top - 0.01, CONTACT_LOW + 0.15)
gate_contact(inner_gate, en, CONTACT_LOW)
poly(inner_gate, CONTACT_HIGH - 0.15, inner_p.poly_bottom + 0.01)
box(GATPOLY, en - 0.15, CONTACT_HIGH - 0.15, inner_gate + 0.065, CONTACT_HIGH + 0.15)
square(CONT, en, CONTACT_HIGH, 0.16)
box(METAL1, enb - PAD / 2, CONTACT_HIGH - PAD / 2, en + PAD / 2, CONTACT_HIGH + PAD / 2)
via1(enb, CONTACT_HIGH)

# rhigh resistors of the b8 and b7 halves, straight and each in its own row: the out end on the
# column's line, the driver end at the far side and back down to a track
far_ends = {}
for row, i in enumerate((17, 16, 15, 14)):
    w, l = sizes[i]
    cell = pcell("rhigh", w=f"{w}u", l=f"{l}u", b=0)
    heads = sorted((s.dbox for s in cell.shapes(METAL1).each() if s.is_box()), key=lambda b: b.center().y)
    head_shift = -heads[0].center().y
    c = centre[index.index(i)]
    y = RESISTOR_BASE + row * RESISTOR_PITCH
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.R270, c + head_shift, y + w / 2)))
    via1(c, y, PAD)
    via2(c, y)
    far = c + head_shift + heads[1].center().y
    via1(far, y, PAD)
    far_ends[i] = (far, y)

# tracks: b8a highest and b7b lowest, so that no riser or drop crosses another net's track.
# A retune that lets a drop land on a higher track stops the script instead of shorting them
spans = {i: (centre[index.index(i)] + LINK_SHIFT, far_ends[i][0]) for i in far_ends}
for i in spans:
    for above in (j for j in spans if j > i):
        if spans[above][0] - 0.5 < spans[i][1] < spans[above][1] + 0.5:
            fail(f"the xr{i} drop at {spans[i][1]:.2f} um crosses the xr{above} track")
for i, (start, far) in spans.items():
    track = TRACK_BASE + (i - 14) * TRACK_PITCH
    y = far_ends[i][1]
    box(METAL2, start - WIRE / 2, links[i], start + WIRE / 2, track + WIRE / 2)
    box(METAL2, start - WIRE / 2, track - WIRE / 2, far + WIRE / 2, track + WIRE / 2)
    box(METAL2, far - WIRE / 2, track - WIRE / 2, far + WIRE / 2, y)

# outputs straight up to the top edge
for k in range(COLUMNS):
    i, c = index[k], centre[k]
    box(METAL3, c - OUT_WIRE / 2, outs[i] - PAD / 2, c + OUT_WIRE / 2, HEIGHT)
    label(METAL3, f"out{i}", c, HEIGHT - 0.15)

# one flat cell without the pcells' own texts and buried layer, because the taps' sub! and well
# would name nets in extraction, and the ntap's nBuLay would add spacings to the n+ beside it
top.flatten(-1, True)
top.shapes(NBULAY).clear()
for layer in layout.layer_indexes():
    if layer not in TEXT.values():
        for text in [s for s in top.shapes(layer).each() if s.is_text()]:
            top.shapes(layer).erase(text)

save(layout, "cdac_driver", 1200, 300)

extent = top.dbbox()
print(f"cdac_driver {extent.width():.2f} um x {extent.height():.2f} um, {extent.area():.1f} um2")
print("outputs at x = " + " ".join(f"{centre[k] - extent.left:.2f}" for k in range(COLUMNS)) + " um from the left edge")
