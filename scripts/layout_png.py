"""Small PNG pictures of the drawn blocks, rendered by KLayout from their GDS."""

import argparse
import os
import sys
from pathlib import Path

KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech"

# Implants, wells and cuts would only cover the drawing at this scale, so they stay off the picture.
SHOWN = {f"{layer}.drawing" for layer in ("diff", "tap", "poly", "rpm", "li1", "met1", "met2", "met3", "capm", "met4",
                                          "met5")}


def render(gds, png, width=900):
    """Write png, width pixels wide, of the top cell of gds with the kit's colours."""
    import klayout.db as db
    import klayout.lay as lay

    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise FileNotFoundError(f"no layout at {gds}")
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false"),
                       ("bitmap-oversampling", "1")):
        view.set_config(key, value)
    view.load_layout(str(gds), str(KLAYOUT_TECH / "sky130A.lyt"))
    view.load_layer_props(str(KLAYOUT_TECH / "sky130A.lyp"))
    view.max_hier()
    shown = 0
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        name = properties.name.split()[0] if properties.name else ""
        visible = name in SHOWN
        properties.visible = visible
        shown += visible
        view.set_layer_properties(layer, properties)
        layer.next()
    if not shown:
        raise RuntimeError("the kit's layer properties name none of the layers to show")

    box = view.active_cellview().cell.dbbox()
    if box.empty():
        raise RuntimeError(f"{gds} has an empty top cell")
    margin = 0.02 * max(box.width(), box.height())
    view.zoom_box(box.enlarged(db.DVector(margin, margin)))
    height = round(width * (box.height() + 2 * margin) / (box.width() + 2 * margin))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return png


def switch_bank(root=Path(__file__).resolve().parents[1]):
    """The switch bank's picture for the documents, from the layout that `make layout` builds."""
    return render(root / "build/layout/switch_bank.gds", root / "doc/switch_bank.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args(argv)
    try:
        render(arguments.gds, arguments.png, arguments.width)
    except (OSError, RuntimeError) as error:
        sys.exit(f"layout_png: {error}")


if __name__ == "__main__":
    main()
