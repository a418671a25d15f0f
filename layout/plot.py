# ============================================================================
# plot.py
# PNG view of the two-port layout for the docs
# ============================================================================
# Run as: klayout -zz -rd gds=IN -rd lyp=LAYERS -rd png=OUT -r layout/plot.py

import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

# ---------------------------------------------------------------- hidden layers
# Fill-free views read best without the boundary and marker layers.
hidden = {(235, 4), (81, 4), (81, 23), (93, 44), (94, 20)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

# ---------------------------------------------------------------- image
# The height follows the cell's aspect, with room for the fit's margin.
bbox = view.active_cellview().cell.dbbox()
height = int(round(1000 * 1.05 * bbox.height() / bbox.width()))
view.zoom_fit()
view.save_image(png, 1000, height)
