import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="write a PNG of a GDS cell with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="top cell (default: the layout's only top cell)")
    parser.add_argument("--width", type=int, default=600)
    options = parser.parse_args()

    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SystemExit("PDK_ROOT is not set, so the kit's layer colours cannot be found")
    properties = Path(kit) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.exists():
        raise SystemExit(f"{properties} is missing")
    if not Path(options.gds).exists():
        raise SystemExit(f"{options.gds} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(options.gds, True)
    view.load_layer_props(str(properties))
    layout = view.cellview(0).layout()
    if options.cell:
        cell = layout.cell(options.cell)
        if cell is None:
            raise SystemExit(f"{options.gds} has no cell {options.cell}")
        view.select_cell(cell.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    top = layout.cell(options.cell) if options.cell else layout.top_cell()
    box = top.dbbox()
    height = max(200, int(options.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(options.png, options.width, min(height, 2 * options.width))


if __name__ == "__main__":
    main()
