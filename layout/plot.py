import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HEIGHT = 1000  # pixels


def main(gds, output):
    gds = Path(gds)
    if not gds.is_file():
        print(f"plot: no GDS {gds}", file=sys.stderr)
        return 1
    if not PROPERTIES.is_file():
        print(f"plot: no layer properties {PROPERTIES}", file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.read(str(gds))
    extent = layout.top_cell().dbbox()

    # RENDER
    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).set_cell_name(layout.top_cell().name)
    view.load_layer_props(str(PROPERTIES))
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    width = max(200, int(HEIGHT * extent.width() / extent.height()))
    view.save_image(str(output), width, HEIGHT)
    print(f"plot: wrote {output} ({extent.width():.1f} x {extent.height():.1f} um)")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot.py GDS PNG", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
