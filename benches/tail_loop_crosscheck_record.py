"""Record the tail loop broken at vg_loop and at tail_sense."""

import sys
from pathlib import Path

from report import run_figure, run_source

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/tail_loop_crosscheck/spec/tail_loop"
RECORD = ROOT / "doc/records/tail_loop_crosscheck.txt"
CORNERS = ("tt", "ss", "ss_cold", "ff")
BREAKS = (("vg_loop", "0.0"), ("tail_sense", "1.0"))
FIGURES = ("phase_margin_deg", "crossover_mhz", "loop_gain_lf_db")
AGREEMENT_DEG = 3.0


def refusal(folder):
    """Return why a run printed no figure, from the end of its logs."""
    if not folder.is_dir():
        return "not run"
    for log in ("post.log", "run.log"):
        path = folder / log
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()] if path.exists() else []
        if lines:
            return f"{log}: {lines[-1]}"
    return "no log"


# Collect both breaks at every corner
rows, margins, holes = [], {}, []
for corner in CORNERS:
    for name, value in BREAKS:
        folder = RUNS / f"{corner}_break_at_sense_{value}"
        figures = [run_figure(folder, figure) for figure in FIGURES]
        if None in figures:
            holes.append(f"{corner} at {name}: {refusal(folder)}")
            rows.append(f"{corner:8s} {name:11s} {'-':>12s} {'-':>15s} {'-':>18s}")
            print(f"tail-loop-crosscheck: no figure at {corner}, {name}", flush=True)
            continue
        margins[corner, name] = figures[0]
        rows.append(f"{corner:8s} {name:11s} {figures[0]:12.2f} {figures[1]:15.1f} {figures[2]:18.2f}")
        print(f"tail-loop-crosscheck: {rows[-1]}", flush=True)

# Compare the two margins corner by corner
comparisons, disagreements = [], []
for corner in CORNERS:
    if (corner, "vg_loop") in margins and (corner, "tail_sense") in margins:
        difference = margins[corner, "tail_sense"] - margins[corner, "vg_loop"]
        agrees = abs(difference) <= AGREEMENT_DEG
        comparisons.append(f"{corner:8s} {difference:+10.2f}  {'agree' if agrees else 'DO NOT AGREE'}")
        if not agrees:
            disagreements.append(corner)
    else:
        comparisons.append(f"{corner:8s} {'-':>10s}  not compared: a break gave no figure")

# Write the record
lines = [
    "Written by benches/tail_loop_crosscheck_record.py from `make tail-loop-crosscheck`; do not edit by hand.",
    "Tail replica loop broken at vg_loop and at tail_sense, LO off, extracted core",
    "",
    "Each corner runs benches/tail_loop.sp from signoff/dufband.toml twice: with",
    "break_at_sense = 1 the loop is broken at tail_sense, at the quad's pin, as for",
    "row tail_loop_margin; with break_at_sense = 0 it is broken at vg_loop, at the",
    "quad's pin. Each break takes Tian's series voltage and shunt current runs from",
    "1 kHz to 20 GHz, 20 points a decade, and benches/tail_loop_post.py gives the",
    "worst phase margin, its crossover and the loop gain at 1 kHz. The break at",
    "vg_loop leaves closed the positive path through vg_tail and the quad's base",
    "current, so its low-frequency gain differs, and where that path's own gain",
    "exceeds one the post script refuses the run.",
    f"Run on commit {run_source()}.",
    "",
    "corner   break       margin (deg) crossover (MHz) gain at 1 kHz (dB)",
    *rows,
    "",
    f"corner   tail_sense less vg_loop margin (deg), against {AGREEMENT_DEG:g} degrees",
    *comparisons,
    "",
    "Runs that gave no figure:" if holes else "Every run gave its figures.",
    *[f"  {hole}" for hole in holes],
    "",
    "Not run: mismatch samples, corners beyond the four locked ones, the loop with the",
    "LO on, and the schematic views.",
]
RECORD.parent.mkdir(parents=True, exist_ok=True)
RECORD.write_text("\n".join(lines) + "\n")
print(f"tail-loop-crosscheck: recorded in {RECORD.relative_to(ROOT)}", flush=True)

# Fail on a hole or a disagreement, after the record is written
if holes or disagreements:
    sys.exit(f"tail-loop-crosscheck: {len(holes)} runs gave no figure, "
             f"{len(disagreements)} corners disagree beyond {AGREEMENT_DEG:g} degrees")
