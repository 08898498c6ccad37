# Picture of the routed logic for the datasheet (make flow-png):
#   klayout -zz -r layout/plot_logic.py -rd gds=build/flow/results/sky130hd/lierz_logic/base/6_final.gds -rd png=doc/lierz_logic_routed.png
# Run by KLayout, which defines gds and png.
import os

import pya

# layer, colour, stipple (0 solid, 1 hollow); cells as their local interconnect, then the routing layers
SHOWN = [
    ((67, 20), 0xb0b0b0, 0),   # li1
    ((68, 20), 0x4060e0, 5),   # met1
    ((69, 20), 0xc040c0, 1),   # met2
    ((70, 20), 0x3c9a48, 1),   # met3
    ((71, 20), 0xe8a020, 1),   # met4, the supply straps
    ((72, 20), 0xd83838, 1),   # met5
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
view.save_image(png, 720, 720)
print(f"{png}: {os.path.getsize(png)} bytes")
