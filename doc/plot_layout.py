#!/usr/bin/env python3
"""Draws doc/outread_column.png from build/gds/outread_column.gds (make layout writes it)."""
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/outread_column.gds"
PNG = ROOT / "doc/outread_column.png"

# (layer, datatype, name, fill colour), drawn bottom to top
LAYERS = [
    (31, 0, "NWell", 0xd8ecd8),
    (1, 0, "Activ", 0x3fa34d),
    (14, 0, "pSD", 0xe6c35c),
    (5, 0, "GatPoly", 0xd1372c),
    (6, 0, "Cont", 0x202020),
    (8, 0, "Metal1", 0x3d6fd6),
    (19, 0, "Via1", 0x101010),
    (10, 0, "Metal2", 0xb05cc8),
    (29, 0, "Via2", 0x101010),
    (30, 0, "Metal3", 0xe08a2c),
]
TRANSPARENT = {"NWell", "pSD", "Metal2", "Metal3"}
HEIGHT = 2300


def main(argv):
    if not GDS.is_file():
        print(f"{GDS.relative_to(ROOT)} is missing: run make layout", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(GDS), False)
    view.clear_layers()
    for layer, datatype, name, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5 if name in TRANSPARENT else 0
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).layout().top_cell().dbbox()
    view.save_image(str(PNG), round(HEIGHT * box.width() / box.height()), HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
