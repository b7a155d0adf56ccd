"""Record the step and length study of the transient benches."""

import sys
from pathlib import Path

from report import run_figure
from step_study_decks import VARIANTS, ci_setting

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/step_study"
RECORD = ROOT / "doc/records/step_study.txt"

# bench and the points it is studied at
POINTS = {
    "gain": ("ss_rf_ghz_43.5", "ss_rf_ghz_28", "ss_cold_rf_ghz_26", "ss_cold_rf_ghz_28"),
    "oip3": ("tt_rf_ghz_28",),
    "wake": ("ss",),
}
TRAPEZOIDAL_POINTS = ("ss_rf_ghz_43.5", "ss_cold_rf_ghz_28")
FIRST_TRAPEZOIDAL = ("trap_reference", "trap_phase013_settle12", "trap_phase013_settle3",
                     "trap_phase013_settle4")
DATA = {"gain": "gain.txt", "oip3": "oip3.txt", "wake": "wake.txt"}

# figure, unit, tolerance against the reference, and whether it is relative
FIGURES = {
    "gain": (("gain_db", "dB", 0.05, False), ("p_mw", "mW", 0.005, True),
             ("tail_lo_on_ma", "mA", 0.005, True), ("quad_vcb_min_v", "V", 0.005, False)),
    "oip3": (("oip3_dbm", "dBm", 0.2, False),),
    "wake": (("wake_ns", "ns", 1.0, False),),
}


def time_points(folder, bench):
    """Return the number of time points that the run wrote, or None."""
    path = folder / DATA[bench]
    if not path.exists():
        return None
    return sum(1 for _ in path.open()) - 1


def run_folder(bench, variant, point):
    """Return the folder of one run in any of the study's groups, or None where it is missing.

    A value given on signoff's command line names the folder with a decimal
    point (tt_rf_ghz_28.0), so both spellings are tried.
    """
    for name in (point, point + ".0"):
        folders = sorted(RUNS.glob(f"*/spec/{bench}_{variant}/{name}"))
        if folders:
            return folders[0]
    return None


# Find the setting that CI runs among each bench's variants
ci = {}
for bench in POINTS:
    names = [name for name, method, values in VARIANTS[bench]
             if (method, values) == ci_setting(bench)]
    if len(names) != 1:
        sys.exit(f"step study: no variant of {bench} is the setting that CI runs, {ci_setting(bench)}")
    ci[bench] = names[0]

# Collect every figure of every run
lines, missing, outside = [], [], []
for bench, points in POINTS.items():
    for point in points:
        lines += ["", f"{bench} at {point.replace('_rf_ghz_', ', ')} GHz" if "rf_ghz" in point
                  else f"{bench} at {point}"]
        lines.append(f"  {'variant':30s} {'setting':22s} {'points':>7s}  "
                     + "  ".join(f"{name:>24s}" for name, *_ in FIGURES[bench]))
        reference = None
        read = {}
        runs = [(variant, values, method) for variant, method, values in VARIANTS[bench]
                if point in TRAPEZOIDAL_POINTS or variant not in FIRST_TRAPEZOIDAL]
        for variant, values, method in runs:
            folder = run_folder(bench, variant, point)
            if folder is None:
                missing.append(f"{bench}_{variant} at {point}")
                continue
            figures = {name: run_figure(folder, name) for name, *_ in FIGURES[bench]}
            read[variant] = figures
            count = time_points(folder, bench)
            if count is None or None in figures.values():
                missing.append(f"{bench}_{variant} at {point}")
                continue
            if variant == "reference":
                reference = figures
            setting = (f"{method} {values[0]:g}, {values[1]:g}+{values[2]:g} ns"
                       if len(values) == 3 else f"{method} step {values[0]:g} ns")
            cells = []
            for name, unit, tolerance, relative in FIGURES[bench]:
                value = figures[name]
                if reference is None or variant == "reference":
                    cells.append(f"{value:10.4f} {unit:3s}{'':11s}")
                    continue
                change = value - reference[name]
                if relative:
                    change /= abs(reference[name])
                    within = abs(change) <= tolerance
                    cells.append(f"{value:10.4f} {unit:3s} {change * 100:+6.2f} % "
                                 + ("ok" if within else "!!"))
                else:
                    within = abs(change) <= tolerance
                    cells.append(f"{value:10.4f} {unit:3s} {change:+7.4f} "
                                 + ("ok" if within else "!!"))
                if not within:
                    outside.append(f"{bench}_{variant} at {point}: {name} moves {change:+.4g}"
                                   + (" (relative)" if relative else f" {unit}"))
            label = variant + (" (CI)" if variant == ci[bench] else "")
            row = f"  {label:30s} {setting:22s} {count:7d}  " + "  ".join(cells)
            lines.append(row)
            print(f"step study: {bench} {point} {row.strip()}", flush=True)
        if reference is None:
            missing.append(f"{bench}_reference at {point}")

        # Set the CI setting against the trapezoidal reference too, where it ran
        second, chosen = read.get("trap_reference"), read.get(ci[bench])
        if second is not None and chosen is not None and None not in second.values():
            for name, unit, tolerance, relative in FIGURES[bench]:
                base, value = second[name], chosen[name]
                change = (value - base) / abs(base) if relative else value - base
                within = abs(change) <= tolerance
                shown = f"{change * 100:+.2f} %" if relative else f"{change:+.4f} {unit}"
                lines.append(f"  {ci[bench]} against trap_reference: {name} {shown} "
                             + ("ok" if within else "!!"))
                if not within:
                    outside.append(f"{bench}_{ci[bench]} at {point} against trap_reference: "
                                   f"{name} moves {shown}")

# Refuse a record with holes
if missing:
    sys.exit("step study: no figures for " + ", ".join(missing))

# Write the record
head = [
    "Step and length study of the transient benches, extracted core",
    "Written by benches/step_study_record.py from `make step-study`; do not edit by hand.",
    "",
    "Each variant is the bench's deck with its step and settling line replaced",
    "(benches/step_study_decks.py): its integration method, 2 pi f h (the phase",
    "step at the RF), and the settling time from the LO's start to the DFT",
    "window plus the window's least length, written as 3+2 ns. The first four",
    "trapezoidal variants were run at ss and 43.5 GHz and at ss_cold and 28 GHz",
    "only. Every variant is set against the gear reference. The reference",
    "halves the step and starts its window 12 ns after the LO, where every bias",
    "loop has settled. Each figure is set against the reference: gain and the",
    "quad's least collector-to-base voltage by difference, supply power and the",
    "tail current relatively. ok is within the tolerance (gain 0.05 dB, OIP3",
    "0.2 dB, currents 0.5 %, collector-to-base voltage 5 mV, wake time 1 ns),",
    "!! is outside it. The cost of a run is its number of time points. (CI)",
    "marks the setting that the committed deck runs in CI. Where the",
    "trapezoidal reference ran too, the CI setting is also set against it: at",
    "43.5 GHz the two references differ by about 0.09 dB, so the gear reference",
    "is not converged there and the trapezoidal one is the nearer.",
]
tail = ["", "Outside the tolerance:"] + ([f"  {item}" for item in outside] or ["  none"])
RECORD.write_text("\n".join(head + lines + tail) + "\n")
print(f"step study: wrote {RECORD.relative_to(ROOT)}, {len(outside)} outside the tolerance",
      flush=True)
