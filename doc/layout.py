# draws the core's GDS as a small PNG for the documents
import sys
import pya

gds, png = sys.argv[1], sys.argv[2]
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(sys.argv[3])
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1600, 260)
