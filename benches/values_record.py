"""Record two whole runs' figures side by side.

    python3 benches/values_record.py BEFORE AFTER

BEFORE and AFTER are folders under doc/records/values/, each holding the
values.csv of both configurations as dufband.csv and dufband_core.csv, with
a line naming its run in run.txt. Writes doc/records/values_before_after.txt.
"""

import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "doc/records/values"
RECORD = ROOT / "doc/records/values_before_after.txt"
CONFIGS = ("dufband", "dufband_core")

# tolerance of a move by unit: absolute, or relative where marked
TOLERANCES = {"dB": (0.05, False), "dBm": (0.2, False), "mW": (0.005, True),
              "mA": (0.005, True), "uA": (0.005, True), "V": (0.005, False),
              "ns": (1.0, False), "GHz": (0.01, False), "": (0.005, True)}


def read_values(path):
    """Return {(row, where): (value, unit, netlist)} from one values.csv, or stop."""
    if not path.exists():
        sys.exit(f"values record: {path} is missing")
    figures = {}
    with path.open(newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                key = (line["row"], line["where"])
                figures[key] = (float(line["value"]), line["unit"], line["netlist"])
            except (KeyError, TypeError, ValueError):
                sys.exit(f"values record: {path} has an unreadable line: {line}")
    if not figures:
        sys.exit(f"values record: {path} holds no figures")
    return figures


def moved(before, after, unit):
    """Return the change as text and whether it lies within the unit's tolerance."""
    tolerance, relative = TOLERANCES.get(unit, (0.0, False))
    change = after - before
    if relative:
        if before == 0:
            return f"{change:+8.4g}", change == 0
        share = change / abs(before)
        return f"{share * 100:+8.2f} %", abs(share) <= tolerance
    return f"{change:+8.4f}", abs(change) <= tolerance


def main():
    """Write the record, or stop on a missing or garbled input."""
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    folders = [VALUES / name for name in sys.argv[1:]]
    runs = []
    for folder in folders:
        run = folder / "run.txt"
        if not run.exists():
            sys.exit(f"values record: {run} is missing")
        runs.append(run.read_text().strip())

    lines = [
        "Figures of both configurations' values.csv, before and after, side by side",
        "Written by benches/values_record.py from doc/records/values/; do not edit by hand.",
        "",
        f"before: {runs[0]}",
        f"after:  {runs[1]}",
        "",
        "A move is within its tolerance (gain 0.05 dB, OIP3 0.2 dB, currents and",
        "powers 0.5 %, voltages 5 mV, times 1 ns, bandwidth 0.01 GHz, ratios and",
        "Rollett K 0.5 %) or marked 'moved'. The README's section Verification",
        "cost gives the reason for each mark.",
    ]
    marked = 0
    for config in CONFIGS:
        before = read_values(folders[0] / f"{config}.csv")
        after = read_values(folders[1] / f"{config}.csv")
        lines += ["", f"{config}", f"  {'row':22s} {'where':36s} {'before':>10s} {'after':>10s} "
                  f"{'change':>10s}  unit"]
        for key in sorted(set(before) | set(after)):
            row, where = key
            if key not in before or key not in after:
                side = "after" if key in after else "before"
                value, unit, _ = (after if key in after else before)[key]
                lines.append(f"  {row:22s} {where:36s} only {side}: {value:.4g} {unit}")
                marked += 1
                continue
            old, unit, _ = before[key]
            new, _, _ = after[key]
            change, within = moved(old, new, unit)
            mark = "" if within else "  moved"
            marked += not within
            lines.append(f"  {row:22s} {where:36s} {old:10.4g} {new:10.4g} {change:>10s}  "
                         f"{unit}{mark}")
    lines += ["", f"{marked} figures moved beyond their tolerance or stand on one side only."]
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"values record: wrote {RECORD.relative_to(ROOT)}, {marked} marked", flush=True)


if __name__ == "__main__":
    main()
