# Layout picture
import os
import pya

# load the layout in the kit's colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# show only the layers asked for, as layer/datatype pairs
shown = {tuple(int(number) for number in pair.split("/")) for pair in layers.split(",")}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    layer.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# save the whole cell
box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
pixels = int(width)
view.save_image(png, pixels, int(pixels * box.height() / box.width()))
print(f"wrote {png}")
