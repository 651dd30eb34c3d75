# Pictures of the layouts, by make picture (doc/integ2.png, the drawn core) and make flow-picture
# (doc/ladder_ctrl.png, the routed ladder_ctrl):
# klayout -zz -r doc/layout_png.py -rd gds=... -rd out=... -rd style=core|routed -rd size=PIXELS
import pya

# layer, colour, fill pattern (0 solid, 1 hollow)
STYLES = {
    "core": [
        ((64, 20), 0xd8d8f0, 0), ((65, 20), 0x3ea33e, 0), ((65, 44), 0x9cc43c, 0), ((66, 20), 0xd23c3c, 0),
        ((68, 20), 0x3c64d2, 0), ((69, 20), 0xd25ab4, 0), ((70, 20), 0x28b4b4, 1), ((89, 44), 0x8c8c8c, 0),
        ((71, 20), 0xe6b400, 0), ((72, 20), 0x8c5a28, 0),
    ],
    # The met4 and met5 power straps are drawn hollow so that the cells and signal wires stay visible.
    "routed": [
        ((64, 20), 0xd8d8f0, 0), ((65, 20), 0x3ea33e, 0), ((66, 20), 0xd23c3c, 0), ((67, 20), 0xa0a0a0, 0),
        ((68, 20), 0x3c64d2, 0), ((69, 20), 0xd25ab4, 0), ((70, 20), 0x28b4b4, 0), ((71, 20), 0xe6b400, 1),
        ((72, 20), 0x8c5a28, 1),
    ],
}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, hollow in STYLES[style]:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 1 if hollow else 0
    properties.transparent = False
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()
view.save_image(out, int(size), int(size))
