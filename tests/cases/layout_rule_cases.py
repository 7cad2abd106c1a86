import klayout.db as db

TOP = "case"

ACTIV = (1, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
UPPER_METALS = [METAL2, METAL3, METAL4, METAL5]


def write(path, shapes, top=TOP):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for left, bottom, right, top_edge in boxes:
            cell.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


# a line 5 um or longer with a shorter one of the given run beside it, on each layer
def metal_pair(path, layers, width, gap, run, neighbour=0.2, extra=None):
    length = max(5.0, run + 2.0)
    pair = [(0, 0, width, length), (width + gap, 1.0, width + gap + neighbour, 1.0 + run)]
    shapes = {layer: pair for layer in layers}
    shapes.update(extra or {})
    return write(path, shapes)


# substrate tie

def tie_and_far_nplus(path):
    return write(path, {ACTIV: [(0, 0, 1, 1), (5, 0, 26, 1)], PSD: [(0, 0, 1, 1)]})


def tie_and_near_nplus(path):
    return write(path, {ACTIV: [(0, 0, 1, 1), (5, 0, 20.5, 1)], PSD: [(0, 0, 1, 1)]})


def tie_and_diagonal_nplus(path):
    return write(path, {ACTIV: [(0, 0, 1, 1), (14, 14, 16, 16)], PSD: [(0, 0, 1, 1)]})


def far_nplus_in_nwell(path):
    return write(path, {ACTIV: [(0, 0, 1, 1), (5, 0, 26, 1)], PSD: [(0, 0, 1, 1)],
                        NWELL: [(4, -1, 27, 2)]})


def tie_in_nwell_only(path):
    return write(path, {ACTIV: [(0, 0, 1, 1), (5, 0, 10, 1)], PSD: [(0, 0, 1, 1)],
                        NWELL: [(-1, -1, 2, 2)]})


def nplus_without_tie(path):
    return write(path, {ACTIV: [(5, 0, 10, 1)]})


# wide metal lines

def metal1_wide_close(path):
    return metal_pair(path, [METAL1], width=0.5, gap=0.2, run=3.0)


def metal1_wide_clear(path):
    return metal_pair(path, [METAL1], width=0.5, gap=0.23, run=3.0)


def metal1_both_wide_close(path):
    return metal_pair(path, [METAL1], width=0.5, gap=0.2, run=3.0, neighbour=0.5)


def metal1_narrow_close(path):
    return metal_pair(path, [METAL1], width=0.3, gap=0.2, run=3.0)


def metal1_short_run(path):
    return metal_pair(path, [METAL1], width=0.5, gap=0.2, run=1.0)


def metal1_huge_close(path):
    return metal_pair(path, [METAL1], width=12.0, gap=0.5, run=12.0)


def metal1_huge_clear(path):
    return metal_pair(path, [METAL1], width=12.0, gap=0.62, run=12.0)


def metal1_huge_short_run(path):
    return metal_pair(path, [METAL1], width=12.0, gap=0.5, run=10.0)


def upper_metals_wide_close(path):
    return metal_pair(path, UPPER_METALS, width=0.45, gap=0.23, run=3.0)


def upper_metals_wide_clear(path):
    return metal_pair(path, UPPER_METALS, width=0.45, gap=0.25, run=3.0)


def upper_metals_narrow_close(path):
    return metal_pair(path, UPPER_METALS, width=0.39, gap=0.23, run=3.0)


def upper_metals_huge_close(path):
    return metal_pair(path, UPPER_METALS, width=12.0, gap=0.5, run=12.0)


def upper_metals_huge_clear(path):
    return metal_pair(path, UPPER_METALS, width=12.0, gap=0.62, run=12.0)


def topmetal2_wide_close(path):
    return metal_pair(path, [TOPMETAL2], width=6.0, gap=4.0, run=60.0)


def topmetal2_wide_clear(path):
    return metal_pair(path, [TOPMETAL2], width=6.0, gap=5.2, run=60.0)


def topmetal2_inductor_close(path):
    return metal_pair(path, [TOPMETAL2], width=6.0, gap=4.0, run=60.0, extra={IND: [(-1, -1, 6, 63)]})


# broken inputs

def other_top_cell(path):
    return write(path, {METAL1: [(0, 0, 1, 1)]}, top="other")


def empty_top_cell(path):
    return write(path, {})


def garbled_file(path):
    path.write_bytes(bytes(range(256)) * 8)
    return path
