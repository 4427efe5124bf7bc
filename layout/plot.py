# Run by KLayout: klayout -zz -r layout/plot.py -rd gds=IN -rd lyp=LAYERS -rd png=OUT -rd width=PIXELS

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# The picture takes the cell's own aspect ratio, with a small margin.
cell = view.active_cellview().cell
box = cell.dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
size = int(width)
view.save_image(png, size, int(size * box.height() / box.width()))
