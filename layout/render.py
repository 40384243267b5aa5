# Writes doc/img/sense_amp_core_layout.png from build/gds/sense_amp_core.gds.
# Run with: klayout -zz -r layout/render.py [-rd gds=... -rd png=... -rd size=...]
import os

import pya

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
gds = globals().get("gds", "build/gds/sense_amp_core.gds")
png = globals().get("png", "doc/img/sense_amp_core_layout.png")
size = int(globals().get("size", "600"))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(kit)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
view.save_image(png, size, int(size * box.height() / box.width()))
