# Engine layout picture
import os
import pya

# routing metals and the power grid only
shown = {(10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}

# load the layout in the kit's colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# hide the other layers
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    layer.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# save the whole die
box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
width = 560
view.save_image(png, width, int(width * box.height() / box.width()))
print(f"wrote {png}")
