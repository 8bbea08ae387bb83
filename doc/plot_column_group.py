#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_column_group.py    picture of the drawn column group
# ------------------------------------------------------------------
# Run with the Python that holds KLayout's module, after make layout:
#     $PYTHON_EXE doc/plot_column_group.py

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/column_group.gds"
PICTURE = ROOT / "doc/column_group.png"
WIDTH_PIXELS = 300

# GDS layer: fill colour, stipple (1 solid, 5 hatched)
LAYERS = {
    (64, 20): (0x9090d0, 1),    # nwell
    (65, 20): (0x00a000, 1),    # diffusion
    (65, 44): (0x006000, 1),    # tap
    (66, 20): (0xd00000, 1),    # poly
    (67, 20): (0x8080ff, 5),    # li
    (68, 20): (0x0000ff, 5),    # metal1
    (69, 20): (0xff00ff, 5),    # metal2
    (70, 20): (0x00d0d0, 5),    # metal3
}


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    shown = 0
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current().dup()
        style = LAYERS.get((properties.source_layer, properties.source_datatype))
        properties.visible = style is not None
        if style:
            properties.fill_color = properties.frame_color = style[0]
            properties.dither_pattern = style[1]
            shown += 1
        view.set_layer_properties(layer, properties)
        layer.next()
    if shown == 0:
        sys.exit(f"{GDS} holds none of the drawn layers")
    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    height = round(WIDTH_PIXELS * box.height() / box.width())
    view.save_image(str(PICTURE), WIDTH_PIXELS, height)
    print(f"wrote {PICTURE}")


if __name__ == "__main__":
    main()
