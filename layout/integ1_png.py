# Writes doc/integ1_layout.png, a picture of build/gds/integ1.gds with the kit's layer colours.
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/integ1.gds"
picture = sys.argv[2] if len(sys.argv) > 2 else "doc/integ1_layout.png"

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(picture, 1200, 420)
print(f"wrote {picture}")
