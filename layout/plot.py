"""Render a GDS file to a small PNG: python3 layout/plot.py IN.gds OUT.png"""
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 layer, datatype, colour
LAYERS = [
    (64, 20, "#c8c8c8"),  # nwell
    (65, 20, "#3cb371"),  # diffusion
    (65, 44, "#2e8b57"),  # tap
    (66, 20, "#d62728"),  # poly
    (67, 20, "#9467bd"),  # local interconnect
    (68, 20, "#1f77b4"),  # metal1
    (69, 20, "#ff7f0e"),  # metal2
    (70, 20, "#17becf"),  # metal3
    (71, 20, "#8c564b"),  # metal4
    (72, 20, "#bcbd22"),  # metal5
]


def main(source, target, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(target, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py IN.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
