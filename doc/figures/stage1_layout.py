"""The stage's layout as a PNG: klayout -zz -rd gds=GDS -rd out=PNG -r doc/figures/stage1_layout.py"""

import klayout.db as db
import klayout.lay as lay

_gds = globals().get("gds", "build/gds/cfcs_stage1.gds")
_out = globals().get("out", "doc/figures/cfcs_stage1.png")
_width = int(globals().get("width", "1600"))

# bottom to top: (layer, datatype, colour, dither pattern); 0 is solid, the others hatch
LAYERS = (
    (31, 0, 0x9a9a9a, 1),      # NWell, outline
    (1, 0, 0x2e8b57, 0),       # Activ
    (5, 0, 0xd03030, 0),       # GatPoly
    (8, 0, 0x3060ff, 5),       # Metal1
    (10, 0, 0xc0a000, 5),      # Metal2
    (30, 0, 0xe05010, 9),      # Metal3
    (50, 0, 0x60c030, 9),      # Metal4
    (67, 0, 0xa040c0, 9),      # Metal5
    (36, 0, 0x208070, 13),     # MIM
    (126, 0, 0xd0a060, 13),    # TopMetal1
    (134, 0, 0x4090d0, 17),    # TopMetal2
)

view = lay.LayoutView()
view.load_layout(_gds, False)
view.clear_layers()
for layer, datatype, colour, dither in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = 0xff000000 | colour
    props.frame_color = 0xff000000 | colour
    props.dither_pattern = dither
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("cell-box-visible", "false")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = round(_width * box.height() / box.width())
view.save_image_with_options(_out, _width, height, 0, 0, 0, db.DBox(), False)
print(f"wrote {_out} ({_width} x {height})")
