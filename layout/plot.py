#------------------------------------------------------------------------------
# plot.py  picture of the drawn resonator core
#------------------------------------------------------------------------------
"""Usage: klayout -zz -r layout/plot.py -rd gds=IN.gds -rd png=OUT.png"""

import pya

# name        layer      colour     dither (0 solid, 1 hollow)
LAYERS = [
    ("nwell", (64, 20), "#d8ecd8", 0),
    ("diff",  (65, 20), "#3cb371", 0),
    ("tap",   (65, 44), "#3cb371", 0),
    ("poly",  (66, 20), "#d0453c", 0),
    ("met1",  (68, 20), "#3a6fc4", 1),
    ("met2",  (69, 20), "#d4a017", 0),
    ("met3",  (70, 20), "#7a8a99", 0),
    ("capm",  (89, 44), "#4d5a66", 0),
    ("met4",  (71, 20), "#e07b00", 0),
]

WIDTH = 480

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
for name, (layer, datatype), colour, dither in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.fill_color = properties.frame_color = int(colour[1:], 16)
    properties.dither_pattern = dither
    properties.width = 0
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(png, WIDTH, height, 0, 1, 0, pya.DBox(), False)
