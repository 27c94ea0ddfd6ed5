"""Writes a small PNG of a drawn cell from its GDS (make layout-png); the figure is from the layout.

Usage: $PYTHON_EXE doc/gen/layout_png.py build/layout/ldo_core.gds doc/ldo_core_layout.png
Layers drawn, bottom to top: n-well, diffusion, poly, metal1 to metal5, MIM top plate.
"""
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ("nwell", 64, 20, 0xb0c4de),
    ("diff", 65, 20, 0x2e8b57),
    ("poly", 66, 20, 0xd02020),
    ("met1", 68, 20, 0x4060ff),
    ("met2", 69, 20, 0xc060c0),
    ("met3", 70, 20, 0x20b0b0),
    ("met4", 71, 20, 0xe0a020),
    ("met5", 72, 20, 0x806040),
    ("capm", 89, 44, 0x606060),
]


def main(gds, png, width=640):
    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
