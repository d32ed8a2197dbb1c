# ==============================================================================================
# plot_layout.py  the drawn slice as a small PNG
# ==============================================================================================
import sys
import klayout.db as db
import klayout.lay as lay

LAYERS = [  # (layer, datatype, colour)
    (64, 20, 0x4040ff),   # nwell
    (65, 20, 0x20a020),   # diffusion
    (66, 20, 0xd02020),   # poly
    (68, 20, 0x3060c0),   # metal1
    (69, 20, 0xc060c0),   # metal2
    (70, 20, 0x20b0b0),   # metal3
    (89, 44, 0xe0a000),   # capm
    (71, 20, 0x806040),   # metal4
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(gds, True)
view.max_hier()
for layer, datatype, colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 900, 1500)
