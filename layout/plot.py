# HOSIC layout picture

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom first: GDS layer, datatype and colour
LAYERS = [
    (64, 20, 0xd8d8ff),  # nwell
    (65, 20, 0x2ca02c),  # diffusion
    (65, 44, 0x98df8a),  # tap
    (66, 20, 0xd62728),  # poly
    (67, 20, 0x9467bd),  # li
    (68, 20, 0x1f77b4),  # met1
    (69, 20, 0xe377c2),  # met2
    (70, 20, 0x17becf),  # met3
    (89, 44, 0x8c564b),  # capm
    (71, 20, 0xbcbd22),  # met4
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.max_hier()
for layer, datatype, colour in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 1 if layer != 64 else 0
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()
box = view.box()
width = 1000
view.save_image(png, width, int(width * box.height() / box.width()))
print(f"wrote {png}")
