"""Record the step and length study of the transient benches.

    python3 benches/step_study_record.py [BENCH ...]

With no argument it writes the whole record from every group's runs under
build/step_study. Given benches (gain, oip3, wake), it writes only their
sections from their runs, and keeps the other sections and their lines under
"Outside the tolerance" as the record holds them; the record then says so.
"""

import csv
import re
import sys
import textwrap
from pathlib import Path

from report import run_figure, run_source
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
    "oip3": (("oip3_lower_dbm", "dBm", 0.2, False), ("oip3_upper_dbm", "dBm", 0.2, False),
             ("oip3_dbm", "dBm", 0.2, False)),
    "wake": (("wake_ns", "ns", 1.0, False),),
}

# the variant that each bench's figures are set against
BASE = {"gain": "reference", "oip3": "trap_reference", "wake": "reference"}

# benches whose runs' CPU time was sampled beside their group, in GROUP_cost.csv
COSTED = ("oip3",)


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


def cpu_seconds(folder):
    """Return the CPU time of the ngspice run in folder from its group's cost table, or None."""
    group = folder.parents[2]
    table = group.parent / f"{group.name}_cost.csv"
    if not table.exists():
        return None
    with table.open(newline="") as handle:
        times = [float(row["cpu_s"]) for row in csv.DictReader(handle)
                 if Path(row["folder"]).resolve() == folder.resolve()]
    return sum(times) if times else None


def section(bench, point):
    """Return one bench's lines at one point, what lies outside the tolerance and what is missing."""
    lines, missing, outside = ["", f"{bench} at {point.replace('_rf_ghz_', ', ')} GHz" if "rf_ghz" in point
                               else f"{bench} at {point}"], [], []
    costed = bench in COSTED
    lines.append(f"  {'variant':30s} {'setting':22s} {'points':>7s}  "
                 + (f"{'CPU s':>7s}  " if costed else "")
                 + "  ".join(f"{name:>24s}" for name, *_ in FIGURES[bench]))
    runs = [(variant, values, method) for variant, method, values in VARIANTS[bench]
            if bench != "gain" or point in TRAPEZOIDAL_POINTS or variant not in FIRST_TRAPEZOIDAL]

    # Read every run first, so that each is set against the base wherever it stands
    read, kept = {}, {}
    for variant, values, method in runs:
        folder = run_folder(bench, variant, point)
        if folder is None:
            missing.append(f"{bench}_{variant} at {point}")
            continue
        figures = {name: run_figure(folder, name) for name, *_ in FIGURES[bench]}
        read[variant] = figures
        count = time_points(folder, bench)
        cpu = cpu_seconds(folder) if costed else 0.0
        if count is None or None in figures.values() or cpu is None:
            missing.append(f"{bench}_{variant} at {point}" + (", or its CPU time" if cpu is None else ""))
            continue
        kept[variant] = (figures, count, cpu)
    base = BASE[bench]
    reference = kept[base][0] if base in kept else None

    # Set each run against the base
    for variant, values, method in runs:
        if variant not in kept:
            continue
        figures, count, cpu = kept[variant]
        setting = (f"{method} {values[0]:g}, {values[1]:g}+{values[2]:g} ns"
                   if len(values) == 3 else f"{method} step {values[0]:g} ns")
        cells = []
        for name, unit, tolerance, relative in FIGURES[bench]:
            value = figures[name]
            if reference is None or variant == base:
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
        row = (f"  {label:30s} {setting:22s} {count:7d}  " + (f"{cpu:7.0f}  " if costed else "")
               + "  ".join(cells))
        lines.append(row)
        print(f"step study: {bench} {point} {row.strip()}", flush=True)
    if reference is None:
        missing.append(f"{bench}_{base} at {point}")

    # Set the CI setting against the trapezoidal reference too, where it ran
    second, chosen = read.get("trap_reference"), read.get(ci[bench])
    if base != "trap_reference" and second is not None and chosen is not None \
            and None not in second.values():
        for name, unit, tolerance, relative in FIGURES[bench]:
            base_value, value = second[name], chosen[name]
            change = (value - base_value) / abs(base_value) if relative else value - base_value
            within = abs(change) <= tolerance
            shown = f"{change * 100:+.2f} %" if relative else f"{change:+.4f} {unit}"
            lines.append(f"  {ci[bench]} against trap_reference: {name} {shown} "
                         + ("ok" if within else "!!"))
            if not within:
                outside.append(f"{bench}_{ci[bench]} at {point} against trap_reference: "
                               f"{name} moves {shown}")
    return lines, outside, missing


