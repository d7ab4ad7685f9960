# Layout picture

import os

import pya

# Width in pixels, 800 unless the caller sets width
WIDTH = int(globals().get("width", 800))

# Load the layout with the kit's layer colours when they are there
view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
    view.add_missing_layers()

# Show every level on white
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Keep the picture's aspect ratio at the fixed width
box = view.active_cellview().cell.dbbox().enlarged(0.3, 0.3)
height = max(1, int(WIDTH * box.height() / box.width()))
view.resize(WIDTH, height)
view.zoom_box(box)
view.save_image(png, WIDTH, height)
print(f"wrote {png} ({WIDTH} x {height} px)")
