#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# drawn layers worth seeing; markers and implants only cloud the picture
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44),
         (68, 20), (68, 44), (69, 20)}
GAP = 5.0


def combine(paths):
    """All cells side by side in one layout, in the order given."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    for path in paths:
        part = db.Layout()
        part.read(str(path))
        source = part.top_cell()
        target = layout.create_cell(source.name)
        target.copy_tree(source)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP
    return layout, top


def render(paths, output, width):
    layout, top = combine(paths)
    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().cell("core").cell_index(), index)
    if PROPERTIES.exists():
        view.load_layer_props(str(PROPERTIES))
    else:
        view.add_missing_layers()
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(120, int(width * box.height() / box.width()))
    view.save_image(str(output), width, height)
    return output.stat().st_size


def main():
    parser = argparse.ArgumentParser(description="Render the drawn cells to one PNG.")
    parser.add_argument("gds", nargs="*", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "core_layout.png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()
    paths = args.gds or sorted((ROOT / "build" / "gds").glob("*.gds"))
    if not paths:
        sys.exit("layout_png.py: no GDS in build/gds; run make layout first")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    size = render(paths, args.out, args.width)
    if size > 150_000:
        sys.exit(f"layout_png.py: {args.out} is {size} bytes; use a smaller --width")
    shown = args.out.resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
    print(f"wrote {shown} ({size} bytes) from {' '.join(p.stem for p in paths)}")


if __name__ == "__main__":
    main()
