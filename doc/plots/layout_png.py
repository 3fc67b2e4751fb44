# Picture of a layout

import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    print("usage: layout_png.py GDS PNG")
    sys.exit(2)
gds, png = sys.argv[1:3]

# Show the metals, MiM and diffusion of the whole hierarchy
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
colours = {
    (65, 20): 0x2e8b57, (66, 20): 0xd62728, (67, 20): 0x9467bd, (68, 20): 0x1f77b4,
    (69, 20): 0xff7f0e, (70, 20): 0x17becf, (71, 20): 0x8c564b, (89, 44): 0xbcbd22, (64, 20): 0xe0e0e0,
}
for (layer, datatype), colour in colours.items():
    if layout.find_layer(layer, datatype) is None:
        continue
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@{index + 1}"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 1
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 1200)
print(f"layout_png: wrote {png} from {gds}")
