# ==========================================================
# layout_png.py  Picture of the drawn core for the docs
# ==========================================================
# klayout -zz -r doc/layout_png.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png
import pya

LAYERS = [
    ("1/0", "#30a030", "Activ"),
    ("5/0", "#d02020", "GatPoly"),
    ("31/0", "#b0b000", "NWell"),
    ("8/0", "#2040ff", "Metal1"),
    ("10/0", "#ff40ff", "Metal2"),
    ("30/0", "#20c0c0", "Metal3"),
    ("50/0", "#ff8000", "Metal4"),
    ("67/0", "#8040c0", "Metal5"),
    ("36/0", "#606060", "MIM"),
    ("126/0", "#c08040", "TopMetal1"),
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
for source, colour, name in LAYERS:
    layer = pya.LayerPropertiesNode()
    layer.source = source
    layer.name = name
    layer.fill_color = int(colour[1:], 16)
    layer.frame_color = int(colour[1:], 16)
    layer.dither_pattern = 5
    view.insert_layer(view.end_layers(), layer)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
height = 900
view.save_image(png, max(200, round(height * box.width() / box.height())), height)
