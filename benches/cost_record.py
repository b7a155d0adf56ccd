"""Record what one whole CI run cost, bench by bench.

    python3 benches/cost_record.py SAMPLES.csv TIME.txt "RUN" [CLONE]

SAMPLES.csv comes from benches/cost_sample.py during the run, TIME.txt is
what `/usr/bin/time -v` printed for it, and RUN names the run. With CLONE,
only ngspice runs in folders below it count. Writes
doc/records/verification_cost.txt.
"""

import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "doc/records/verification_cost.txt"

# Place a run by its folder: configuration, planted fault, bench and run
PLACE = re.compile(r"/build/signoff/(?P<config>[^/]+)/(?:faults/(?P<fault>[^/]+)/run/)?"
                   r"spec/(?P<bench>[^/]+)/(?P<run>[^/]+)")
TIME_FIELDS = {"user": r"User time \(seconds\): (\S+)", "system": r"System time \(seconds\): (\S+)",
               "wall": r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (\S+)"}


def wall_seconds(text):
    """Return h:mm:ss or m:ss as seconds."""
    seconds = 0.0
    for part in text.split(":"):
        seconds = seconds * 60 + float(part)
    return seconds


def read_time(path):
    """Return user, system and wall seconds from /usr/bin/time -v, or stop."""
    text = Path(path).read_text()
    figures = {}
    for name, pattern in TIME_FIELDS.items():
        match = re.search(pattern, text)
        if not match:
            sys.exit(f"cost record: {path} has no {name} time")
        figures[name] = wall_seconds(match.group(1)) if name == "wall" else float(match.group(1))
    return figures


def read_runs(path, clone=None):
    """Return {(config, fault, bench, run): cpu seconds} summed over ngspice processes, or stop."""
    runs = defaultdict(float)
    unplaced = []
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                folder, cpu = line["folder"], float(line["cpu_s"])
            except (KeyError, TypeError, ValueError):
                sys.exit(f"cost record: {path} has an unreadable line: {line}")
            if clone and not folder.startswith(clone):
                continue
            place = PLACE.search(folder)
            if not place:
                unplaced.append(folder)
                continue
            key = (place["config"], place["fault"] or "", place["bench"], place["run"])
            runs[key] += cpu
    if not runs:
        sys.exit(f"cost record: {path} holds no ngspice run of a signoff configuration")
    return runs, unplaced


def main():
    """Write the record."""
    if len(sys.argv) not in (4, 5):
        sys.exit(__doc__)
    times = read_time(sys.argv[2])
    runs, unplaced = read_runs(sys.argv[1], sys.argv[4] if len(sys.argv) == 5 else None)
    total = times["user"] + times["system"]

    # Gather each bench's runs
    benches = defaultdict(list)
    for (config, fault, bench, run), cpu in runs.items():
        benches[(config, fault, bench)].append((cpu, run))
    simulated = sum(runs.values())

    lines = [
        "CPU time of one whole CI run, bench by bench",
        "Written by benches/cost_record.py from benches/cost_sample.py and /usr/bin/time; "
        "do not edit by hand.",
        "",
        f"run: {sys.argv[3]}",
        f"wall {times['wall']:.0f} s, CPU {total:.0f} s (user {times['user']:.0f} s, "
        f"system {times['system']:.0f} s)",
        "",
        "A run is one corner, sample and point of a bench; a command bench's run sums",
        "the ngspice processes that it starts. CPU is user plus system time, sampled",
        "once a second, so a run may lose up to a second.",
        "",
        f"  {'configuration':14s} {'planted fault':26s} {'bench':16s} {'runs':>5s} "
        f"{'slowest run':>12s} {'at':28s} {'total':>8s} {'share':>6s}",
    ]
    for (config, fault, bench), items in sorted(benches.items(), key=lambda item: -sum(c for c, _ in item[1])):
        slowest, where = max(items)
        spent = sum(cpu for cpu, _ in items)
        lines.append(f"  {config:14s} {fault or '-':26s} {bench:16s} {len(items):5d} "
                     f"{slowest:10.0f} s {where:28s} {spent:6.0f} s {spent / total * 100:5.1f} %")
    other = total - simulated
    lines += [
        f"  {'ngspice in all':58s} {len(runs):5d} {'':41s} {simulated:6.0f} s "
        f"{simulated / total * 100:5.1f} %",
        f"  {'builds, DRC, LVS, extraction, logic, model and tests':64s} {'':41s} "
        f"{other:6.0f} s {other / total * 100:5.1f} %",
    ]
    if unplaced:
        lines += ["", f"{len(unplaced)} ngspice processes outside a signoff run folder "
                  "are counted under builds and tests."]
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"cost record: wrote {RECORD.relative_to(ROOT)}: {total:.0f} CPU s, "
          f"{simulated:.0f} s in {len(runs)} ngspice runs", flush=True)


if __name__ == "__main__":
    main()
