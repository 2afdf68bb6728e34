#!/usr/bin/env python3
"""Akerin logic layout plot: draws the flow's final GDS into doc/plots/logic_layout.png"""

import pathlib
import sys

import klayout.lay as lay

PIXELS = 800

# Layers drawn, bottom first: cells' active area, then the metals up to the grid's M6 (ASAP7 GDS numbers),
# each with a colour and a KLayout dither pattern.
LAYERS = (
    ("active", "11/0", 0xd8d8d8, 0),
    ("M1", "19/0", 0x4a6fd8, 0),
    ("M2", "20/0", 0xd84a4a, 5),
    ("M3", "30/0", 0x2ea043, 9),
    ("M4", "40/0", 0xd89a2e, 13),
    ("M5", "50/0", 0x8e44ad, 1),
    ("M6", "60/0", 0x555555, 2),
)


def main(gds, png):
    if not pathlib.Path(gds).is_file():
        raise SystemExit(f"plot_layout: no GDS at {gds}")

    # load the layout
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.max_hier()

    # colour the layers
    view.clear_layers()
    layout = view.cellview(0).layout()
    present = {f"{info.layer}/{info.datatype}" for info in layout.layer_infos()}
    for name, source, colour, dither in LAYERS:
        if source not in present:
            raise SystemExit(f"plot_layout: no {name} ({source}) in {gds}")
        props = lay.LayerProperties()
        props.source = source
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    shown = len(LAYERS)

    # draw
    view.zoom_fit()
    top = layout.top_cell()
    print(f"plot_layout: {top.name}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {shown} layers")
    view.save_image(str(png), PIXELS, PIXELS)
    print(f"plot_layout: wrote {png} ({pathlib.Path(png).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py FINAL.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
