# Writes doc/integ1_layout.png, a picture of build/gds/integ1.gds with the kit's layer colours.
import os
import sys
from pathlib import Path

import klayout.lay as lay

gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/integ1.gds")
picture = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/integ1_layout.png")

# INPUTS
if not gds.is_file():
    sys.exit(f"integ1_png.py: {gds} does not exist, and make gds writes it")
kit = os.environ.get("PDK_ROOT", "")
if not kit.strip():
    sys.exit("integ1_png.py: PDK_ROOT is not set. It must name the folder that holds the sky130A kit, "
             "whose layer colours the picture takes")
properties = Path(kit, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not properties.is_file():
    sys.exit(f"integ1_png.py: PDK_ROOT={kit} holds no sky130A kit ({properties} is missing)")

# DRAWING
view = lay.LayoutView()
try:
    view.load_layout(str(gds))
except RuntimeError as error:
    sys.exit(f"integ1_png.py: {gds} cannot be read ({error})")
view.load_layer_props(str(properties))
view.max_hier()
view.set_config("text-visible", "false")
view.zoom_fit()

# WRITING
# KLayout takes the format from the name's suffix, so the new picture is drawn beside the
# old one as .part.png. It replaces the old one only if the bytes differ.
partial = picture.with_suffix(".part.png")
view.save_image(str(partial), 1200, 420)
if not partial.is_file():
    sys.exit(f"integ1_png.py: KLayout wrote no {partial}")
if picture.is_file() and picture.read_bytes() == partial.read_bytes():
    partial.unlink()
    print(f"{picture} unchanged")
else:
    os.replace(partial, picture)
    print(f"wrote {picture}")
