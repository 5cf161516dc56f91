# Render a GDS to a PNG for the docs.
# klayout -zz -r layout/snapshot.py -rd gds=build/gds/cccii.gds -rd png=doc/cccii_layout.png -rd width=1600
import re

import pya

# layer, datatype, colour, stipple (0 solid, 1 hollow, 5 dotted)
LAYERS = [
    (31, 0, 0xd0d0a0, 1, "NWell"),
    (1, 0, 0x20b020, 0, "Activ"),
    (14, 0, 0xc08000, 1, "pSD"),
    (5, 0, 0xd02020, 0, "GatPoly"),
    (8, 0, 0x2040c0, 5, "Metal1"),
    (10, 0, 0x909000, 5, "Metal2"),
    (30, 0, 0x008080, 5, "Metal3"),
    (50, 0, 0x8000c0, 5, "Metal4"),
    (67, 0, 0xe07000, 5, "Metal5"),
    (50, 2, 0x000000, 1, "Metal4 pins"),
    (189, 0, 0x000000, 1, "prBoundary"),
    (1000, 0, 0x000000, 1, "device names"),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()

# device names from the kit's TEXT layer, on a layer of their own so the PCells' texts stay hidden
layout = view.active_cellview().layout()
names = layout.layer(1000, 0)
source = layout.find_layer(63, 0)
for cell in layout.each_cell():
    if source is None:
        break
    for shape in cell.shapes(source).each():
        if shape.is_text() and re.fullmatch(r"[MQ][A-Za-z0-9]+", shape.text_string):
            cell.shapes(names).insert(shape.text)
for layer, datatype, colour, stipple, name in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    node.width = 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "1.0")
width = int(globals().get("width", "1000"))
box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
