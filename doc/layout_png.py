# ---------------------------------------------------------------------------
# layout_png.py   picture of the drawn core for the documents
# ---------------------------------------------------------------------------

# klayout -zz -rd gds=GDS -rd png=PNG -r doc/layout_png.py

import os

import pya

WIDTH, HEIGHT = 900, 1100        # px; keeps the file under 300 kB

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)                                         # noqa: F821
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)                              # noqa: F821
