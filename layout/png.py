# ============================================================================
# png.py  picture of the kudrel_core1 layout for doc/
# ============================================================================
# Run by `klayout -zz -r layout/png.py` with GDS and PNG set (make layout-png).
import os

import pya

SHOWN = {
    # layer       datatype  colour     pattern
    (31, 0):  ("NWell",     0x268c6b, 9),
    (1, 0):   ("Activ",     0x00ff00, 1),
    (5, 0):   ("GatPoly",   0xbf4026, 1),
    (128, 0): ("PolyRes",   0xff9900, 1),
    (8, 0):   ("Metal1",    0x39bfff, 1),
    (10, 0):  ("Metal2",    0xccccd9, 1),
    (30, 0):  ("Metal3",    0xd80000, 1),
    (50, 0):  ("Metal4",    0x93e837, 1),
    (67, 0):  ("Metal5",    0xc9b800, 1),
    (126, 0): ("TopMetal1", 0x8c6d00, 1),
}
WIDTH = 760

view = pya.LayoutView()
view.load_layout(os.environ["GDS"], 0)
view.clear_layers()
for (layer, datatype), (name, colour, pattern) in SHOWN.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox()
height = int(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_box(box.enlarged(1.0, 1.0))
view.save_image(os.environ["PNG"], WIDTH, height)
