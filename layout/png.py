import os

import klayout.lay as lay

GDS = os.environ.get("DCO_GDS", "build/gds/dco.gds")
PNG = os.environ.get("DCO_PNG", "doc/layout_dco.png")
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(PNG, 420, 1800)
