"""Render a GDS cell to a PNG with KLayout (run with $PYTHON_EXE).

usage: layout_png.py GDS PNG [WIDTH]
"""

import sys

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers, bottom up: (layer, datatype, colour)
LAYERS = [
    (64, 20, 0xd0d0ff),   # nwell
    (65, 20, 0x40c040),   # diffusion
    (66, 20, 0xe04040),   # poly
    (67, 20, 0x9060c0),   # li
    (68, 20, 0x4080ff),   # metal1
    (69, 20, 0xff80c0),   # metal2
    (70, 20, 0x40c0c0),   # metal3
    (71, 20, 0xc0a040),   # metal4
    (89, 44, 0x606060),   # capm
]


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__.strip())
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 1600

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    if top is None:
        sys.exit(f"{gds}: no single top cell")

    view.clear_layers()
    for number, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if number >= 68 else 0
        props.transparent = number >= 68
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