# Choose the benches to write
chosen_benches = sys.argv[1:] or list(POINTS)
if unknown := [bench for bench in chosen_benches if bench not in POINTS]:
    sys.exit(f"step study: no bench {', '.join(unknown)}; the benches are {', '.join(POINTS)}")
alone = set(chosen_benches) != set(POINTS)

# Find the setting that CI runs among each bench's variants
ci = {}
for bench in POINTS:
    names = [name for name, method, values in VARIANTS[bench]
             if (method, values) == ci_setting(bench)]
    if len(names) != 1:
        sys.exit(f"step study: no variant of {bench} is the setting that CI runs, {ci_setting(bench)}")
    ci[bench] = names[0]

# Collect every figure of every run
sections, outside, missing = {}, {}, []
for bench in chosen_benches:
    sections[bench], outside[bench] = [], []
    for point in POINTS[bench]:
        lines, out, absent = section(bench, point)
        sections[bench] += lines
        outside[bench] += out
        missing += absent

# Refuse a record with holes
if missing:
    sys.exit("step study: no figures for " + ", ".join(missing))

# Keep the other benches' sections and their lines outside the tolerance from the record
note = []
if alone:
    if not RECORD.exists():
        sys.exit(f"step study: {RECORD.relative_to(ROOT)} is missing, so run the whole study")
    before, _, after = RECORD.read_text().partition("\nOutside the tolerance:\n")
    blocks = [block for block in before.rstrip("\n").split("\n\n") if re.match(r"(\w+) at ", block)]
    for bench in POINTS:
        if bench in chosen_benches:
            continue
        own = [block for block in blocks if block.startswith(f"{bench} at ")]
        if len(own) != len(POINTS[bench]):
            sys.exit(f"step study: the record holds {len(own)} sections of {bench}, not "
                     f"{len(POINTS[bench])}, so run the whole study")
        sections[bench] = [line for block in own for line in ["", *block.split("\n")]]
        outside[bench] = [line.strip() for line in after.splitlines()
                          if line.strip().startswith(f"{bench}_")]
    note = ["", *textwrap.wrap(
        f"The {' and '.join(chosen_benches)} "
        + ("sections were" if sum(len(POINTS[bench]) for bench in chosen_benches) > 1
           else "section was") + " last written alone "
        f"(`python3 benches/step_study_record.py {' '.join(chosen_benches)}`) on commit {run_source()}. "
        "The other sections stand as the whole study last wrote them; they were not run again.",
        width=76)]
lines = [line for bench in POINTS for line in sections[bench]]
outside = [item for bench in POINTS for item in outside[bench]]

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
    "only. Every variant of the gain and wake benches is set against the gear",
    "reference. The reference halves the step and starts its window 12 ns after",
    "the LO, where every bias loop has settled. Each figure is set against the",
    "reference: gain and the quad's least collector-to-base voltage by",
    "difference, supply power and the tail current relatively. ok is within the",
    "tolerance (gain 0.05 dB, OIP3 0.2 dB, currents 0.5 %, collector-to-base",
    "voltage 5 mV, wake time 1 ns), !! is outside it. The cost of a run is its",
    "number of time points. (CI) marks the setting that the committed deck runs",
    "in CI. Where the trapezoidal reference ran too, the CI setting is also set",
    "against it: at 43.5 GHz the two references differ by about 0.09 dB, so the",
    "gear reference is not converged there and the trapezoidal one is the nearer.",
    "",
    "The intercept's variants print both sides, OIP3 from the lower product",
    "(7.9 GHz) and from the upper (8.2 GHz), and the worse of the two. They are",
    "set against the trapezoidal reference, which halves the step and starts its",
    "10 ns window 25 ns after the LO, because the products sit 64 dB under the",
    "tones and still catch the loops' settling: its residual leaks into the",
    "product bins with a phase that turns once for every 10 ns that the window",
    "starts later, so a window from 15 ns falls within the tolerance and one from",
    "20 ns outside it, and only a longer settling makes the reading hold. Their",
    "CPU time is that of the ngspice run, trim included, sampled beside the group",
    "by benches/cost_sample.py. The intercept resamples its window 16 times finer",
    "than the record (meas/intercept.py); resampled at the record's own spacing,",
    "as before, each side moved by up to 0.3 dB with the run's length under the",
    "trapezoidal rule.",
]
tail = ["", "Outside the tolerance:"] + ([f"  {item}" for item in outside] or ["  none"])
RECORD.write_text("\n".join(head + note + lines + tail) + "\n")
print(f"step study: wrote {RECORD.relative_to(ROOT)}, {len(outside)} outside the tolerance",
      flush=True)
