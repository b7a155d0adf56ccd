"""Sample the CPU time of every ngspice run.

    python3 benches/cost_sample.py OUT.csv [PID]

Reads /proc once a second and keeps, for every ngspice process, its working
folder, its deck and its CPU time (user plus system) at the last sample. It
stops when process PID ends, or on SIGTERM or SIGINT, and writes OUT.csv. A
run that ends between two samples loses at most one second of its CPU time.
"""

import csv
import os
import signal
import sys
import time
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")
INTERVAL_S = 1.0


def ngspice_runs():
    """Return {pid: (start ticks, folder, deck, cpu seconds)} of the ngspice processes now."""
    runs = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "cmdline").read_bytes().split(b"\0")
            if not command or not command[0].endswith(b"ngspice"):
                continue
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            folder = os.readlink(entry / "cwd")
        except (FileNotFoundError, ProcessLookupError, PermissionError, IndexError):
            continue
        deck = command[-2].decode() if command[-1] == b"" else command[-1].decode()
        cpu = (int(fields[11]) + int(fields[12])) / TICKS
        runs[int(entry.name)] = (int(fields[19]), folder, deck, cpu)
    return runs


def write(path, seen):
    """Write every run seen so far, in the order they started."""
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["pid", "start_ticks", "folder", "deck", "cpu_s"])
        for (pid, start), (folder, deck, cpu) in sorted(seen.items(), key=lambda item: item[0][1]):
            out.writerow([pid, start, folder, deck, f"{cpu:.2f}"])


def main():
    """Sample until told to stop, then write the table."""
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    path = sys.argv[1]
    watched = int(sys.argv[2]) if len(sys.argv) == 3 else None
    stop = []
    for number in (signal.SIGTERM, signal.SIGINT):
        signal.signal(number, lambda *_: stop.append(True))

    # Keep each run's latest CPU time, keyed by pid and start time
    seen = {}
    samples = 0
    while not stop:
        for pid, (start, folder, deck, cpu) in ngspice_runs().items():
            seen[(pid, start)] = (folder, deck, cpu)
        samples += 1
        if samples % 60 == 0:
            write(path, seen)
            print(f"cost sample: {len(seen)} ngspice runs so far", flush=True)
        if watched is not None and not Path(f"/proc/{watched}").exists():
            break
        time.sleep(INTERVAL_S)
    write(path, seen)
    print(f"cost sample: {len(seen)} ngspice runs in {path}", flush=True)


if __name__ == "__main__":
    main()
