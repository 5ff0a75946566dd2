import os

import klayout.db as db
import klayout.lay as lay

# klayout -zz -rd cell=NAME picks the block
CELL = globals().get("cell", "cp_core")
GDS = f"build/gds/{CELL}.gds"
PNG = f"doc/{CELL}_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(GDS, False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# implants, thick oxide, markers and texts hide the devices in a small picture
for props in view.each_layer():
    if props.source_layer in (14, 32, 40, 44, 51, 63) or props.source_datatype != 0:
        props.visible = False
# 800 pixels on the long side, the other side as the cell
bound = view.active_cellview().cell.dbbox()
scale = 800 / max(bound.width(), bound.height())
width, height = max(200, round(bound.width() * scale)), max(200, round(bound.height() * scale))
view.save_image_with_options(PNG, width, height, 0, 2, 0, db.DBox(), False)
