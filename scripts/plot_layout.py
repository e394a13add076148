#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plot_layout.py  PNG of the drawn comparator from its GDS
# ------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.lay as lay

gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/tk_comparator.gds")
png = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/tk_comparator_layout.png")
colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(str(gds), True)
view.load_layer_props(str(colours))
view.max_hier()
view.zoom_fit()

# keep the drawn layers and the port labels only
drawn = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44),
         (68, 5), (70, 5)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in drawn

png.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(png), 900, 820)
print(f"{png}: {png.stat().st_size // 1024} kB")
