"""Record the output intercept at three tone levels and its floor."""

import re
import sys
import textwrap
from pathlib import Path

from report import printed, run_source
from step_study_decks import METHOD_LINE, STEP_LINE

from meas.intercept import ToneLevels, floor_margin_db, level_slope

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/oip3_levels"
LEVEL_RUNS = RUNS / "levels/spec/oip3"
FLOOR_RUNS = RUNS / "floor/spec/oip3_floor"
RECORD = ROOT / "doc/records/oip3_levels.txt"
LEVELS_DBM = (-36.0, -30.0, -24.0)
BINS = ("tone_lower_dbm", "tone_upper_dbm", "product_lower_dbm", "product_upper_dbm")
NAMES = {"tone_lower_dbm": "tone, 8.0 GHz", "tone_upper_dbm": "tone, 8.1 GHz",
         "product_lower_dbm": "product, 7.9 GHz", "product_upper_dbm": "product, 8.2 GHz"}
SIDES = ("oip3_lower_dbm", "oip3_upper_dbm", "oip3_dbm")

METHODS = {"trap": "the trapezoidal rule", "gear": "gear"}

# The floor's tone bins must lie this far under the tones, or the tones were not off
FLOOR_BELOW_TONES_DB = 60.0


def wrap(text):
    """Return text in lines of at most 76 characters, with no number parted from its unit."""
    text = re.sub(r"(\d) (GHz|ns|dBm|dB|ohm)\b", "\\1\0\\2", text)
    return [line.replace("\0", " ") for line in textwrap.wrap(text, 76)]


def sources(folder):
    """Return {cell: 'extracted' or 'schematic'} from the cells that a run simulated."""
    path = folder / "cells.spice"
    if not path.exists():
        sys.exit(f"oip3 levels: no {path}")
    found = {}
    for name, extracted in re.findall(r"(?m)^\* (dufband_\w+)(, extracted by Magic)?$", path.read_text()):
        found[name] = "extracted" if extracted else "schematic"
    if not found:
        sys.exit(f"oip3 levels: {path} names no cell")
    return found


def setting(folder):
    """Return the method, step and settling that a run's deck set, or stop."""
    text = (folder / "run.sp").read_text() if (folder / "run.sp").exists() else ""
    methods = re.findall(METHOD_LINE[0], text, re.MULTILINE)
    steps = re.findall(STEP_LINE[0], text, re.MULTILINE)
    if len(methods) != 1 or len(steps) != 1:
        sys.exit(f"oip3 levels: {folder / 'run.sp'} does not set its method and step on one line each")
    return methods[0], float(steps[0][0]), float(steps[0][1])


def levels_of(folder):
    """Return the ToneLevels that a run's post script printed, or stop."""
    return ToneLevels(*(printed(folder / "post.log", name) for name in BINS))


# Collect the runs at each tone level
runs = {}
for folder in sorted(LEVEL_RUNS.glob("tt_*")):
    if "sample" in folder.name:
        continue
    match = re.search(r"rf_dbm_(-?[0-9.]+)", folder.name)
    if not match:
        sys.exit(f"oip3 levels: {folder} names no tone level")
    runs[float(match.group(1))] = folder
if tuple(sorted(runs)) != LEVELS_DBM:
    sys.exit(f"oip3 levels: runs at {sorted(runs)} dBm in {LEVEL_RUNS}, expected {list(LEVELS_DBM)}")
floors = [folder for folder in FLOOR_RUNS.glob("tt_*")
          if "rf_on_0" in folder.name and "rf2_on_0" in folder.name]
if len(floors) != 1:
    sys.exit(f"oip3 levels: expected one run with both tones off in {FLOOR_RUNS}, found {len(floors)}")

# Read every level's bins and intercepts
rows = []
for level in LEVELS_DBM:
    folder = runs[level]
    bins = levels_of(folder)
    sides = [printed(folder / "post.log", name) for name in SIDES]
    rows.append((level, bins, sides))
    print(f"oip3 levels: {level:+.0f} dBm a tone: {bins}, OIP3 {sides[0]:+.2f} / {sides[1]:+.2f} dBm",
          flush=True)
