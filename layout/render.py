import sys

import klayout.lay as lay

# usage: render.py LAYER_PROPERTIES GDS PNG WIDTH
# Draws the whole hierarchy of a built block with the kit's layer colours.
properties, source, target, width = sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4])

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox()
height = max(100, int(width * box.height() / box.width()))
view.zoom_box(box)
view.save_image(target, width, height)
print(f"{target}: {width} x {height}")
