"""Layout plot of a drawn cell or of the routed logic, rendered by KLayout with the kit's layer colours."""
import os
import sys

import klayout.lay as lay

# Run with $PYTHON_EXE (it has the klayout module): GDS, top cell, PNG, and
# -routing for the routed logic (metal layers and the outline only, so the
# wiring reads at this size).
gds, top, png = sys.argv[1:4]
routing = sys.argv[4:] == ["-routing"]
if sys.argv[4:] and not routing:
    sys.exit(f"plot_layout: unknown option {' '.join(sys.argv[4:])}")
properties = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

print(f"plot_layout: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false" if routing else "true")
view.load_layout(gds, True)
view.load_layer_props(properties)
layout = view.active_cellview().layout()
view.select_cell(layout.cell(top).cell_index(), 0)
view.max_hier()
view.zoom_fit()

# Hide the implant and marker layers, which cover the drawing
hidden = ("nsdm", "psdm", "hvtp", "lvtn", "npc", "areaid", "pwell", "capm.dg", "prbndry")
shown = ("met1.", "met2.", "met3.", "met4.", "met5.", "prboundary.")
for node in view.each_layer():
    name = node.name.lower()
    if routing:
        node.visible = name.startswith(shown) and (".drawing" in name or ".boundary" in name)
    elif any(word in name for word in hidden):
        node.visible = False

box = layout.cell(top).dbbox()
width = 900 if routing else 1600
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print(f"plot_layout: {top} {box.width():.2f} x {box.height():.2f} um, wrote {png}")
