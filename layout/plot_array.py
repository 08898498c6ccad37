# Picture of the drawn array for the datasheet:
#   klayout -zz -r layout/plot_array.py -rd gds=build/gds/lierz_array.gds -rd png=doc/lierz_array.png
# Run by KLayout, which defines gds and png.
import os

import pya

# layer, colour, stipple (0 solid, 1 hollow); the shield and the implants are left out so that
# the devices, rails and gate lines show
SHOWN = [
    ((64, 20), 0x9aa890, 1),   # nwell
    ((65, 20), 0x3c9a48, 2),   # diff
    ((65, 44), 0x9ccc70, 0),   # tap
    ((66, 20), 0xd83838, 0),   # poly
    ((68, 20), 0x4060e0, 5),   # met1
    ((69, 20), 0xc040c0, 0),   # met2
    ((71, 20), 0xe8a020, 0),   # met4, the gate lines
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.clear_layers()
for (number, datatype), colour, stipple in SHOWN:
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 660)
print(f"{png}: {os.path.getsize(png)} bytes")
