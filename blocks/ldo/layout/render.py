# render.py -- PNG of the LDO layout with KLayout
#   klayout -zz -r render.py -rd gds=.. -rd png=.. [-rd lyp=..] [-rd width=..] [-rd height=..]
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
if lyp:
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, int(width) if width else 1600, int(height) if height else 1400)
print("wrote", png)
