"""Draw the core's layout pictures with KLayout.

Renders each drawn block from build/layout/CELL.gds into doc/layout/CELL.png,
and a floorplan that places the five blocks around the coil terminals into
doc/layout/floorplan.png. Run it with $KLAYOUT_PYTHON after `make layout`.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent.parent
BUILD = ROOT / "build/layout"
OUT = ROOT / "doc/layout"
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
BLOCKS = ("dufband_gm", "dufband_rfarray", "dufband_quad", "dufband_ifarray", "dufband_bias")

# Place each block's lower left corner in um, around the coil terminals
# The RF coil sits between the Gm stage and the quad with the RF array at its
# terminals; the IF coil sits above the quad with the IF array beside it.
PLACES = {
    "dufband_gm": (0, 0),
    "dufband_rfarray": (0, 60),
    "dufband_quad": (70, 140),
    "dufband_ifarray": (150, 140),
    "dufband_bias": (240, 0),
}
COILS = {
    "xfmr_gm": (0, -90, 60, -10),
    "xfmr_rf": (50, 10, 140, 55),
    "xfmr_if": (70, 200, 240, 320),
}


def render(layout_path, png_path, width):
    """Render one GDS file to a PNG of the given width in pixels."""
    view = lay.LayoutView()
    view.load_layout(str(layout_path), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(str(png_path), width, height)
    print(f"plot_layout: wrote {png_path.relative_to(ROOT)} ({width} x {height})", flush=True)


# Render every block
missing = [block for block in BLOCKS if not (BUILD / f"{block}.gds").exists()]
if missing:
    sys.exit("plot_layout: no layout for " + ", ".join(missing) + "; run make layout first")
for block in BLOCKS:
    render(BUILD / f"{block}.gds", OUT / f"{block}.png", 600)

# Place the blocks and mark the coils' areas
floor = db.Layout()
floor.dbu = 0.001
top = floor.create_cell("dufband_floorplan")
marker = floor.layer(189, 0)
text = floor.layer(63, 0)
for block, (x, y) in PLACES.items():
    source = db.Layout()
    source.read(str(BUILD / f"{block}.gds"))
    cell = floor.create_cell(block)
    cell.copy_tree(source.top_cell())
    bbox = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - bbox.left, y - bbox.bottom)))
for coil, (x1, y1, x2, y2) in COILS.items():
    top.shapes(marker).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(text).insert(db.DText(coil, db.DTrans(x1 + 2, (y1 + y2) / 2)))
plan_path = BUILD / "floorplan.gds"
floor.write(str(plan_path))
render(plan_path, OUT / "floorplan.png", 800)
