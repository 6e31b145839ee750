# render.py -- PNG of the layout with KLayout (klayout -zz -r render.py -rd gds=.. -rd png=.. [-rd box=x0,y0,x1,y1] [-rd lyp=..])
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
if lyp:
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
if box:
    x0, y0, x1, y1 = [float(v) for v in box.split(",")]
    view.zoom_box(pya.DBox(x0, y0, x1, y1))
else:
    view.zoom_fit()
w = int(width) if width else 1600
h = int(height) if height else 1600
view.save_image(png, w, h)
print("wrote", png)
