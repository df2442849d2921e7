import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "core.gds")
PNG = os.path.join(ROOT, "doc", "core_layout.png")
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Device and wiring layers only. Text, marker and boundary layers would hide the drawing at this scale.
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (50, 0), (31, 0), (14, 0), (19, 0), (29, 0), (49, 0)}


def main():
    if not os.path.isfile(GDS):
        sys.exit(f"{os.path.relpath(GDS, ROOT)} is missing: run make layout-gds first")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(PNG, 1000, 950)
    print(f"wrote {os.path.relpath(PNG, ROOT)}, {os.path.getsize(PNG) // 1024} kB")


if __name__ == "__main__":
    main()
