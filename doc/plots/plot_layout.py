"""Draws build/layout/hwp_core.gds with the kit's layer colours into doc/plots/hwp_core_layout.png.

Run with a Python that has the klayout module ($PYTHON_EXE) after `make layout`.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent.parent
LAYOUT = ROOT / "build/layout/hwp_core.gds"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
IMAGE = ROOT / "doc/plots/hwp_core_layout.png"


def main():
    for path in (LAYOUT, LAYERS):
        if not path.is_file():
            sys.exit(f"{path} is missing")
    view = lay.LayoutView()
    view.load_layout(str(LAYOUT))
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(IMAGE), 1000, 800)


if __name__ == "__main__":
    main()
