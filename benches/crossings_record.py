"""Record the shortest benches at the crossings of the specification's ranges."""

import sys
import tomllib
from pathlib import Path

from report import run_figure, run_source

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/crossings"
RECORD = ROOT / "doc/records/crossings.txt"

# Take the crossings from the configuration that make crossings runs
with open(ROOT / "benches/crossings.toml", "rb") as handle:
    CORNERS = tuple(corner["name"] for corner in tomllib.load(handle)["corner"])

# bench, figure, limit kind, limit, unit
CHECKS = (
    ("pd", "ipd_ua", "max", 2.0, "uA"),
    ("wake", "wake_ns", "max", 150.0, "ns"),
    ("s11", "s11_db", "max", -7.0, "dB"),
    ("rollett", "k_min", "min", 1.0, ""),
    ("gain", "gain_db", "min", -6.0, "dB"),
)


# Collect every run of every crossing corner
rows, misses, missing = [], [], []
for bench, name, kind, limit, unit in CHECKS:
    for corner in CORNERS:
        folders = sorted(RUNS.glob(f"*/spec/{bench}/{corner}*"))
        if not folders:
            missing.append(f"{bench} at {corner}")
            continue
        for folder in folders:
            where = folder.name.replace(corner, "").strip("_") or "-"
            value = run_figure(folder, name)
            if value is None:
                missing.append(f"{bench} at {folder.name}")
                continue
            met = value <= limit if kind == "max" else value >= limit
            rows.append(f"{bench:8s} {name:8s} {corner:26s} {where:14s} {value:9.3f} {unit:3s} {kind} {limit:g}  {'met' if met else 'MISSED'}")
            print(f"crossings: {rows[-1]}", flush=True)
            if not met:
                misses.append(rows[-1])

# Refuse a record with holes
if missing:
    sys.exit("crossings: no figure for " + ", ".join(missing))

# Write the record
lines = [
    "Shortest bench of each block at the crossings of the specification's ranges, extracted core",
    "Written by benches/crossings_record.py from `make crossings`; do not edit by hand.",
    "The slow cold crossing at low supply is the locked ss_cold corner, run by CI.",
    f"Run on commit {run_source()}.",
    "",
    "bench    figure   corner                     at             value     unit limit",
    *rows,
    "",
    f"{len(rows)} runs, {len(misses)} missed.",
]
RECORD.parent.mkdir(parents=True, exist_ok=True)
RECORD.write_text("\n".join(lines) + "\n")
print(f"crossings: recorded in {RECORD.relative_to(ROOT)}, {len(misses)} missed", flush=True)
