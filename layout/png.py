# Generates doc/<cell>_layout.png, a small picture of a drawn layout, from its GDS.
#   klayout -zz -r layout/png.py -rd gds=build/layout/drosq_ed.gds -rd png=doc/drosq_ed_layout.png \
#           -rd lyp=$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp
# (layout/Makefile, target png). Colours and stipples are the kit's own (its
# KLayout layer properties), on the layers that show the devices and wiring.
# Two panels, one over the other, 1100 px wide:
#   top     the whole cell; met3, met4 (MIM plates) as outlines and capm in the
#           kit's sparse stipple, drawn first so the devices show through them
#   bottom  the devices (diff's extent, 2 um around), larger, front-end layers
#           only (nwell to li1): the wells, the array's columns and their order
import pya

MIM = ["70/20", "71/20", "89/44"]                      # met3, met4, capm
FRONT = ["64/20", "65/20", "65/44", "66/20", "66/13", "67/20"]  # nwell diff tap poly poly-res li1
SHOWN = MIM + FRONT + ["68/20", "69/20"]               # and met1, met2; drawn in this order
WIDTH, GAP, PX_UM, PANEL_H = 1100, 16, 24.0, 360       # devices panel: at most 24 px/um, 360 px

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)                             # the kit's nodes and its custom stipples


def nodes():
    """(layer/datatype, node) of each node in the view's list."""
    it = view.begin_layers()
    while not it.at_end():
        yield "%d/%d" % (it.current().source_layer, it.current().source_datatype), it.current()
        it.next()


kit = {src: node.dup() for src, node in nodes()}
view.clear_layers()
for src in SHOWN:                                      # later nodes are drawn over earlier ones
    p = kit[src]                                       # KeyError: not in the kit's file
    if src in ("70/20", "71/20"):
        p.dither_pattern = 1                           # hollow: outline only
    view.insert_layer(view.end_layers(), p)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

ly = view.cellview(0).layout()
top = ly.top_cell()
cell = top.dbbox().enlarged(1.0, 1.0)
diff = pya.Region(top.begin_shapes_rec(ly.layer(65, 20))).bbox().to_dtype(ly.dbu).enlarged(2.0, 2.0)
h1 = round(WIDTH * cell.height() / cell.width())
scale = min(PX_UM, WIDTH / diff.width(), PANEL_H / diff.height())
w2, h2 = round(diff.width() * scale), round(diff.height() * scale)

whole = view.get_pixels_with_options(WIDTH, h1, 1, 1, 0, cell)
for src, node in nodes():                              # the devices panel: front end only
    node.visible = src in FRONT
devices = view.get_pixels_with_options(w2, h2, 1, 1, 0, diff)

out = pya.PixelBuffer(WIDTH, h1 + GAP + h2)
out.fill(0xffffffff)
for x in range(WIDTH):
    out.set_pixel(x, h1 + GAP // 2, 0xffc0c0c0)        # a rule between the panels
    for y in range(h1):
        out.set_pixel(x, y, whole.pixel(x, y))
x0 = (WIDTH - w2) // 2
for x in range(w2):
    for y in range(h2):
        out.set_pixel(x0 + x, h1 + GAP + y, devices.pixel(x, y))
out.write_png(png)
