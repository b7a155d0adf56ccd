# Kit PCell to GDS
#
# Writes one device of the kit's KLayout PCell library into its own GDS file,
# so that a block's Magic script can read it with `gds readonly true`.
# Run it with $KLAYOUT_PYTHON: kit_pcell.py DEVICE OUT.gds CELLNAME key=value ...
import os
import sys

kit_python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [kit_python, os.path.join(kit_python, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: kit_pcell.py DEVICE OUT.gds CELLNAME key=value ...")
    device, out_path, cell_name = argv[:3]
    params = {}
    for item in argv[3:]:
        key, _, value = item.partition("=")
        if not value:
            sys.exit(f"kit_pcell: parameter {item!r} has no value")
        params[key] = value

    # instantiate the PCell and flatten it into a plain cell
    layout = db.Layout()
    layout.dbu = 0.001
    pcell = layout.create_cell(device, "SG13_dev", params)
    if pcell is None:
        sys.exit(f"kit_pcell: the kit has no PCell {device}")
    top = layout.create_cell(cell_name)
    top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        sys.exit(f"kit_pcell: {device} {params} drew nothing")

    # keep only the named cell
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())
    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    layout.write(out_path)
    box = top.dbbox()
    print(f"kit_pcell: {cell_name} ({device}) {box.width():.3f} x {box.height():.3f} um, origin {box.left:.3f} {box.bottom:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
