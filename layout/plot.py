"""Render the drawn core to a PNG for the README and the datasheet (run with $PYTHON_EXE, which has klayout)."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "core.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "core_layout.png"))
    parser.add_argument("--size", type=int, default=900)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.out, arguments.size, arguments.size)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
