"""Generates doc/fujin_core.png, a picture of the drawn core, from build/layout/fujin_core.gds."""

import os

import klayout.lay as lay

PDK = os.environ["PDK_ROOT"] + "/ihp-sg13g2"

view = lay.LayoutView()
view.load_layout("build/layout/fujin_core.gds", True)
view.load_layer_props(PDK + "/libs.tech/klayout/tech/sg13g2.lyp")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image("doc/fujin_core.png", 900, 1000)