floor = levels_of(floors[0])
print(f"oip3 levels: tones off: {floor}", flush=True)
for level, bins, _ in rows:
    for side in ("lower", "upper"):
        gap = getattr(bins, f"tone_{side}_dbm") - getattr(floor, f"tone_{side}_dbm")
        if gap < FLOOR_BELOW_TONES_DB:
            sys.exit(f"oip3 levels: the floor's {side} tone bin lies {gap:.1f} dB under the tone "
                     f"at {level:+.0f} dBm, so the tones were not off")

# Name the sources and the setting that every run simulated
found = [sources(folder) for folder in [*runs.values(), floors[0]]]
if any(one != found[0] for one in found):
    sys.exit("oip3 levels: the runs simulated different netlists")
settings = {setting(folder) for folder in [*runs.values(), floors[0]]}
if len(settings) != 1:
    sys.exit(f"oip3 levels: the runs integrated with different settings, {sorted(settings)}")
method, step_phase, settle_ns = settings.pop()
extracted = sorted(name for name, kind in found[0].items() if kind == "extracted")
schematic = sorted(name for name, kind in found[0].items() if kind == "schematic")

# Fit each bin's slope against the tone level
inputs = [level for level, _, _ in rows]
slopes = {name: [level_slope(inputs, [getattr(bins, name) for _, bins, _ in rows])]
          + [level_slope(inputs[i:i + 2], [getattr(bins, name) for _, bins, _ in rows[i:i + 2]])
             for i in range(len(rows) - 1)]
          for name in BINS}

# Write the record
lines = [
    "Written by benches/oip3_levels_record.py from `make oip3-levels`; do not edit by hand.",
    "Output intercept at three tone levels and its floor, tt, 28 GHz, extracted core",
    "",
    *wrap(f"Run on commit {run_source()}. Every figure comes from the "
           f"whole macro with {', '.join(extracted)} extracted (capacitance only) and "
           f"{' and '.join(schematic)} on the schematic, as signoff/dufband.toml sets them."),
    "",
    *wrap("Each level runs benches/oip3.sp as CI runs it: two RF tones at 28.0 and 28.1 GHz, "
          "each at the level given (available power, set through rf_dbm), against the LO at "
          f"20 GHz and 0 dBm, with {METHODS.get(method, method)} at 2 pi f h = {step_phase:g} "
          f"and the 10 ns window starting {settle_ns:g} ns after the LO starts. The "
          "bins are the tones at 8.0 and 8.1 GHz and the third-order products at 7.9 and "
          "8.2 GHz at if_out in 50 ohm. The floor is the same run with both RF tones off "
          "(rf_on = rf2_on = 0), read in the same bins; the margin is the lesser of the two "
          "products' distance above it."),
    "",
    "Tone level  tone 8.0  tone 8.1  product 7.9  product 8.2  OIP3 lower  OIP3 upper   OIP3  over floor",
    "     (dBm)     (dBm)     (dBm)        (dBm)        (dBm)       (dBm)       (dBm)  (dBm)        (dB)",
    *[f"{level:10.0f}  {b.tone_lower_dbm:8.2f}  {b.tone_upper_dbm:8.2f}  {b.product_lower_dbm:11.2f}  "
      f"{b.product_upper_dbm:11.2f}  {s[0]:10.2f}  {s[1]:10.2f}  {s[2]:5.2f}  {floor_margin_db(b, floor):10.1f}"
      for level, b, s in rows],
    f"{'tones off':>10s}  {floor.tone_lower_dbm:8.2f}  {floor.tone_upper_dbm:8.2f}  "
    f"{floor.product_lower_dbm:11.2f}  {floor.product_upper_dbm:11.2f}",
    "",
    "Slope of each bin against the tone level, dB per dB (a tone 1, a true",
    "third-order product 3): least squares over the three levels, and between",
    "neighbouring levels.",
    "",
    f"{'bin':18s}  {'all three':>9s}  {'-36 to -30':>10s}  {'-30 to -24':>10s}",
    *[f"{NAMES[name]:18s}  {slopes[name][0]:9.3f}  {slopes[name][1]:10.3f}  {slopes[name][2]:10.3f}"
      for name in BINS],
    "",
    "Not run: the other corners (ss, ss_cold, ff), other RF frequencies and",
    "tone spacings, mismatch samples, and levels above -24 dBm a tone.",
]
RECORD.parent.mkdir(parents=True, exist_ok=True)
RECORD.write_text("\n".join(lines) + "\n")
print("\n".join(lines[lines.index("") + 1:]), flush=True)
print(f"oip3 levels: recorded in {RECORD.relative_to(ROOT)}", flush=True)
