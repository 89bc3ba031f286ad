# ============================================================================
# layout_png.py  PNG picture of a GDS layout
# ============================================================================
# klayout -zz -r layout/layout_png.py -rd gds=build/layout/csp_core.gds -rd png=doc/csp_core_layout.png

import os

import pya

GDS = globals().get("gds", "build/layout/csp_core.gds")
PNG = globals().get("png", "doc/csp_core_layout.png")
WIDTH = int(globals().get("width", "800"))
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS)
if os.path.exists(PROPERTIES):
    view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = max(1, round(WIDTH * box.height() / box.width()))
view.zoom_box(box)
view.save_image(PNG, WIDTH, height)
print(f"{PNG}: {WIDTH} x {height} px")
