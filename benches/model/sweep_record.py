"""Model sweep record: gain and NF of every code across both ranges at tt.

Builds the Verilator model with model/dufband_parameters_tt.svh, which
make model-sweep has just written from the block runs at tt, sweeps every
range, RF code and RF step with the IF code of the model's own trim, writes
build/model_sweep/sweep.csv for the datasheet's plots and records the best
code at each step in doc/records/model_sweep_tt.txt.
"""

import csv
import io
import subprocess
import sys
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "model"))

from model_bench import build_model, run_model, say  # noqa: E402

PARAMETERS = ROOT / "model" / "dufband_parameters_tt.svh"
OUT = ROOT / "build" / "model_sweep"
RECORD = ROOT / "doc" / "records" / "model_sweep_tt.txt"
TRANSISTORS = ROOT / "doc" / "records" / "gain_sweep_tt.txt"
COLUMNS = ["range", "rf_code", "if_code", "rf_ghz", "gain_db", "nf_ssb_db", "best_rf_code"]


def compare_with_transistors(binary):
    """Return lines that set the model against the transistors' gain sweep at their codes."""
    rows = []
    for line in TRANSISTORS.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and all(part.replace(".", "").replace("-", "").isdigit()
                                    for part in fields):
            rows.append((float(fields[0]), int(fields[1]), int(fields[2]), float(fields[3])))
    if not rows:
        sys.exit(f"model sweep: no sweep rows in {TRANSISTORS}")
    lines = [
        f"Against the transistors' sweep in {TRANSISTORS.relative_to(ROOT)} (make gain-sweep,",
        "extracted core, tt), each at the transistors' own trim codes:",
        "",
        f"{'rf_ghz':>7} {'rf_code':>7} {'if_code':>7} {'transistors':>11} {'model':>8} {'error':>7}",
    ]
    for rf_ghz, rf_code, if_code, gain in rows:
        output = run_model(binary, [f"+rf_ghz={rf_ghz}", f"+rf_code={rf_code}",
                                    f"+if_code={if_code}"])
        model = float(output.split("model_gain_db = ")[1].split()[0])
        lines.append(f"{rf_ghz:7.2f} {rf_code:>7} {if_code:>7} {gain:11.2f} {model:8.2f} "
                     f"{model - gain:+7.2f}")
    return lines


def main():
    """Sweep the model and record it."""
    if not PARAMETERS.exists():
        sys.exit(f"model sweep: {PARAMETERS} is missing; run make model-sweep")
    OUT.mkdir(parents=True, exist_ok=True)
    binary = build_model(OUT, PARAMETERS)
    say("sweep both ranges, every RF code")
    lines = [line[len("sweep: "):] for line in run_model(binary, ["+sweep=1"]).splitlines()
             if line.startswith("sweep: ")]
    rows = list(csv.DictReader(io.StringIO("\n".join(lines))))
    if not rows or list(rows[0].keys()) != COLUMNS:
        sys.exit("model sweep: the model printed no sweep, or other columns")
    (OUT / "sweep.csv").write_text("\n".join(lines) + "\n")

    # Name the commit that the block runs simulated
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    source = commit + (" with uncommitted changes" if changed else "")

    # Keep the trimmed code of each step
    trimmed = [row for row in rows if row["rf_code"] == row["best_rf_code"]]
    report = [
        "Model sweep at tt",
        "",
        "Made by make model-sweep: benches/model/model_bench.py --params-only ran the block",
        "runs at tt on the drawn core (extracted) and wrote model/dufband_parameters_tt.svh;",
        "benches/model/sweep_record.py built the Verilator model with them and swept it.",
        "Figures are the model's. NF is an estimate from .noise at frozen LO phases.",
        "Each step uses the RF and IF codes of the model's own trim.",
        f"Run on commit {source}, {date.today().isoformat()}.",
        "",
        f"{'range':>5} {'rf_ghz':>7} {'rf_code':>7} {'if_code':>7} {'gain_db':>8} {'nf_ssb_db':>9}",
    ]
    for row in trimmed:
        report.append(f"{row['range']:>5} {float(row['rf_ghz']):7.2f} {row['rf_code']:>7} "
                      f"{row['if_code']:>7} {float(row['gain_db']):8.2f} "
                      f"{float(row['nf_ssb_db']):9.2f}")
    report += ["", *compare_with_transistors(binary)]
    RECORD.write_text("\n".join(report) + "\n")
    print("\n".join(report))
    say(f"wrote {OUT / 'sweep.csv'} and {RECORD}")


if __name__ == "__main__":
    main()
