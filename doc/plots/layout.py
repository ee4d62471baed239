# Picture of a drawn block with its matched groups: python3 doc/plots/layout.py GDS PNG

import os
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour
LAYERS = [
    (64, 20, 0xc8c8a0), (65, 20, 0x2ca02c), (65, 44, 0x98df8a), (66, 20, 0xd62728),
    (66, 13, 0xff9896), (67, 20, 0x9467bd), (68, 20, 0x1f77b4), (69, 20, 0xff7f0e),
    (70, 20, 0x17becf), (89, 44, 0x8c564b), (71, 20, 0x7f7f7f),
]
GROUPS = (255, 0)

gds, png = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()

# outlines and names of the matched groups, written beside the GDS by the layout script
marker = layout.layer(*GROUPS)
groups = os.path.splitext(gds)[0] + ".groups"
with open(groups) as handle:
    for line in handle:
        name, *corners = line.rsplit(maxsplit=4)
        x0, y0, x1, y1 = (round(float(value) * 1000) for value in corners)
        outline = db.Path([db.Point(x0, y0), db.Point(x1, y0), db.Point(x1, y1), db.Point(x0, y1), db.Point(x0, y0)],
                          600)
        top.shapes(marker).insert(outline)
        text = db.Text(name, db.Trans(x0 + 1000, y1 + 1000))
        text.size = 6000
        text.valign = db.VAlign.VAlignBottom
        top.shapes(marker).insert(text)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-font", "0")
view.set_config("apply-text-trans", "true")
view.show_layout(layout, False)
view.clear_layers()
for layer, datatype, colour in LAYERS + [GROUPS + (0x000000,)]:
    props = lay.LayerProperties()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.text_color = colour
    props.dither_pattern = 5 if layer in (70, 71, 89) else 0
    props.transparent = layer in (64, 70, 71, 89)
    if (layer, datatype) == GROUPS:
        props.dither_pattern = 1
        props.width = 2
    view.insert_layer(view.end_layers(), props)
view.max_hier()
box = top.dbbox().enlarged(8.0, 12.0)
scale = 900 / max(box.width(), box.height())
width, height = int(round(box.width() * scale)), int(round(box.height() * scale))
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
