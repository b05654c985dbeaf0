# Generates doc/<cell>_layout.png, a small picture of a drawn layout, from its GDS.
#   klayout -zz -r layout/png.py -rd gds=build/layout/drosq_ed.gds -rd png=doc/drosq_ed_layout.png
# (layout/Makefile, target png). Layers are the sky130 GDS numbers; the MIM
# layers (met3, capm, met4) are drawn as outlines so the devices below show.
import pya

LAYERS = [  # (layer, datatype, name, colour, dither pattern)
    (64, 20, "nwell", 0x9bb8d8, 1),
    (65, 20, "diff", 0x2e9c3a, 0),
    (65, 44, "tap", 0x6fcf6f, 0),
    (66, 20, "poly", 0xd0302a, 0),
    (66, 13, "poly res", 0xff8c00, 0),
    (67, 20, "li1", 0x8a5cc2, 5),
    (68, 20, "met1", 0x2f6fd6, 5),
    (69, 20, "met2", 0xd63fb8, 9),
    (70, 20, "met3", 0x40a0a0, 1),
    (89, 44, "capm", 0xc8a000, 1),
    (71, 20, "met4", 0x707070, 1),
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.clear_layers()
for layer, dt, name, col, dither in LAYERS:
    p = pya.LayerPropertiesNode()
    p.source = "%d/%d@1" % (layer, dt)
    p.name = name
    p.fill_color = p.frame_color = col
    p.dither_pattern = dither
    view.insert_layer(view.end_layers(), p)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image_with_options(png, 1100, 480, 0, 0, 0, pya.DBox(), False)
