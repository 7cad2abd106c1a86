import os
import sys
from collections import Counter

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from output import save  # noqa: E402

UNITS = {f"b{k}{half}": 2 ** (k - 1) for k in range(8, 0, -1) for half in "ab"} | {"b0": 1, "bd": 1}

# the driver edge, left to right
PINS = list(UNITS)

SYMBOLS = dict(A="b8a", a="b8b", B="b7a", b="b7b", C="b6a", c="b6b", D="b5a", d="b5b", E="b4a", e="b4b",
               F="b3a", f="b3b", G="b2a", g="b2b", H="b1a", h="b1b", I="b0", i="bd")

# the array inside its ring of dummies, top row first; '.' is a dummy. Every group from b8 to b2 is
# symmetric about the centre. A unit beside the ring loses some capacitance to the top plate, and a
# track picks some up through the gaps between the plates it passes under, so the places along the
# edge are shared out to balance each group's tracks rather than in proportion to its weight.
PLACES = [
    "..dbbbbadabBBbaDABBBBD..",
    "..dbbbbadabBBbaDABBBBD..",
    "ccabbbbadabBBbaDABBBBACC",
    "ccabAbaadabBBbaDAaBABACC",
    "ccaAAaaadcbBBbCDAaaAAACA",
    "acaAAaaadcbBBbCDAaaAAACA",
    "acaAAaaaccbBBbCCAaaAAACA",
    "aaaAAaaAccbBBbCCAaaAAACA",
    "aaaAAaaAccbBBbCCAaaAAAAA",
    "aaaAAaaAEegIfFeEAaaAAAAA",
    "aaaAAaaAEeGHfFeEAaaAAAAA",
    "AAAAAaaAEeFfhGeEAaaAAaaa",
    "AAAAAaaAEeFfigeEAaaAAaaa",
    "AAAAAaaACCbBBbccAaaAAaaa",
    "ACAAAaaACCbBBbccAaaAAaaa",
    "ACAAAaaACCbBBbccaaaAAaca",
    "ACAAAaaADCbBBbcdaaaAAaca",
    "ACAAAaaADCbBBbcdaaaAAacc",
    "CCABABaADabBBbadaabAbacc",
    "CCABBBBADabBBbadabbbbacc",
    "..DBBBBADabBBbadabbbbd..",
    "..DBBBBADabBBbadabbbbd..",
]

# geometry in um
PITCH = 3.04
PLATE = 1.39
CHANNEL = 10.2
WIRE = 0.20
VIA = 0.19
TOP_VIA = 0.42
SPREAD = 2.1
BUS_PITCH = 0.5
BUS_TOP = CHANNEL - 0.6
PIN_PITCH = 4.2

# the top plate ends short of the edge units' outer sides: the ring's TopMetal1 must enclose each
# dummy's via (0.64 um from its centre) and keep 1.64 um (TM1.b) from the plate
SHEET_SPACE = 1.70
SHEET = PITCH - 0.64 - SHEET_SPACE

# via landing below the capacitor, in the plate's own enclosure, on a metal4 pad of the least area
LANDING = -1.09
ENDCAP = VIA / 2 + 0.05
PAD = (0.29, 0.5)

# tracks run on metal3 under the active units, which couples them less to the plates they pass, and
# change to metal4 under the bottom row of dummies to cross the buses
SWITCH = CHANNEL + PITCH / 2

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("cdac")
METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (layout.layer(n, 0) for n in (10, 29, 30, 49, 50, 66, 67))
TOP_VIA1, TOP_METAL1 = layout.layer(125, 0), layout.layer(126, 0)
METAL2_TEXT, TOP_METAL1_TEXT = layout.layer(10, 25), layout.layer(126, 25)


def fail(message):
    """klayout -r ends a SystemExit with a string silently and with status 0."""
    print(f"cdac layout: {message}", file=sys.stderr)
    sys.exit(1)


def box(layer, left, bottom, right, top_edge):
    top.shapes(layer).insert(pya.DBox(left, bottom, right, top_edge))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def region(boxes):
    found = pya.Region()
    for b in boxes:
        found.insert(pya.DBox(*b).to_itype(layout.dbu))
    return found.merged()


# places: grid column and row from the lower left, ring included
rows = len(PLACES) + 2
columns = len(PLACES[0]) + 2
group_at = {}
for line, text in enumerate(PLACES):
    for index, symbol in enumerate(text):
        if symbol != ".":
            group_at[(index + 1, rows - 2 - line)] = SYMBOLS[symbol]

counts = Counter(group_at.values())
if counts != Counter(UNITS):
    fail(f"the map holds {dict(counts)}")
for (column, row), name in group_at.items():
    if name not in ("b1a", "b1b", "b0", "bd") and group_at.get((columns - 1 - column, rows - 1 - row)) != name:
        fail(f"{name} at column {column}, row {row} has no twin about the centre")


def centre(column, row):
    return (column + 0.5) * PITCH, CHANNEL + (row + 0.5) * PITCH


