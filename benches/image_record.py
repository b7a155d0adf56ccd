"""Record the image rejection and the LO leakage at tt."""

import subprocess
import sys
from datetime import date
from pathlib import Path

from report import printed

ROOT = Path(__file__).resolve().parent.parent
SWEEP = ROOT / "build/signoff/dufband_image.sim.image/spec/image"
RECORD = ROOT / "doc/records/image_tt.txt"
FREQUENCIES_GHZ = (26.0, 41.0)
FIGURES = ("gain_db", "image_gain_db", "image_rejection_db", "lo_if_dbm", "lo2_if_dbm")

# Collect each frequency's codes, trim peaks and figures
points = []
trim_peaks = {}
for folder in sorted(SWEEP.glob("tt_rf_ghz_*")):
    if "sample" in folder.name:
        continue
    rf_ghz = float(folder.name.split("_")[-1])
    run, post = folder / "run.log", folder / "post.log"
    codes = (int(printed(run, "rf_code")), int(printed(run, "if_code")))
    peaks = [line for line in post.read_text().splitlines() if line.startswith("rf trim peaks: ")]
    if not peaks:
        sys.exit(f"image: no RF trim peaks in {post}")
    trim_peaks[rf_ghz] = peaks[0].removeprefix("rf trim peaks: ")
    points.append((rf_ghz, *codes, *(printed(post, name) for name in FIGURES)))
    print(f"image: {rf_ghz:5.2f} GHz, gain {points[-1][3]:7.3f} dB, image {points[-1][4]:8.3f} dB, "
          f"rejection {points[-1][5]:7.3f} dB", flush=True)
points.sort()
found = tuple(p[0] for p in points)
if found != FREQUENCIES_GHZ:
    sys.exit(f"image: runs at {found} GHz in {SWEEP}, expected {FREQUENCIES_GHZ}")

# Name the commit that the run simulated
commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                         text=True, check=True)
source = commit.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")

# Write the record
lines = [
    "Image rejection and LO leakage after the trim, tt, extracted core",
    "Written by benches/image_record.py from `make image`; do not edit by hand.",
    "",
    "Each frequency runs benches/image.sp from benches/image.toml: one trim, then a",
    "transient with the RF tone at -30 dBm and one with the same tone moved to",
    "RF - 16 GHz, both against the LO at RF - 8 GHz and 0 dBm. The figures are the",
    "8 GHz IF tones of the two runs (benches/image_post.py), and the LO and 2LO at",
    "if_out in the first run.",
    f"Run on commit {source}, {date.today().isoformat()}.",
    "",
    "RF (GHz)  image (GHz)  rf_code  if_code  gain (dB)  image gain (dB)  rejection (dB)  LO (dBm)  2LO (dBm)",
    *[f"{f:8.2f}  {f - 16:11.2f}  {rc:7d}  {ic:7d}  {g:9.3f}  {ig:15.3f}  {ir:14.3f}  {lo:8.2f}  {lo2:9.2f}"
      for f, rc, ic, g, ig, ir, lo, lo2 in points],
    "",
    *[f"The RF code at {f:.2f} GHz peaks at {trim_peaks[f]}." for f, *_ in points],
    f"Least image rejection {min(p[5] for p in points):.2f} dB.",
]
RECORD.parent.mkdir(parents=True, exist_ok=True)
RECORD.write_text("\n".join(lines) + "\n")
print("\n".join(lines[-6:]), flush=True)
print(f"image: recorded in {RECORD.relative_to(ROOT)}", flush=True)
