# ------------------------------------------------------------------
# rules.py  Latch-up tie distance and wide-metal spacing on GDS
# ------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# IHP SG13G2 GDS layers (layer, datatype)
LAYERS = {
    "Activ":       (1, 0),
    "nSD.block":   (7, 21),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "DigiSub":     (60, 0),
    "IND":         (27, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

LU_B_UM = 20.0
CIRCLE_SIDES = 128

# Wide-metal spacing: rule, layer, space, wider than, parallel run above (um)
WIDE_SPACING = [
    ("M1.e",   "Metal1",    0.22,  0.30,  1.0),
    ("M1.f",   "Metal1",    0.60, 10.00, 10.0),
    ("M2.e",   "Metal2",    0.24,  0.39,  1.0),
    ("M2.f",   "Metal2",    0.60, 10.00, 10.0),
    ("M3.e",   "Metal3",    0.24,  0.39,  1.0),
    ("M3.f",   "Metal3",    0.60, 10.00, 10.0),
    ("M4.e",   "Metal4",    0.24,  0.39,  1.0),
    ("M4.f",   "Metal4",    0.60, 10.00, 10.0),
    ("M5.e",   "Metal5",    0.24,  0.39,  1.0),
    ("M5.f",   "Metal5",    0.60, 10.00, 10.0),
    ("TM2.bR", "TopMetal2", 5.00,  5.00, 50.0),
]


class RuleError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Layout access
# ------------------------------------------------------------------
class FlatLayout:
    def __init__(self, path, cell_name=None):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"{path}: no such layout file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except Exception as error:
            raise RuleError(f"{path}: unreadable layout ({error})") from error

        tops = list(self.layout.top_cells())
        if not tops:
            raise RuleError(f"{path}: layout holds no cells")
        if cell_name is None:
            if len(tops) > 1:
                names = ", ".join(sorted(cell.name for cell in tops))
                raise RuleError(f"{path}: several top cells ({names}), name one with --cell")
            self.cell = tops[0]
        else:
            self.cell = self.layout.cell(cell_name)
            if self.cell is None:
                raise RuleError(f"{path}: no cell named {cell_name}")
        if self.cell.bbox().empty():
            raise RuleError(f"{path}: cell {self.cell.name} holds no shapes")

    def dbu(self, um):
        return round(um / self.layout.dbu)

    def um(self, value):
        return value * self.layout.dbu

    def um2(self, area):
        return area * self.layout.dbu ** 2

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        return region


def place(flat, box):
    return (f"({flat.um(box.left):.3f}, {flat.um(box.bottom):.3f})"
            f"-({flat.um(box.right):.3f}, {flat.um(box.top):.3f}) um")


# ------------------------------------------------------------------
# LU.b  N+ Activ in the substrate within 20 um of a ptap
# ------------------------------------------------------------------
def latchup_ties(flat):
    # The layers follow the common derivations of the kit's KLayout DRC deck.
    # N+ Activ is Activ without pSD or nSD.block, a ptap is Activ with pSD,
    # and both count only in the p-substrate, which is everything outside
    # NWell, PWell.block and the border of DigiSub. GatPoly and ThickGateOx
    # take no part, so a gate counts as N+ Activ.
    activ = flat.region("Activ")
    psd = flat.region("pSD")
    digisub = flat.region("DigiSub")
    digisub_border = digisub - digisub.sized(-max(1, flat.dbu(0.001)))
    substrate = activ - flat.region("PWell.block") - flat.region("NWell") - digisub_border
    ptap = (activ & psd) & substrate
    nplus = (activ - (psd + flat.region("nSD.block"))) & substrate

    # The reach of the ties is a 128-gon inside the 20 um circle, so a part
    # can be flagged up to 6 nm early on a diagonal, never late.
    radius = flat.dbu(LU_B_UM)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                         for k in range(CIRCLE_SIDES)])
    reach = ptap.minkowski_sum(circle) if not ptap.is_empty() else db.Region()
    beyond = nplus - reach

    violations = [f"LU.b  N+ Activ beyond {LU_B_UM:g} um of a ptap at {place(flat, part.bbox())}, "
                  f"area {flat.um2(part.area()):.3f} um2"
                  for part in beyond.each()]
    figures = {"ptap_count": ptap.merged().count(),
               "nplus_area_um2": flat.um2(nplus.area())}
    return violations, figures


# ------------------------------------------------------------------
# Wide-metal spacing  M1.e, M1.f, Mn.e, Mn.f, TM2.bR
# ------------------------------------------------------------------
def projected_run(part, other):
    # length of part's shadow on the other edge
    dx, dy = other.dx(), other.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    along = [((point.x - other.p1.x) * dx + (point.y - other.p1.y) * dy) / length
             for point in (part.p1, part.p2)]
    return max(0.0, min(max(along), length) - max(min(along), 0.0))


def wide_parts(edge, wide):
    # pieces of an edge that lie on the border of a wide line
    nearby = db.Edges([shape.edge for shape in wide.each_touching(edge.bbox())])
    return db.Edges([edge]) & nearby


def wide_spacing(flat):
    violations = []
    for rule, layer, space_um, width_um, run_um in WIDE_SPACING:
        metal = flat.region(layer)
        if metal.is_empty():
            continue
        drawn = metal - flat.region("IND") if rule == "TM2.bR" else metal

        # A line is wide where it survives an opening by half the limit, so
        # a line of exactly the limit width drops out.
        half = flat.dbu(width_um / 2)
        wide = db.Shapes()
        wide.insert(drawn.sized(-half).sized(half).edges())
        if wide.is_empty():
            continue

        # Gaps come from the single-layer space check, which shields
        # correctly. A two-layer check against the wide part missed gaps
        # between wide lines of unequal length, because the metal's own
        # edges shielded them. The run is taken from the wide part alone.
        run = flat.dbu(run_um)
        for pair in metal.space_check(flat.dbu(space_um)).each():
            runs = [projected_run(part, other)
                    for edge, other in ((pair.first, pair.second), (pair.second, pair.first))
                    for part in wide_parts(edge, wide).each()]
            if runs and round(max(runs)) > run:
                violations.append(f"{rule}  space {flat.um(pair.distance()):.3f} um beside a line wider "
                                  f"than {width_um:g} um over {flat.um(max(runs)):.3f} um "
                                  f"at {place(flat, pair.bbox())}")
    return violations


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def measure(path, cell_name=None):
    flat = FlatLayout(path, cell_name)
    latchup, figures = latchup_ties(flat)
    spacing = wide_spacing(flat)
    figures = {"lu_b_violations": len(latchup),
               "wide_space_violations": len(spacing),
               **figures}
    return flat.cell.name, latchup + spacing, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tatune.rules",
                                     description="LU.b and wide-metal spacing on a GDS layout")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--cell", help="top cell (default: the single top cell)")
    args = parser.parse_args(argv)

    try:
        cell, violations, figures = measure(args.layout, args.cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    print(f"rules: {args.layout} cell {cell}")
    for line in violations:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
