import os

import pya

gds = os.environ.get("LAYOUT_GDS", "build/layout/ingavar_dmgtr.gds")
png = os.environ.get("LAYOUT_PNG", "doc/ingavar_dmgtr_layout.png")

# drawn layers and their colours
layers = {
    (64, 20): 0x9090ff,
    (65, 20): 0x00c000,
    (66, 20): 0xd02020,
    (67, 20): 0x6060ff,
    (68, 20): 0x00a0a0,
    (69, 20): 0xc080ff,
    (70, 20): 0xffa000,
    (71, 20): 0xa0a000,
    (89, 44): 0xff40ff,
    (66, 13): 0xff8080,
}

view = pya.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, datatype), colour in layers.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
