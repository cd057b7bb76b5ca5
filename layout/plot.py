import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: plot.py LAYOUT.gds OUT.png")

# drawn layers, top down, with colour and KLayout fill pattern
LAYERS = [
    ((134, 0), 0xe6b800, 5, "TopMetal2"),
    ((126, 0), 0xe65100, 9, "TopMetal1"),
    ((36, 0), 0x6d4c41, 1, "MIM"),
    ((67, 0), 0x78909c, 1, "Metal5"),
    ((50, 0), 0x7cb342, 0, "Metal4"),
    ((30, 0), 0x00838f, 0, "Metal3"),
    ((10, 0), 0x8e24aa, 0, "Metal2"),
    ((8, 0), 0x1e88e5, 0, "Metal1"),
    ((128, 0), 0x8d6e63, 0, "PolyRes"),
    ((5, 0), 0xc62828, 0, "GatPoly"),
    ((1, 0), 0x2e8b57, 0, "Activ"),
]

view = lay.LayoutView()
view.load_layout(sys.argv[1])
view.clear_layers()
for (layer, datatype), colour, pattern, name in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = 0xff000000 | colour
    props.frame_color = 0xff000000 | colour
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(sys.argv[2], 1400, 480, 0, 2, 0, db.DBox(), False)
