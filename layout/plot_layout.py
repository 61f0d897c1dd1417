# =============================================================================
# plot_layout.py  Generates doc/pv_line_layout.png from the line's GDS
# =============================================================================
# Run as: klayout -zz -r layout/plot_layout.py -rd gds=GDS -rd png=PNG
# The plot shows the left end of the line (supply bars, dummy pair 0 and the
# first active pairs), since the whole line is too long and thin to read.

import pya

# Layers (GDS layer, datatype, colour)
LAYERS = [
    (31,  0, 0xb0b0b0),  # NWell
    (1,   0, 0x00a000),  # Activ
    (5,   0, 0xd02020),  # GatPoly
    (128, 0, 0xff80c0),  # PolyRes
    (8,   0, 0x2050ff),  # Metal1
    (10,  0, 0xc0a000),  # Metal2
    (30,  0, 0x00c0c0),  # Metal3
]

WIDTH_PX  = 1100
HEIGHT_PX = 680
MARGIN_UM = 0.5

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise SystemExit("plot_layout: give -rd gds=FILE -rd png=FILE")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# Layer styles
view.clear_layers()
for layer, datatype, colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1 if layer in (31,) else 5
    view.insert_layer(view.end_layers(), props)

# Window over both rows from the left end, as wide as the image's aspect allows
box = view.cellview(0).layout().top_cell().dbbox()
height = box.height() + 2 * MARGIN_UM
left = box.left - MARGIN_UM
bottom = box.bottom - MARGIN_UM
view.zoom_box(pya.DBox(left, bottom, left + height * WIDTH_PX / HEIGHT_PX, bottom + height))
view.save_image(png, WIDTH_PX, HEIGHT_PX)
print(f"plot_layout: wrote {png}")
