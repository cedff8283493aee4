#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay
from rules import RuleError, open_cell

WIDTH_PX = 800
MARGIN = 0.02  # of the cell's larger side, on every side
KIT_LAYERS = "ihp-sg13g2/libs.tech/klayout"
KIT_LAYER_FILE = "sg13g2.lyp"


class RenderError(Exception):
    pass


def layer_properties():
    """The kit's layer properties, or None when $PDK_ROOT holds none."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    files = sorted(Path(root, KIT_LAYERS).rglob("*.lyp"))
    # The kit also ships a cross-section palette, so its own file is taken by name first.
    named = [path for path in files if path.name == KIT_LAYER_FILE]
    return (named or files or [None])[0]


def render(gds, png, cell_name):
    try:
        _, cell = open_cell(gds, cell_name)
    except RuleError as error:
        raise RenderError(str(error)) from error
    box = cell.dbbox()
    if box.empty():
        raise RenderError(f"cell {cell_name} of {gds} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)

    properties = layer_properties()
    if properties is None:
        view.add_missing_layers()
    else:
        view.load_layer_props(str(properties), index, True)

    view.select_cell(cell.cell_index(), index)
    view.max_hier()

    # SIZE AND SAVE
    margin = MARGIN * max(box.width(), box.height())
    target = box.enlarged(margin, margin)
    height = round(WIDTH_PX * target.height() / target.width())
    view.save_image_with_options(str(png), WIDTH_PX, height, 0, 2, 0, target, False)
    if not os.path.isfile(png):
        raise RenderError(f"{png} was not written")
    return properties


def main(argv):
    parser = argparse.ArgumentParser(prog="render.py", description="A PNG of a cell of a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="ota")
    args = parser.parse_args(argv[1:])
    try:
        properties = render(args.gds, args.png, args.cell)
    except RenderError as error:
        print(f"render: {error}", file=sys.stderr)
        return 1
    source = properties if properties is not None else "default layer colours"
    print(f"render: {args.png} from {args.gds} ({args.cell}), {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