def cell_box(column, row):
    x, y = centre(column, row)
    return x - PITCH / 2, y - PITCH / 2, x + PITCH / 2, y + PITCH / 2


# units, active and dummy alike
unit = layout.create_cell("cmim", "SG13_dev", {"w": "1.58u", "l": "1.58u"})
if unit is None:
    fail("no cmim pcell: set KLAYOUT_PATH to the kit's klayout folder")
for column in range(columns):
    for row in range(rows):
        x, y = centre(column, row)
        top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(x - 0.79, y - 0.79)))

# top plate over the active units, and a vss island over the dummies at the spacing TM1.b asks
active = region(cell_box(*place) for place in group_at)
sheet = active.sized(round(-(PITCH / 2 - SHEET) / layout.dbu))
outline = pya.Region(pya.DBox(0, CHANNEL, columns * PITCH, CHANNEL + rows * PITCH).to_itype(layout.dbu))
inset = round(-(PITCH / 2 - PLATE) / layout.dbu)
island = outline - sheet.sized(round(SHEET_SPACE / layout.dbu))
top.shapes(TOP_METAL1).insert(sheet)
top.shapes(TOP_METAL1).insert(island)

# dummy bottom plates joined into one, tied to their island at the four corners
dummies = region(cell_box(c, r) for c in range(columns) for r in range(rows) if (c, r) not in group_at)
top.shapes(METAL5).insert((dummies.sized(inset) + (outline - outline.sized(inset))).merged())
for column, row in ((1, 1), (columns - 1, 1), (1, rows - 1), (columns - 1, rows - 1)):
    square(TOP_VIA1, column * PITCH, CHANNEL + row * PITCH, TOP_VIA)

# bus levels in the channel from the top: the long buses of b8 to b5 alternate with the short ones
BUSES = ["b8a", "b4a", "b8b", "b4b", "b7a", "b3a", "b7b", "b3b", "b6a", "b2a", "b6b", "b2b",
         "b5a", "b1a", "b5b", "b1b", "b0", "bd"]
level = {name: k for k, name in enumerate(BUSES)}
FIRST_PIN = columns * PITCH / 2 - 8 * PIN_PITCH
pin_x = {name: FIRST_PIN + k * PIN_PITCH for k, name in enumerate(PINS)}
bus_y = {name: BUS_TOP - level[name] * BUS_PITCH for name in PINS}


# one track a group in each column, under the plates and spread across them, the a halves left of
# the b halves so that the two halves of a weight are not neighbours
def halves(name):
    return name[-1] == "b", PINS.index(name)


tracks = {name: [] for name in PINS}
for column in range(1, columns - 1):
    here = sorted({group_at[(column, r)] for r in range(rows) if (column, r) in group_at}, key=halves)
    x_column = centre(column, 0)[0]
    for k, name in enumerate(here):
        x = round(x_column if len(here) == 1 else x_column - SPREAD / 2 + SPREAD * k / (len(here) - 1), 3)
        ys = [centre(column, r)[1] + LANDING for r in range(rows) if group_at.get((column, r)) == name]
        for y in ys:
            square(VIA4, x, y, VIA)
            box(METAL4, x - PAD[0] / 2, y - PAD[1] / 2, x + PAD[0] / 2, y + PAD[1] / 2)
            square(VIA3, x, y, VIA)
        box(METAL3, x - WIRE / 2, SWITCH - ENDCAP, x + WIRE / 2, max(ys) + ENDCAP)
        square(VIA3, x, SWITCH, VIA)
        box(METAL4, x - WIRE / 2, bus_y[name] - ENDCAP, x + WIRE / 2, SWITCH + ENDCAP)
        tracks[name].append(x)

# buses on metal3, and the drops to the driver edge on metal2 so that they cross the tracks freely
for name in PINS:
    y, x = bus_y[name], pin_x[name]
    box(METAL3, min(tracks[name] + [x]) - ENDCAP, y - WIRE / 2, max(tracks[name] + [x]) + ENDCAP, y + WIRE / 2)
    for track in tracks[name]:
        square(VIA3, track, y, VIA)
    square(VIA2, x, y, VIA)
    box(METAL2, x - WIRE / 2, 0, x + WIRE / 2, y + ENDCAP)
    top.shapes(METAL2_TEXT).insert(pya.DText(name, pya.DTrans(x, 0.2)))

# the top plate and the ring
middle_x, middle_y = centre(columns / 2 - 0.5, rows / 2 - 0.5)
top.shapes(TOP_METAL1_TEXT).insert(pya.DText("top", pya.DTrans(middle_x, middle_y)))
top.shapes(TOP_METAL1_TEXT).insert(pya.DText("vss", pya.DTrans(PITCH, CHANNEL + PITCH)))

top.flatten(-1, True)

save(layout, "cdac", 640, 640)

extent = top.dbbox()
print(f"cdac {extent.width():.2f} um x {extent.height():.2f} um, first pin at x = {FIRST_PIN:.2f} um on metal2")
