import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.load_layer_props(lyp)
view.zoom_fit()
box = view.box()
width = 1000
view.save_image(png, width, int(width * box.height() / box.width()))
