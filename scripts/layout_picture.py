# ==============================================================================
# layout_picture.py : PNG of a drawn cell for the documents
# ==============================================================================
#
# klayout -b -r scripts/layout_picture.py -rd gds=build/gds/cmfb.gds -rd png=doc/cmfb_layout.png

import pya

WIDTH  = 800
HEIGHT = 600

view = pya.LayoutView()
view.load_layout(gds, 0)            # noqa: F821  set by -rd
view.max_hier()

# device tags hidden, they would cover the fingers
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if node.source_layer == 250 and node.source_datatype == 0:
        node.visible = False
        view.set_layer_properties(layers, node)
    layers.next()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.zoom_fit()
cell = view.active_cellview().cell
box = cell.dbbox()
height = int(round(WIDTH * box.height() / box.width())) if box.width() > 0 else HEIGHT
view.save_image(png, WIDTH, max(height, 100))   # noqa: F821
print("%s: %d x %d px" % (png, WIDTH, height))    # noqa: F821
