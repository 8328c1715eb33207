import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def render(gds, png, width=900, cell=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    if cell:
        view.select_cell(view.active_cellview().layout().cell(cell).cell_index(), 0)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    if box.empty() or box.width() <= 0:
        raise SystemExit(f"{gds}: the cell holds no shapes")
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)


def main(argv=None):
    parser = argparse.ArgumentParser(description="a small PNG of a drawn layout, in the kit's layer colours")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    if not args.gds.exists():
        sys.exit(f"{args.gds}: no such layout")
    args.png.parent.mkdir(parents=True, exist_ok=True)
    render(args.gds, args.png, args.width, args.cell)
    if not args.png.exists() or args.png.stat().st_size == 0:
        sys.exit(f"{args.png}: no image was written")


if __name__ == "__main__":
    main()
