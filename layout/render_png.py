"""Writes doc/fercal_stage_layout.png from build/layout/fercal_stage.gds (run by `make layout-picture`)."""

import pya as lay

# sky130 GDS layer, datatype, fill colour
LAYERS = [
    (64, 20, 0x8080ff),   # nwell
    (65, 20, 0x40c040),   # diffusion and taps
    (66, 20, 0xff4040),   # poly
    (67, 20, 0xa040a0),   # li
    (68, 20, 0x4060ff),   # metal1
    (69, 20, 0xe040e0),   # metal2
    (70, 20, 0x40c0c0),   # metal3
    (89, 44, 0x000000),   # MIM
    (71, 20, 0xc0a000),   # metal4
    (72, 20, 0xff8000),   # metal5
]


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if layer != 89 else 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


main(gds, png)
