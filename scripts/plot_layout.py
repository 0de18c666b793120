#!/usr/bin/env python3
"""Draw drawn blocks side by side into a PNG, with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

GAP_UM = 20.0
MAX_BYTES = 200_000


def kit_layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("plot_layout: PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def top_cell(layout, path):
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        names = ", ".join(layout.cell(index).name for index in tops) or "none"
        sys.exit(f"plot_layout: {path} must hold one top cell, it holds {names}")
    return layout.cell(tops[0])


def combine(paths, db):
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("core")
    x = 0.0
    for path in paths:
        block = db.Layout()
        block.read(str(path))
        source = top_cell(block, path)
        box = source.dbbox()
        if box.empty():
            sys.exit(f"plot_layout: {path} draws nothing")

        # copy_tree renames cells that two blocks share, so equal subcell names cannot collide
        target = core.create_cell(source.name)
        target.copy_tree(source)
        shift = db.DCplxTrans(1.0, 0.0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        x += box.width() + GAP_UM
    return core, top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", type=Path, help="blocks from left to right")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--width", type=int, default=1000, help="pixels")
    parser.add_argument("--lyp", type=Path, help="layer properties (default: the kit's)")
    args = parser.parse_args()

    missing = [str(path) for path in args.gds if not path.is_file()]
    if missing:
        sys.exit(f"plot_layout: missing GDS: {' '.join(missing)}")
    lyp = args.lyp or kit_layer_properties()
    if not lyp.is_file():
        sys.exit(f"plot_layout: missing layer properties {lyp}")
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError as error:
        sys.exit(f"plot_layout: no klayout module in {sys.executable}: {error}")

    core, top = combine(args.gds, db)
    box = top.dbbox()
    height = max(200, min(args.width, round(args.width * box.height() / box.width())))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(core, False)
    view.active_cellview().cell = top
    view.load_layer_props(str(lyp), index, False)
    if view.begin_layers().at_end():
        sys.exit(f"plot_layout: KLayout read no layers from {lyp}")
    view.max_hier()
    margin = 0.02 * max(box.width(), box.height())
    view.zoom_box(box.enlarged(margin, margin))

    args.out.parent.mkdir(parents=True, exist_ok=True)
    partial = args.out.with_name(f".{args.out.name}.partial.png")
    view.save_image_with_options(str(partial), args.width, height, 1, 1, 0.0, box.enlarged(margin, margin), False)
    size = partial.stat().st_size if partial.exists() else 0
    if size == 0:
        sys.exit(f"plot_layout: KLayout wrote no image for {args.out}")
    if size > MAX_BYTES:
        partial.unlink()
        sys.exit(f"plot_layout: {args.out} would be {size} bytes, over {MAX_BYTES}")
    partial.replace(args.out)
    print(f"plot_layout: {args.out}: {args.width} x {height} px, {size} bytes, "
          f"{box.width():.0f} x {box.height():.0f} um", file=sys.stderr)


if __name__ == "__main__":
    main()
