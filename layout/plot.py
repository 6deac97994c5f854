# Plots the drawn driver and output stages to doc/driver_stage.png and doc/output_stage.png
import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
WIDTH = 900


def plot(name):
    view = lay.LayoutView()
    view.load_layout(os.path.join(ROOT, "build", "gds", name + ".gds"), True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width()) + 40
    view.save_image(os.path.join(ROOT, "doc", name + ".png"), WIDTH, height)


for stage in ("driver_stage", "output_stage"):
    plot(stage)
