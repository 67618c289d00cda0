# Pictures of the drawn macro, analog top and core for the documents, from their GDS in build/layout
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = sys.argv[1] if len(sys.argv) > 1 else "petlux_analog"
GDS = os.path.join(ROOT, "build", "layout", f"{CELL}.gds")
PNG = os.path.join(ROOT, "doc", f"{CELL}_layout.png")
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
WIDTH = 450 if CELL == "petlux" else 1400

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# The boundary layer covers everything, so it is hidden.
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) == (235, 4):
        node.visible = False
        view.set_layer_properties(layers, node)
    layers.next()

cell = view.active_cellview().cell
frame = cell.dbbox().enlarged(0.5, 0.5)
view.zoom_box(frame)
height = round(WIDTH * frame.height() / frame.width())
view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, db.DBox(), False)
print(f"wrote {PNG}: {os.path.getsize(PNG) // 1024} kB")
