# ------------------------------------------------------------------------------
# plot.py  headless PNG of a drawn cell from its GDS
# ------------------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, cell, png = sys.argv[1:4]
width = int(sys.argv[4]) if len(sys.argv) > 4 else 1000

# layers shown, from the well up
shown = {
    "dnwell":  (64, 18),
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "li1":     (67, 20),
    "met1":    (68, 20),
    "met2":    (69, 20),
    "met3":    (70, 20),
    "capm":    (89, 44),
    "met4":    (71, 20),
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.load_layer_props(props)

# hide everything but the shown layers
keep = set(shown.values())
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in keep
    iterator.next()

layout = view.cellview(0).layout()
view.select_cell(layout.cell(cell).cell_index(), 0)
view.max_hier()
view.zoom_fit()
box = layout.cell(cell).dbbox()
height = max(1, int(width * box.height() / box.width()))
view.save_image(png, width, height)
