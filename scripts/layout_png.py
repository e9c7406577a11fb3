import pya

# layers drawn, bottom first: (layer, datatype, colour)
LAYERS = [
    (64, 18, 0x806040), (64, 20, 0x40a040), (65, 20, 0x20c020), (66, 20, 0xd02020),
    (67, 20, 0xa060d0), (68, 20, 0x3060f0), (69, 20, 0xe0a000), (70, 20, 0x00b0b0),
    (89, 44, 0xff60ff), (71, 20, 0x808080),
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.clear_layers()
for layer, datatype, colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = "%d/%d@1" % (layer, datatype)
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 750, 600)
