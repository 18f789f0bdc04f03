# Renders build/gds/combiner.gds to doc/layout_combiner.png: klayout -zz -r layout/combiner_png.py
import os

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(os.path.join(root, "build/gds/combiner.gds"), True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(os.path.join(root, "doc/layout_combiner.png"), 900, 700)
