# ------------------------------------------------------------------------------
# plot_layout.py   Renders a GDS to PNG in KLayout batch mode
# ------------------------------------------------------------------------------
# Run as: klayout -zz -r tools/layout/plot_layout.py -rd gds=IN.gds -rd png=OUT.png

import pya

WIDTH = 1200

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821, set with -rd
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
bbox = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = int(WIDTH * bbox.height() / bbox.width())
view.resize(WIDTH, height)
view.zoom_box(bbox)

# metal above, wells and implants faint
hidden = {(93, 44), (94, 20), (95, 20), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44)}
faint = {(64, 20), (125, 44)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    key = (node.source_layer, node.source_datatype)
    if key in hidden or node.source_datatype == 5:
        node.visible = False
    if key in faint:
        node.dither_pattern = 1
    view.set_layer_properties(layer, node)
    layer.next()

view.save_image(png, WIDTH, height)  # noqa: F821, set with -rd
