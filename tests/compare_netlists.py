"""Leaf netlist comparison against an earlier revision.

Netlists each leaf schematic as it stands in the work tree and as it stood at
a git revision, and compares the subcircuit line, the pin list and the sorted
device lines. A redrawn schematic passes only when every device keeps its
name, nodes, model and parameters.

    python3 tests/compare_netlists.py REVISION [CELL ...]
"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["dufband_gm", "dufband_rfarray", "dufband_quad", "dufband_ifarray", "dufband_ifbuf", "dufband_bias"]
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"


def netlist(schematic_folder, cell, out_folder):
    """Netlist one cell with xschem and return the netlist's text."""
    out_folder.mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
               "--tcl", "set top_is_subckt 1; set undo_type memory",
               "-o", str(out_folder), str(schematic_folder / f"{cell}.sch")]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    path = out_folder / f"{cell}.spice"
    if result.returncode != 0 or not path.exists():
        sys.exit(f"compare_netlists: xschem wrote no netlist of {cell} in {out_folder}:\n{result.stderr}")
    return path.read_text()


def device_view(text, cell):
    """Return the subcircuit line, the pin list and the sorted device lines of a netlist."""
    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("**"):
            lines.append(line.strip())
    heads = [line for line in lines if line.startswith(f".subckt {cell} ")]
    pins = [line for line in lines if line.startswith("*.PININFO")]
    if len(heads) != 1 or len(pins) != 1 or lines[-1] != ".ends":
        sys.exit(f"compare_netlists: the netlist of {cell} has no single subcircuit with its pin list")
    # Keep the device lines
    devices = sorted(line for line in lines if line[0].isalpha())
    if not devices:
        sys.exit(f"compare_netlists: the netlist of {cell} holds no device")
    return heads[0], pins[0], devices


def checkout(revision, cell, folder):
    """Write a cell's schematic and symbol as they stood at a revision."""
    folder.mkdir(parents=True, exist_ok=True)
    for suffix in (".sch", ".sym"):
        show = subprocess.run(["git", "-C", str(ROOT), "show", f"{revision}:xschem/{cell}{suffix}"],
                              capture_output=True, text=True)
        if show.returncode != 0:
            sys.exit(f"compare_netlists: no xschem/{cell}{suffix} at {revision}: {show.stderr.strip()}")
        (folder / f"{cell}{suffix}").write_text(show.stdout)


def compare(revision, cell, scratch):
    """Compare one cell's netlist at a revision with the work tree's; return the differences."""
    checkout(revision, cell, scratch / "before")
    before = device_view(netlist(scratch / "before", cell, scratch / "before_out"), cell)
    after = device_view(netlist(ROOT / "xschem", cell, scratch / "after_out"), cell)
    differences = []
    for part, old, new in (("subcircuit", before[0], after[0]), ("pin list", before[1], after[1])):
        if old != new:
            differences.append(f"{part}: {old!r} became {new!r}")
    old_devices, new_devices = set(before[2]), set(after[2])
    if len(before[2]) != len(old_devices) or len(after[2]) != len(new_devices):
        differences.append("a device line stands twice")
    differences += [f"only before: {line}" for line in sorted(old_devices - new_devices)]
    differences += [f"only after:  {line}" for line in sorted(new_devices - old_devices)]
    return len(after[2]), differences


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: compare_netlists.py REVISION [CELL ...]")
    revision, cells = sys.argv[1], sys.argv[2:] or CELLS
    failed = 0
    with tempfile.TemporaryDirectory(prefix="compare_netlists_") as scratch:
        for cell in cells:
            count, differences = compare(revision, cell, Path(scratch) / cell)
            if differences:
                failed += 1
                print(f"compare_netlists: {cell} differs from {revision}", flush=True)
                for line in differences:
                    print(f"  {line}", flush=True)
            else:
                print(f"compare_netlists: {cell} matches {revision}, {count} devices", flush=True)
    if failed:
        sys.exit(f"compare_netlists: {failed} of {len(cells)} cells differ")
    print(f"compare_netlists: all {len(cells)} cells match {revision}", flush=True)


if __name__ == "__main__":
    main()
