"""Render the core's GDS as a small PNG with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LAYERS = KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=640)
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        raise SystemExit(f"error: no GDS at {args.gds}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
