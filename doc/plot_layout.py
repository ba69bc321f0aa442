"""Plot of the drawn input stage.

Generates doc/input_stage_layout.png from build/layout/espalto_input_stage.gds
(make layout) with the kit's KLayout layer colours. Run it with $PYTHON_EXE.
"""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "espalto_input_stage.gds")
PNG = os.path.join(ROOT, "doc", "input_stage_layout.png")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main():
    if not os.path.exists(GDS):
        sys.exit(f"plot_layout: no {GDS}, run make layout first")

    # load the layout with the kit's layer properties
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    view.max_hier()

    # keep the 62 by 135 um outline in proportion
    box = view.active_cellview().layout().top_cell().dbbox()
    width = 300
    height = int(round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(PNG, width, height)
    print(f"plot_layout: wrote {PNG} ({width} x {height} pixels)")


if __name__ == "__main__":
    main()
