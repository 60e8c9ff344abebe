"""Core layout plot"""

import pya

# Draw the top cell of a GDS into a PNG. The capacitors' layers are drawn as outlines only, so that
# the devices under them show.
LAYERS = {
    (64, 18): ("deep n-well", 0x8080ff, 1),
    (64, 20): ("n-well", 0x40c040, 1),
    (65, 20): ("diffusion", 0x00a000, 1),
    (66, 20): ("poly", 0xd02020, 1),
    (67, 20): ("local interconnect", 0x9060c0, 1),
    (68, 20): ("metal1", 0x3060ff, 1),
    (69, 20): ("metal2", 0xe08000, 1),
    (70, 20): ("metal3", 0x00b0b0, 0),
    (89, 44): ("MIM", 0xc000c0, 0),
    (71, 20): ("metal4", 0x808080, 0),
}


def main(gds, png, width=900):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    layout = view.cellview(0).layout()
    view.clear_layers()
    for (layer, datatype), (name, colour, filled) in LAYERS.items():
        if layout.find_layer(layer, datatype) is None:
            continue
        node = pya.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5 if filled else 1
        node.width = 1 if filled else 2
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


# klayout -zz -r layout/plot.py -rd gds=IN.gds -rd png=OUT.png
main(gds, png)  # noqa: F821 (set by -rd)
