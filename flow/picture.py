# ------------------------------------------------------------------------------
# picture.py   generates doc/plots/logic_layout.png from the routed GDS
# ------------------------------------------------------------------------------

# Run by flow.py --picture as klayout -zz -rd gds=... -rd png=... -rd tech=...
import pya

WIDTH  = 640
HEIGHT = 640

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

options = pya.Technology.technology_from_xml(open(tech).read()).load_layout_options
view.load_layout(gds, options, True)
view.add_missing_layers()
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
