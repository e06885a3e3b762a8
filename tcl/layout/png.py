# png.py -- headless picture of a GDS with the kit's layer properties (KLayout Python).
#   klayout -b -r png.py -rd gds=<file> -rd png=<file> -rd lyp=<kit .lyp> [-rd cell=<name>] [-rd width=1600]
import pya
w = int(width) if 'width' in globals() else 1600
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
cv = view.cellview(0)
if 'cell' in globals():
    cv.cell_name = cell
view.max_hier()
# hide markers that only clutter the picture
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    name = lp.name or ""
    src = lp.source
    for tag in ("areaid", "pr.boundary", "prBndry", "text", "label", "pin"):
        if tag.lower() in (name + src).lower():
            lp.visible = False
    view.set_layer_properties(it, lp)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
bb = cv.cell.dbbox()
h = int(w * bb.height() / bb.width()) if bb.width() > 0 else w
view.save_image(png, w, max(h, 200))
print("PNG", png, w, h)
