# ------------------------------------------------------------------
# plot.py  Writes doc/gyrator.png from the gyrator layout
# ------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]

# IHP SG13G2 GDS layers drawn, bottom to top: name, (layer, datatype), colour
LAYERS = [
    ("NWell",     (31, 0),  0xd8d8d8),
    ("Activ",     (1, 0),   0x20a020),
    ("GatPoly",   (5, 0),   0xd02020),
    ("Metal1",    (8, 0),   0x3050e0),
    ("Metal2",    (10, 0),  0xc040c0),
    ("Metal3",    (30, 0),  0x20b0b0),
    ("Metal4",    (50, 0),  0xb0a020),
    ("Metal5",    (67, 0),  0x808080),
    ("MIM",       (36, 0),  0x604020),
    ("TopMetal1", (126, 0), 0xe08020),
    ("TopMetal2", (134, 0), 0x905010),
]
WIDTH_PX = 900
MAX_BYTES = 200_000


def plot(gds, cell, png, width):
    if not Path(gds).is_file():
        raise SystemExit(f"plot: {gds}: no such layout file, run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"plot: {gds} holds no cell {cell}")
    view.select_cell(top.cell_index(), index)
    view.max_hier()

    for name, (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if name in ("Activ", "GatPoly") else 5
        view.insert_layer(view.end_layers(), props)

    box = top.dbbox()
    height = round(width * box.height() / box.width())
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/plot.py", description=__doc__)
    parser.add_argument("--gds", default=ROOT / "build/layout/gyrator.gds")
    parser.add_argument("--cell", default="gyrator")
    parser.add_argument("--out", default=ROOT / "doc/gyrator.png")
    parser.add_argument("--width", type=int, default=WIDTH_PX)
    args = parser.parse_args(argv)

    plot(args.gds, args.cell, args.out, args.width)
    size = Path(args.out).stat().st_size
    print(f"plot: wrote {args.out}, {size / 1000:.0f} kB")
    if size > MAX_BYTES:
        print(f"plot: {args.out} is over {MAX_BYTES // 1000} kB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
