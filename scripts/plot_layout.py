#!/usr/bin/env python3
# ============================================================================
# plot_layout.py               PNG of a drawn GDS cell
# ============================================================================
"""usage: plot_layout.py LAYOUT.gds OUT.png [WIDTH_PX]"""

import sys

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers, bottom up
LAYERS = [
    ("nwell", 64, 20, "#b0b0ff", 6),
    ("diff", 65, 20, "#30a030", 0),
    ("tap", 65, 44, "#a0a030", 0),
    ("poly", 66, 20, "#e03030", 0),
    ("li1", 67, 20, "#a040c0", 5),
    ("met1", 68, 20, "#3060ff", 5),
    ("met2", 69, 20, "#e08020", 5),
    ("met3", 70, 20, "#30b0b0", 9),
    ("capm", 89, 44, "#804000", 5),
    ("met4", 71, 20, "#606060", 9),
]


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 1000

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for name, layer, datatype, color, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()

    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
