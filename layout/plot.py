# ---------------------------------------------------------------------------
# plot.py    PNG picture of a drawn layout
# ---------------------------------------------------------------------------
"""$PYTHON_EXE layout/plot.py GDS PNG [WIDTH]

Renders the top cell with the kit's layer colours (sky130A.lyp).
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# drawn layers shown; implants, wells and contacts would hide the devices
SHOWN = {(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    gds, png = Path(argv[0]), Path(argv[1])
    width = int(argv[2]) if len(argv) == 3 else 900
    if not gds.is_file():
        print(f"plot: {gds}: no such file", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
