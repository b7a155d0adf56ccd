"""Record and plot the conversion gain across both ranges at tt."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from report import printed  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SWEEP = ROOT / "build/signoff/dufband.sim.gain/spec/gain"
RECORD = ROOT / "doc/records/gain_sweep_tt.txt"
PLOT = ROOT / "doc/gain_tt.png"
LIMIT_DB = -6.0


# Collect each frequency's codes and gain
points = []
for folder in sorted(SWEEP.glob("tt_rf_ghz_*")):
    if "sample" in folder.name:
        continue
    rf_ghz = float(folder.name.split("_")[-1])
    run, post = folder / "run.log", folder / "post.log"
    points.append((rf_ghz, int(printed(run, "rf_code")), int(printed(run, "if_code")), printed(post, "gain_db")))
    print(f"gain-sweep: {rf_ghz:6.2f} GHz, rf_code {points[-1][1]:2d}, gain {points[-1][3]:7.3f} dB", flush=True)
if len(points) < 4:
    sys.exit(f"gain-sweep: only {len(points)} points in {SWEEP}")
points.sort()

# Write the record
lines = [
    "Conversion gain across both ranges after the trim, tt, extracted core",
    "Written by benches/gain_sweep_record.py from `make gain-sweep`; do not edit by hand.",
    "",
    "RF (GHz)  rf_code  if_code  gain (dB)",
    *[f"{f:8.2f}  {rc:7d}  {ic:7d}  {g:9.3f}" for f, rc, ic, g in points],
    "",
    f"Least gain {min(g for *_, g in points):.3f} dB against the specification's -6 dB.",
]
RECORD.parent.mkdir(parents=True, exist_ok=True)
RECORD.write_text("\n".join(lines) + "\n")

# Plot both ranges
figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
for low, high in ((24.0, 30.0), (36.5, 44.0)):
    part = [(f, g) for f, _, _, g in points if low <= f <= high]
    axes.plot([f for f, _ in part], [g for _, g in part], "o-", color="tab:blue")
axes.axhline(LIMIT_DB, color="tab:red", linestyle="--", label="specification, -6 dB")
axes.set_xlabel("RF frequency (GHz)")
axes.set_ylabel("conversion gain (dB)")
axes.set_title("dufband-mixer at tt, extracted core, after the trim", fontsize=9)
axes.grid(True, alpha=0.3)
axes.legend(fontsize=8)
figure.tight_layout()
figure.savefig(PLOT)
print(f"gain-sweep: recorded in {RECORD.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}", flush=True)
