"""Record the IF bandwidth from LO-stepped transients."""

import csv
import sys
from pathlib import Path

from report import printed

from meas import MeasurementError
from meas.bandwidth import centred_bandwidth

ROOT = Path(__file__).resolve().parent.parent

SWEEP = ROOT / "build/signoff/dufband_ifbw_lo.sim.ifbw_lo/spec/ifbw_lo"
AC_VALUES = ROOT / "build/signoff/dufband_ifbw_lo.sim.ifbw/spec/values.csv"
RECORD = ROOT / "doc/records/ifbw_lo_stepped.txt"
AGREEMENT_GHZ = 0.1

# Collect the gain at each IF
points = []
for folder in sorted(SWEEP.glob("tt_if_ghz_*")):
    if_ghz = float(folder.name.split("_")[-1])
    points.append((if_ghz, printed(folder / "post.log", "lo_gain_db")))
    print(f"ifbw-lo: IF {if_ghz:.2f} GHz, gain {points[-1][1]:.3f} dB", flush=True)
if len(points) < 5:
    sys.exit(f"ifbw-lo: only {len(points)} points in {SWEEP}")
points.sort()

# Measure the band as the AC bench does
try:
    band = centred_bandwidth([f * 1e9 for f, _ in points], [g for _, g in points])
except MeasurementError as error:
    sys.exit(f"ifbw-lo: {error}")
stepped = band.bandwidth / 1e9

# Compare with the AC figure at tt
rows = [row for row in csv.DictReader(AC_VALUES.open()) if row["row"] == "if_bw" and row["where"].startswith("tt")]
if not rows:
    sys.exit(f"ifbw-lo: no if_bw value at tt in {AC_VALUES}")
ac = float(rows[0]["value"])
agrees = abs(stepped - ac) <= AGREEMENT_GHZ
verdict = "agree" if agrees else "do not agree"

# Write the record
lines = [
    "IF 1 dB bandwidth around 8 GHz, RF at 26 GHz, tt, extracted core",
    "Written by benches/ifbw_lo_record.py from `make ifbw-lo`; do not edit by hand.",
    "",
    "IF (GHz)  gain (dB)",
    *[f"{f:8.2f}  {g:9.3f}" for f, g in points],
    "",
    f"LO-stepped transients: {stepped:.3f} GHz",
    f"IF injection AC (bench ifbw): {ac:.3f} GHz",
    f"The two figures {verdict} within {AGREEMENT_GHZ} GHz.",
]
RECORD.parent.mkdir(parents=True, exist_ok=True)
RECORD.write_text("\n".join(lines) + "\n")
print("\n".join(lines[-3:]), flush=True)
print(f"ifbw-lo: recorded in {RECORD.relative_to(ROOT)}", flush=True)
