# Picture of a drawn layout for the documents; gds and png come in as -rd variables
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.add_missing_layers()
view.zoom_fit()
view.save_image(png, 1000, 500)
