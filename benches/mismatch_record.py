"""Record the gain and bias spread of the mismatch samples at tt and 26 GHz."""

import sys
from pathlib import Path

import numpy as np
from report import printed, run_source

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/mismatch/spec/gain"
RECORD = ROOT / "doc/records/mismatch_tt_26.txt"
SAMPLES = 24

# Collect each sample's figures
samples = []
for folder in sorted(RUNS.glob("tt_*sample*"), key=lambda f: int(f.name.rsplit("_", 1)[-1])):
    run, post = folder / "run.log", folder / "post.log"
    samples.append((
        int(folder.name.rsplit("_", 1)[-1]),
        printed(run, "tail_lo_off_ma"),
        printed(post, "tail_lo_on_ma"),
        printed(run, "iref_ua"),
        printed(post, "p_mw"),
        printed(post, "gain_db"),
    ))
    print("mismatch: sample %2d tail %.3f / %.3f mA, gain %.3f dB" % (samples[-1][0], samples[-1][1], samples[-1][2], samples[-1][5]), flush=True)
if len(samples) != SAMPLES:
    sys.exit(f"mismatch: {len(samples)} samples in {RUNS}, expected {SAMPLES}")

# Summarise the spread
table = np.array([s[1:] for s in samples])
mean, sigma = table.mean(axis=0), table.std(axis=0, ddof=1)
lines = [
    f"Mismatch at tt, 26 GHz, {SAMPLES} fixed-seed samples, extracted core",
    "Written by benches/mismatch_record.py from `make mismatch`; do not edit by hand.",
    f"Run on commit {run_source()}.",
    "",
    "sample  tail off (mA)  tail on (mA)  iref (uA)  power (mW)  gain (dB)",
    *[f"{s[0]:6d}  {s[1]:13.3f}  {s[2]:12.3f}  {s[3]:9.2f}  {s[4]:10.2f}  {s[5]:9.3f}" for s in samples],
    "",
    f"tail with the LO off: mean {mean[0]:.3f} mA, sigma {sigma[0]:.3f} mA ({100 * sigma[0] / mean[0]:.1f} %)",
    f"tail with the LO on: mean {mean[1]:.3f} mA, sigma {sigma[1]:.3f} mA ({100 * sigma[1] / mean[1]:.1f} %)",
    f"gain: mean {mean[4]:.3f} dB, sigma {sigma[4]:.3f} dB, least {table[:, 4].min():.3f} dB against -6 dB",
]
RECORD.parent.mkdir(parents=True, exist_ok=True)
RECORD.write_text("\n".join(lines) + "\n")
print(f"mismatch: recorded in {RECORD.relative_to(ROOT)}", flush=True)
