# Picture of the drawn out_amp: python3 doc/plots/out_amp_layout.py GDS PNG

import sys

import klayout.lay as lay

# layer, datatype, fill colour
LAYERS = [
    (64, 20, 0xc8c8a0), (65, 20, 0x2ca02c), (65, 44, 0x98df8a), (66, 20, 0xd62728),
    (66, 13, 0xff9896), (67, 20, 0x9467bd), (68, 20, 0x1f77b4), (69, 20, 0xff7f0e),
    (70, 20, 0x17becf), (89, 44, 0x8c564b), (71, 20, 0x7f7f7f),
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.load_layout(gds, False)
view.clear_layers()
for layer, datatype, colour in LAYERS:
    props = lay.LayerProperties()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if layer in (70, 71, 89) else 0
    props.transparent = layer in (64, 70, 71, 89)
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 600, 420, 0, 0, 0, view.box(), False)
