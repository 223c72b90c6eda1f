import sys

import klayout.lay as lay

# LAYERS
# Metals above metal 1 are hatched so the routing below them stays visible.
devices = {
    (64, 20): 0xd8ecd8,  # nwell
    (65, 20): 0x30a030,  # diffusion
    (66, 20): 0xd03030,  # poly
    (68, 20): 0x3050c0,  # metal 1
    (69, 20): 0xc050c0,  # metal 2
    (70, 20): 0x30b0b0,  # metal 3
    (71, 20): 0xe0a000,  # metal 4
}
metals = {
    (68, 20): 0x3050c0,  # metal 1
    (69, 20): 0xc050c0,  # metal 2
    (70, 20): 0x30b0b0,  # metal 3
    (71, 20): 0xe0a000,  # metal 4
    (72, 20): 0x909090,  # metal 5
}
sets = {"devices": devices, "metals": metals}

if len(sys.argv) != 5 or sys.argv[3] not in sets or not sys.argv[4].isdigit():
    sys.exit("usage: gds_png.py LAYOUT.gds OUT.png devices|metals WIDTH")
gds, png, chosen, width = sys.argv[1], sys.argv[2], sets[sys.argv[3]], int(sys.argv[4])

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in chosen
    if key in chosen:
        properties.fill_color = chosen[key]
        properties.frame_color = chosen[key]
        properties.dither_pattern = 5 if key[0] >= 69 else 0
    view.set_layer_properties(layer, properties)
    layer.next()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
if box.empty():
    sys.exit(f"gds_png.py: {gds} holds no shapes")
view.save_image(png, width, int(width * box.height() / box.width()))
