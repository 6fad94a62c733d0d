#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_png.py    Small picture of a drawn leaf for the docs
# ------------------------------------------------------------------------------
"""Draw build/layout/CELL.gds into doc/layout_CELL.png.

Runs under KLayout in batch (klayout -zz -r scripts/layout_png.py -rd cell=NAME)
or under a Python that has the klayout module (python3 scripts/layout_png.py NAME).
"""

import argparse
import pathlib
import sys

try:
    import klayout.lay as lay
except ImportError:
    import pya as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
MAX_BYTES = 150_000

# ------------------------------------------------------------------------------
# Layers drawn, bottom to top
# ------------------------------------------------------------------------------
# GDS layer, datatype, fill colour, stipple index
LAYERS = [
    (64, 20, 0x7f7f00, 1),   # nwell
    (65, 20, 0x00a000, 0),   # diffusion
    (65, 44, 0x006000, 0),   # tap
    (66, 20, 0xd00000, 0),   # poly
    (66, 13, 0xff80c0, 5),   # poly resistor marker
    (67, 20, 0x6060ff, 2),   # local interconnect
    (68, 20, 0x00c0c0, 3),   # metal1
    (69, 20, 0xc000c0, 4),   # metal2
    (70, 20, 0xe08000, 6),   # metal3
    (89, 44, 0x804000, 7),   # MIM capacitor
    (71, 20, 0x404040, 8),   # metal4
]


def render(cell: str, width: int) -> pathlib.Path:
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.is_file():
        raise SystemExit(f"layout_png: {gds} is missing; run make layouts first")
    out = ROOT / "doc" / f"layout_{cell}.png"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"layout_png: {gds} has no cell {cell}")
    view.select_cell(top.cell_index(), index)
    view.clear_layers()
    for layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = max(120, int(width * box.height() / max(box.width(), 1e-9)))
    while True:
        view.save_image(str(out), width, height)
        if out.stat().st_size <= MAX_BYTES or width <= 300:
            break
        width = int(width * 0.8)
        height = int(height * 0.8)
    if out.stat().st_size > MAX_BYTES:
        raise SystemExit(f"layout_png: {out} is {out.stat().st_size} bytes, over {MAX_BYTES}")
    return out


def main() -> int:
    if "cell" in globals():
        print(render(globals()["cell"], 1200))
        return 0
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+", help="leaf names, as in build/layout/CELL.gds")
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels")
    args = parser.parse_args()
    for cell in args.cells:
        print(render(cell, args.width))
    return 0


if __name__ == "__main__" or "cell" in globals():
    status = main()
    if status:
        sys.exit(status)
