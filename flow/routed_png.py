import sys

import klayout.lay as lay

# LAYERS
colours = {
    (68, 20): 0x3050c0,  # metal 1
    (69, 20): 0xc050c0,  # metal 2
    (70, 20): 0x30b0b0,  # metal 3
    (71, 20): 0xe0a000,  # metal 4
    (72, 20): 0x909090,  # metal 5
}

if len(sys.argv) != 3:
    sys.exit("usage: routed_png.py 6_final.gds OUT.png")
gds, png = sys.argv[1:]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in colours
    if key in colours:
        properties.fill_color = colours[key]
        properties.frame_color = colours[key]
        properties.dither_pattern = 0 if key[0] == 68 else 5
    view.set_layer_properties(layer, properties)
    layer.next()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
if box.empty():
    sys.exit(f"routed_png.py: {gds} holds no shapes")
width = 900
view.save_image(png, width, int(width * box.height() / box.width()))
