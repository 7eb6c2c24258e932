# KLayout batch: a PNG picture of a cell's GDS with the kit's layer colours.
#   klayout -zz -rd gds=<file.gds> -rd lyp=<kit sg13g2.lyp> -rd png=<out.png> [-rd width=1200] -r flow/layout_png.py
import pya
w = int(globals().get("width", "1200"))
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
# the picture's shape is the top cell's (the view's own box also holds the texts' extents, which
# made a long cell's picture square and mostly empty)
box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.02))
h = max(200, int(w * box.height() / max(box.width(), 1e-9)))
view.save_image(png, w, h)
print("layout_png: %s (%d x %d)" % (png, w, h))
