"""Draw the core's layout pictures with KLayout.

Renders each drawn block from build/layout/CELL.gds into doc/layout/CELL.png,
and a floorplan that places the five blocks around the coil terminals, with
the names of the blocks and the coils, into doc/layout/floorplan.png. Run it
with $KLAYOUT_PYTHON after `make layout`.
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
# The Gm stage feeds the RF coil's primary from below the RF array, whose
# primary bank sits at the primary's terminals and secondary bank at the
# secondary's; the quad takes the secondary beside the array and drives the
# IF coil above it, with the IF array at the IF coil's terminals.
PLACES = {
    "dufband_gm": (0, 0),
    "dufband_rfarray": (0, 46),
    "dufband_quad": (112, 60),
    "dufband_ifarray": (186, 60),
    "dufband_bias": (-106, 0),
}
COILS = {
    "xfmr_gm": (0, -75, 50, -10),
    "xfmr_rf": (60, -75, 170, 40),
    "xfmr_if": (112, 120, 265, 230),
    "dufband_ifbuf\n(not drawn)": (186, 0, 265, 50),
}

# Label the floorplan with text drawn as polygons, in um
# KLayout draws a text shape in a small screen font whatever its size, and
# the blocks' own port labels would crowd it, so the picture hides texts and
# the labels are polygons on a layer of their own. KLayout's polygon font has
# capitals only.
LABEL_LAYER = (1000, 0)
LABEL_COLOUR = 0x202020
LABEL_HEIGHT = 7.0
LABEL_GAP = 2.0


def render(layout_path, png_path, width, labels=False):
    """Render one GDS file to a PNG of the given width in pixels."""
    layout = db.Layout()
    layout.read(str(layout_path))
    box = layout.top_cell().dbbox()
    height = max(150, int(width * box.height() / box.width()))
    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(layout_path), True)
    view.load_layer_props(str(LAYERS))
    if labels:
        # show the label layer in solid dark grey
        node = lay.LayerPropertiesNode()
        node.source = f"{LABEL_LAYER[0]}/{LABEL_LAYER[1]}"
        node.name = "labels"
        node.fill_color = node.frame_color = LABEL_COLOUR
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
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
label_layer = floor.layer(*LABEL_LAYER)
font = db.TextGenerator.default_generator()


def label(words, x, y, centre_y=False):
    """Draw lines of words centred on x, with their foot at y or their middle there."""
    shapes = db.Region()
    for row, line in enumerate(words.split("\n")):
        # centre each line and stack it under the last
        text = font.text(line, floor.dbu, LABEL_HEIGHT / font.dheight())
        text.move(-text.bbox().center().x, -round(row * 1.5 * LABEL_HEIGHT / floor.dbu))
        shapes += text
    box = shapes.bbox()
    dy = y / floor.dbu - (box.center().y if centre_y else box.bottom)
    shapes.move(round(x / floor.dbu - box.center().x), round(dy))
    top.shapes(label_layer).insert(shapes)


for block, (x, y) in PLACES.items():
    source = db.Layout()
    source.read(str(BUILD / f"{block}.gds"))
    cell = floor.create_cell(block)
    cell.copy_tree(source.top_cell())
    bbox = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - bbox.left, y - bbox.bottom)))
    # name the block above it
    label(block, x + bbox.width() / 2, y + bbox.height() + LABEL_GAP)
for coil, (x1, y1, x2, y2) in COILS.items():
    top.shapes(marker).insert(db.DBox(x1, y1, x2, y2))
    label(coil, (x1 + x2) / 2, (y1 + y2) / 2, centre_y=True)
plan_path = BUILD / "floorplan.gds"
floor.write(str(plan_path))
render(plan_path, OUT / "floorplan.png", 800, labels=True)
