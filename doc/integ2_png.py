# Picture of the drawn core, written to doc/integ2.png by make picture: klayout -zz -r doc/integ2_png.py -rd gds=... -rd out=...
import pya

# layer, colour, fill pattern (0 solid, 1 hollow)
STYLE = [
    ((64, 20), 0xd8d8f0, 0), ((65, 20), 0x3ea33e, 0), ((65, 44), 0x9cc43c, 0), ((66, 20), 0xd23c3c, 0),
    ((68, 20), 0x3c64d2, 0), ((69, 20), 0xd25ab4, 0), ((70, 20), 0x28b4b4, 1), ((89, 44), 0x8c8c8c, 0),
    ((71, 20), 0xe6b400, 0), ((72, 20), 0x8c5a28, 0),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, hollow in STYLE:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 1 if hollow else 0
    properties.transparent = False
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()
view.save_image(out, 900, 900)
