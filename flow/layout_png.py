import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()

# Metal fill hides the cells and wires, so only drawing data types are shown.
for layer in view.each_layer():
    if layer.source_datatype != 0:
        layer.visible = False

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 700, 700)
