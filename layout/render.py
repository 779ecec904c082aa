"""Writes the layout pictures of the datasheet: doc/layout_NAME.png from build/layout/NAME.gds.

Run with `klayout -zz -r layout/render.py -rd names=pvcn` from the project's root.
"""

import os
from pathlib import Path

import pya

ROOT = Path.cwd()
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 900
HEIGHT = 560


def render(name):
    view = pya.LayoutView()
    view.load_layout(str(ROOT / "build" / "layout" / f"{name}.gds"), True)
    if PROPERTIES.is_file():
        view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(ROOT / "doc" / f"layout_{name}.png"), WIDTH, HEIGHT)


for cell in names.split(","):  # noqa: F821 (names comes from klayout's -rd)
    render(cell)
