# Picture of a drawn block: klayout -zz -rd gds=GDS -rd out=PNG -r layout/picture.py
import os

import klayout.lay as lay

PIXELS = (900, 700)

# marker and heater layers of the PCells, which cover the devices in solid colour
HIDDEN = {"HeatTrans", "HeatRes", "TEXT", "Substrate", "EXTBlock", "SalBlock", "pSD", "nSD"}


def main(gds, out):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if node.source_layer >= 0 and node.name.split(".")[0] in HIDDEN:
            node.visible = False
            view.set_layer_properties(layers, node)
        layers.next()

    view.zoom_fit()
    view.save_image(out, *PIXELS)


main(gds, out)  # noqa: F821  (set by klayout -rd)
