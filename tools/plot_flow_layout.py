"""Layout plot of the routed logic (the OpenROAD flow's final GDS), rendered by KLayout; `make flow-plot`."""
import os
import sys

import klayout.lay as lay

# Run with $PYTHON_EXE (it has the klayout module): GDS, top cell, PNG.
gds, top, png = sys.argv[1:4]
properties = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

print(f"plot_flow_layout: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
layout = view.active_cellview().layout()
view.select_cell(layout.cell(top).cell_index(), 0)
view.max_hier()
view.zoom_fit()

# Show the routing layers and the cells' outline only, so the wiring reads at this size
shown = ("met1.", "met2.", "met3.", "met4.", "met5.", "prboundary.")
for node in view.each_layer():
    name = node.name.lower()
    node.visible = name.startswith(shown) and (".drawing" in name or ".boundary" in name)

box = layout.cell(top).dbbox()
width = 900
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print(f"plot_flow_layout: {top} {box.width():.2f} x {box.height():.2f} um, wrote {png}")
