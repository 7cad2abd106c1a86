import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def save(layout, name, width, height):
    """build/gds/NAME.gds, and its picture for the documents in doc/NAME_layout.png"""
    gds = os.path.join(ROOT, "build", "gds", f"{name}.gds")
    png = os.path.join(ROOT, "doc", f"{name}_layout.png")
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    layout.write(gds)

    view = pya.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
