# Writes doc/img/pa_cell.png, a picture of the drawn unit cell, from build/layout/pa_cell/pa_cell.gds.
import os

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout("build/layout/pa_cell/pa_cell.gds", 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image("doc/img/pa_cell.png", 900, 780)
