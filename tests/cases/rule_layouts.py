# ------------------------------------------------------------------
# rule_layouts.py  Small GDS layouts for the LU.b and spacing tests
# ------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

# Kept apart from tatune.rules so that a wrong layer number there shows.
LAYERS = {
    "Activ":     (1, 0),
    "pSD":       (14, 0),
    "NWell":     (31, 0),
    "IND":       (27, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

TOP = "RULES"


class Drawing:
    def __init__(self, layout, cell, rotate=False, mirror=False):
        self.layout = layout
        self.cell = cell
        turn = db.DCplxTrans(1, 90 if rotate else 0, False, 0, 0)
        flip = db.DCplxTrans(1, 180 if mirror else 0, mirror, 0, 0)
        self.trans = turn * flip

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(self.trans * db.DBox(x1, y1, x2, y2))


# ------------------------------------------------------------------
# LU.b  ptap at x -1..0, N+ strips to its right
# ------------------------------------------------------------------
def tie(draw, in_nwell=False):
    draw.rect("Activ", -1, 0, 0, 1)
    draw.rect("pSD", -1.2, -0.2, 0.2, 1.2)
    if in_nwell:
        draw.rect("NWell", -2, -1, 1, 2)


def nplus_strip(start, end):
    def build(draw):
        tie(draw)
        draw.rect("Activ", start, 0.25, end, 0.75)
    return build


def nplus_diagonal(offset):
    # 0.3 um square whose far corner lies offset um along x and y from the tie's corner
    def build(draw):
        tie(draw)
        draw.rect("Activ", offset - 0.3, 0.7 + offset, offset, 1 + offset)
    return build


def guard_ring(end):
    # 60 um ring tie, 1 um wide, with an N+ strip across its middle from x 6 um
    def build(draw):
        for x1, y1, x2, y2 in ((0, 0, 60, 1), (0, 59, 60, 60), (0, 1, 1, 59), (59, 1, 60, 59)):
            draw.rect("Activ", x1, y1, x2, y2)
            draw.rect("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
        draw.rect("Activ", 6, 29.75, end, 30.25)
    return build


def tie_in_nwell(draw):
    tie(draw, in_nwell=True)
    draw.rect("Activ", 5, 0.25, 15, 0.75)


def nplus_in_nwell(draw):
    draw.rect("NWell", 99, -1, 131, 2)
    draw.rect("Activ", 100, 0.25, 130, 0.75)


def pplus_far(draw):
    tie(draw)
    draw.rect("Activ", 5, 0.25, 40, 0.75)
    draw.rect("pSD", 4.8, 0.05, 40.2, 0.95)


# ------------------------------------------------------------------
# Wide-metal spacing  wide line at x 0..width, other line to its right
# ------------------------------------------------------------------
def lines(layer, width, space, other, run, shift=0.0, ind=False):
    def build(draw):
        draw.rect(layer, 0, 0, width, run)
        draw.rect(layer, width + space, shift, width + space + other, shift + run)
        if ind:
            draw.rect("IND", -1, -1, width + space + other + 1, run + shift + 1)
    return build


def tabbed_line(tab):
    # 0.2 um line widened to 0.31 um on its far side over a tab of the given length
    def build(draw):
        draw.rect("Metal1", 0, 0, 0.2, 1.5)
        draw.rect("Metal1", -0.11, 0.2, 0, 0.2 + tab)
        draw.rect("Metal1", 0.41, 0, 0.61, 1.5)
    return build


def unequal_wide_lines(draw):
    draw.rect("Metal1", 0, 0, 0.5, 5)
    draw.rect("Metal1", 0.71, 0, 3, 1.9)


def narrow_pair_beside_wide(draw):
    lines("Metal1", 0.30, 0.21, 0.2, 1.5)(draw)
    draw.rect("Metal1", 5, 0, 7, 2)


# name: (expected violations by rule, builder, options)
CASES = {
    # LU.b
    "lu_strip_far":         ({"LU.b": 1}, nplus_strip(5, 25), {}),
    "lu_strip_far_mirror":  ({"LU.b": 1}, nplus_strip(5, 25), {"mirror": True}),
    "lu_strip_just_beyond": ({"LU.b": 1}, nplus_strip(5, 20.01), {}),
    "lu_strip_at_limit":    ({}, nplus_strip(5, 20), {"rotate": True}),
    "lu_strip_inside":      ({}, nplus_strip(5, 19.99), {}),
    "lu_diagonal_far":      ({"LU.b": 1}, nplus_diagonal(14.5), {"rotate": True}),
    "lu_diagonal_near":     ({}, nplus_diagonal(14.0), {}),
    "lu_ring_far":          ({"LU.b": 1}, guard_ring(25), {}),
    "lu_ring_at_limit":     ({}, guard_ring(21), {"mirror": True}),
    "lu_tie_in_nwell":      ({"LU.b": 1}, tie_in_nwell, {}),
    "lu_nplus_in_nwell":    ({}, nplus_in_nwell, {}),
    "lu_pplus_far":         ({}, pplus_far, {}),

    # M1.e
    "m1e_break":            ({"M1.e": 1}, lines("Metal1", 0.31, 0.21, 0.2, 1.5), {}),
    "m1e_break_mirror":     ({"M1.e": 1}, lines("Metal1", 0.31, 0.21, 0.2, 1.5), {"mirror": True}),
    "m1e_break_rotate":     ({"M1.e": 1}, lines("Metal1", 0.31, 0.21, 0.2, 1.5), {"rotate": True}),
    "m1e_break_run":        ({"M1.e": 1}, lines("Metal1", 0.31, 0.21, 0.2, 1.01), {}),
    "m1e_break_offset":     ({"M1.e": 1}, lines("Metal1", 0.31, 0.21, 0.2, 1.5, shift=0.4), {}),
    "m1e_space_at_limit":   ({}, lines("Metal1", 0.31, 0.22, 0.2, 1.5), {}),
    "m1e_width_at_limit":   ({}, lines("Metal1", 0.30, 0.21, 0.2, 1.5), {}),
    "m1e_run_at_limit":     ({}, lines("Metal1", 0.31, 0.21, 0.2, 1.0), {}),
    "m1e_run_short":        ({}, lines("Metal1", 0.31, 0.21, 0.2, 0.9), {}),
    "m1e_offset_short":     ({}, lines("Metal1", 0.31, 0.21, 0.2, 1.5, shift=0.6), {}),
    "m1e_break_tab":        ({"M1.e": 1}, tabbed_line(1.1), {}),
    "m1e_tab_short":        ({}, tabbed_line(0.9), {}),
    "m1e_break_long_short": ({"M1.e": 1}, unequal_wide_lines, {}),
    "m1e_break_short_long": ({"M1.e": 1}, unequal_wide_lines, {"mirror": True}),
    "m1e_wide_elsewhere":   ({}, narrow_pair_beside_wide, {}),

    # Mn.e
    "m2e_break":            ({"M2.e": 1}, lines("Metal2", 0.40, 0.23, 0.2, 1.5), {}),
    "m3e_break":            ({"M3.e": 1}, lines("Metal3", 0.40, 0.23, 0.2, 1.5), {}),
    "m3e_break_mirror":     ({"M3.e": 1}, lines("Metal3", 0.40, 0.23, 0.2, 1.5), {"mirror": True}),
    "m4e_break":            ({"M4.e": 1}, lines("Metal4", 0.40, 0.23, 0.2, 1.5), {}),
    "m5e_break":            ({"M5.e": 1}, lines("Metal5", 0.40, 0.23, 0.2, 1.5), {}),
    "m3e_space_at_limit":   ({}, lines("Metal3", 0.40, 0.24, 0.2, 1.5), {}),
    "m3e_width_at_limit":   ({}, lines("Metal3", 0.39, 0.23, 0.2, 1.5), {}),
    "m3e_run_short":        ({}, lines("Metal3", 0.40, 0.23, 0.2, 0.9), {}),

    # M1.f and Mn.f
    "m1f_break":            ({"M1.f": 1}, lines("Metal1", 10.5, 0.5, 10.5, 11), {}),
    "m2f_break":            ({"M2.f": 1}, lines("Metal2", 10.5, 0.5, 10.5, 11), {}),
    "m2f_break_rotate":     ({"M2.f": 1}, lines("Metal2", 10.5, 0.5, 10.5, 11), {"rotate": True}),
    "m2f_break_one_wide":   ({"M2.f": 1}, lines("Metal2", 10.5, 0.5, 0.2, 11), {"mirror": True}),
    "m5f_break":            ({"M5.f": 1}, lines("Metal5", 10.5, 0.5, 10.5, 11), {}),
    "m2f_space_at_limit":   ({}, lines("Metal2", 10.5, 0.6, 10.5, 11), {}),
    "m2f_width_at_limit":   ({}, lines("Metal2", 10.0, 0.5, 10.0, 11), {}),
    "m2f_run_at_limit":     ({}, lines("Metal2", 10.5, 0.5, 10.5, 10), {}),

    # TM2.bR
    "tm2_break":            ({"TM2.bR": 1}, lines("TopMetal2", 5.5, 4.5, 2.0, 55), {}),
    "tm2_break_mirror":     ({"TM2.bR": 1}, lines("TopMetal2", 5.5, 4.5, 2.0, 55), {"mirror": True}),
    "tm2_space_at_limit":   ({}, lines("TopMetal2", 5.5, 5.0, 2.0, 55), {}),
    "tm2_width_at_limit":   ({}, lines("TopMetal2", 5.0, 4.5, 2.0, 55), {}),
    "tm2_run_at_limit":     ({}, lines("TopMetal2", 5.5, 4.5, 2.0, 50), {}),
    "tm2_inside_ind":       ({}, lines("TopMetal2", 5.5, 4.5, 2.0, 55, ind=True), {}),
}


def write_case(folder, name):
    _, build, options = CASES[name]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)
    build(Drawing(layout, cell, **options))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def write_two_tops(folder):
    layout = db.Layout()
    for name in ("LEFT", "RIGHT"):
        cell = layout.create_cell(name)
        lines("Metal1", 0.31, 0.21, 0.2, 1.5)(Drawing(layout, cell))
    path = Path(folder) / "two_tops.gds"
    layout.write(str(path))
    return path


def write_hierarchy(folder):
    # the strip sits in a placed subcell, so it only shows when flattened
    layout = db.Layout()
    top = layout.create_cell(TOP)
    strip = layout.create_cell("STRIP")
    Drawing(layout, top).rect("Activ", -1, 0, 0, 1)
    Drawing(layout, top).rect("pSD", -1.2, -0.2, 0.2, 1.2)
    Drawing(layout, strip).rect("Activ", 0, 0.25, 20, 0.75)
    top.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(5.0, 0.0)))
    path = Path(folder) / "hierarchy.gds"
    layout.write(str(path))
    return path


def write_empty_cell(folder):
    layout = db.Layout()
    layout.create_cell("EMPTY")
    path = Path(folder) / "empty_cell.gds"
    layout.write(str(path))
    return path


def write_no_cells(folder):
    path = Path(folder) / "no_cells.gds"
    db.Layout().write(str(path))
    return path


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return {name: write_case(folder, name) for name in CASES}


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rule_layouts.py FOLDER")
    for path in write_all(sys.argv[1]).values():
        print(path)
