"""Plot of the int1 layout"""

# Writes doc/int1_layout.png from build/int1/int1.gds. Run with KLayout's Python:
# $PYTHON_EXE layout/int1_png.py (or klayout -zz -r layout/int1_png.py).

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GDS = Path("build/int1/int1.gds")
PNG = Path("doc/int1_layout.png")
LIMIT = 100_000

# drawn layers, lowest first: (layer, datatype, colour)
LAYERS = [(1, 0, "#40a040"), (31, 0, "#c0c0c0"), (5, 0, "#d02020"), (8, 0, "#2040d0"), (10, 0, "#d040d0"),
          (30, 0, "#20b0b0"), (50, 0, "#c08020"), (67, 0, "#8060c0"), (36, 0, "#e0b000"),
          (126, 0, "#60a0ff"), (134, 0, "#ff8080")]


def main():
    if not GDS.is_file():
        sys.exit(f"int1_png: {GDS} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), 0)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    # shrink the picture until it fits the size limit
    for width in (1400, 1200, 1000, 800):
        view.save_image(str(PNG), width, int(width * 0.7))
        if PNG.stat().st_size <= LIMIT:
            break
    print(f"int1_png: wrote {PNG}, {PNG.stat().st_size} bytes")
    if PNG.stat().st_size > LIMIT:
        sys.exit(f"int1_png: {PNG} is over {LIMIT} bytes")


main()
