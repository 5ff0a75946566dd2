import os

import klayout.db as db
import klayout.lay as lay

GDS = "build/flow/results/ihp-sg13g2/cp_ctrl/base/6_final.gds"
PNG = "doc/cp_ctrl_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(GDS, False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# implants, markers and cell boundaries hide the routing in a small picture
for props in view.each_layer():
    if props.source_datatype != 0 or props.source_layer in (14, 32, 40, 44, 51, 63, 189):
        props.visible = False
view.save_image_with_options(PNG, 600, 600, 0, 1, 0, db.DBox(), False)
