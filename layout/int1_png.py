"""This script generated doc/int1_layout.png: a plot of the drawn first integrator (int1) from its GDS.

Usage (from the project's root, after `magic ... layout/int1.tcl` wrote the GDS):
    $PYTHON_EXE layout/int1_png.py [build/layout/int1.gds] [doc/int1_layout.png]
Shows the metal and MIM layers of SKY130 (met1..met5, capm, the tap) with a legend-free fixed colour
each, the whole cell flattened, about 900 pixels wide.
"""
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/int1.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/int1_layout.png"

# SKY130 GDS layer/datatype, colour, stipple (0 = solid, 1 = hollow)
LAYERS = [
    ((65, 44), 0x30a030, 5, "tap"),
    ((66, 20), 0xd02020, 5, "poly"),
    ((67, 20), 0x7050c0, 9, "li1"),
    ((68, 20), 0x2060ff, 9, "met1"),
    ((69, 20), 0xe040e0, 9, "met2"),
    ((70, 20), 0x20c0c0, 9, "met3"),
    ((89, 44), 0xffa000, 1, "capm"),
    ((71, 20), 0x40c040, 10, "met4"),
    ((72, 20), 0xc0c000, 10, "met5"),
]


def main():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.5")
    idx = view.load_layout(GDS, True)
    view.max_hier()
    view.clear_layers()
    for (layer, dtype), colour, stipple, name in LAYERS:
        lp = lay.LayerProperties()
        lp.source = f"{layer}/{dtype}@{idx + 1}"
        lp.name = name
        lp.fill_color = colour
        lp.frame_color = colour
        lp.dither_pattern = stipple
        lp.transparent = False
        view.insert_layer(view.end_layers(), lp)
    view.zoom_fit()
    view.save_image(PNG, 900, 900)


if __name__ == "__main__":
    main()
