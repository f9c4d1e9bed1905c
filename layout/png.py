# Generates a small PNG of a drawn cell for the docs (this script wrote doc/lmv_layout.png):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=build/gds/lmv.gds \
#       -rd png=doc/lmv_layout.png -r layout/png.py
# Called by `make layout-png`. The kit's layer properties colour the layers; the metals above
# Metal2 and the MIMs are shown as outlines so that the transistors stay visible.
import os
import pya

lyp = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "3")
view.max_hier()
keep = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0), (14, 0),
        (8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25)}   # and the port labels
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in keep
    if (node.source_layer, node.source_datatype) in {(67, 0), (126, 0), (36, 0)}:
        node.dither_pattern = 1      # hollow
    it.next()
view.zoom_fit()
view.save_image(png, 900, 900)
print(f"wrote {png}")
