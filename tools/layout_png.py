# ----------------------------------------------------------------------------
# layout_png.py   generates doc/sha_core_layout.png from the layout
# ----------------------------------------------------------------------------
# Usage: $PYTHON_EXE tools/layout_png.py [GDS] [PNG]
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sha_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/sha_core_layout.png"
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()

# Implants and wells only clutter a picture at this scale
hidden = ("nsdm", "psdm", "npc", "hvtp", "areaid", "boundary")
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    if any(word in props.name.lower() for word in hidden):
        props.visible = False
        view.set_layer_properties(it, props)
    it.next()

view.save_image(png, 1000, 1000)
print(f"wrote {png}")
