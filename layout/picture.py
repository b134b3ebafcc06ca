import os
import sys

import klayout.lay as lay

technology = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

for name in sys.argv[1:]:
    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.load_layout(f"build/layout/{name}.gds")
    view.load_layer_props(technology)
    view.max_hier()
    view.zoom_fit()
    view.save_image(f"doc/{name}.png", 1200, 900)
