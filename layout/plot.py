import os
import sys

import pya

GDS = "build/layout/ft_core.gds"
PNG = sys.argv[1] if len(sys.argv) > 1 else "doc/ft_core_layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 900, 560)
print(f"wrote {PNG}")
