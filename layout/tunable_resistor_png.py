# Picture of the drawn tunable_resistor: klayout -zz -rd gds=build/gds/tunable_resistor.gds -rd out=doc/layout_tunable_resistor.png -r layout/tunable_resistor_png.py
import os

import klayout.lay as lay

PIXELS = (900, 520)


def main(gds, out):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()

    # Hide the PCells' marker and heater layers, which cover the devices in solid colour.
    hidden = {"HeatTrans", "HeatRes", "TEXT", "Substrate", "EXTBlock", "SalBlock", "pSD", "nSD"}
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if node.source_layer >= 0 and node.name.split(".")[0] in hidden:
            node.visible = False
            view.set_layer_properties(layers, node)
        layers.next()

    view.zoom_fit()
    view.save_image(out, *PIXELS)


main(gds, out)  # noqa: F821  (set by klayout -rd)
