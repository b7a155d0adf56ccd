"""Record the datasheet's transistor-level runs at tt."""

import sys
from pathlib import Path

from report import printed

from meas import MeasurementError
from meas.datasheet import EN_STEP, WAKE_NAMES, worst_point
from meas.ngspice import read_wrdata
from meas.settling import settling_time

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/datasheet"
RECORD = ROOT / "doc/records/datasheet_tt.txt"
GHZ = 1e9
NS = 1e-9


def folder(bench, point):
    """Return one run's folder, or stop with the path that is missing."""
    path = RUNS / bench / "spec" / bench / point
    if not path.is_dir():
        sys.exit(f"datasheet_record: no run folder {path}; run make datasheet-runs")
    return path


def codes(path):
    """Return the trimmed codes that a run printed."""
    return int(printed(path / "run.log", "rf_code")), int(printed(path / "run.log", "if_code"))


def main():
    lines = [
        "Datasheet runs at tt, extracted core",
        "Written by benches/datasheet_record.py from `make datasheet-runs`; do not edit by hand.",
        "",
        "Source: the drawn blocks from their extracted netlists (capacitance only) with the coil",
        "models and route estimates, the IF buffer and the logic on their schematics; corner tt",
        "(1.2 V, 27 C); configuration signoff/dufband.toml. The plots in doc/plots/ come from these runs.",
        "",
        "Run                         Bench  Corner  Folder",
    ]

    # IF response from the IF injection
    ifbw = folder("ifbw", "tt")
    rf_code, if_code = codes(ifbw)
    bandwidth = printed(ifbw / "post.log", "bw_ghz")
    width = printed(ifbw / "post.log", "if_width_ghz")
    print(f"datasheet_record: ifbw, 1 dB bandwidth {bandwidth:.3f} GHz", flush=True)

    # S11 of both ranges
    s11 = {}
    for range_name, point in (("low", "tt_range_hi_0.0"), ("high", "tt_range_hi_1.0")):
        path = folder("s11", point)
        data = read_wrdata(path / "s11.txt")
        f_worst, s11_worst = worst_point(data["frequency"], data["s11_db_f"])
        printed_worst = printed(path / "run.log", "s11_db")
        if abs(printed_worst - s11_worst) > 0.01:
            sys.exit(f"datasheet_record: {path} printed S11 {printed_worst} dB but its sweep peaks at {s11_worst:.3f} dB")
        s11[range_name] = (codes(path)[0], f_worst, s11_worst)
        print(f"datasheet_record: s11 {range_name}, worst {s11_worst:.2f} dB at {f_worst / GHZ:.2f} GHz", flush=True)

    # Wake-up of every bias current
    wake = folder("wake", "tt")
    wake_ns = printed(wake / "post.log", "wake_ns")
    data = read_wrdata(wake / "wake.txt")
    settled = {name: settling_time(data["time"], data[name], EN_STEP) for name in WAKE_NAMES}
    print(f"datasheet_record: wake, slowest current within 2 % after {wake_ns:.1f} ns", flush=True)

    # Write the record
    lines += [
        f"IF response                 ifbw   tt      {ifbw.relative_to(ROOT)}",
        f"S11, low range              s11    tt      {folder('s11', 'tt_range_hi_0.0').relative_to(ROOT)}",
        f"S11, high range             s11    tt      {folder('s11', 'tt_range_hi_1.0').relative_to(ROOT)}",
        f"Wake-up                     wake   tt      {wake.relative_to(ROOT)}",
        "",
        "Figure                                               Value",
        f"IF 1 dB bandwidth, centred on 8 GHz (bw_ghz)         {bandwidth:.3f} GHz",
        f"IF 1 dB band, edge to edge (if_width_ghz)            {width:.3f} GHz",
        f"Trimmed codes of the IF run, RF at 26 GHz            rf_code {rf_code}, if_code {if_code}",
    ]
    for range_name, (code, f_worst, s11_worst) in s11.items():
        lines.append(f"Worst S11, {range_name} range, rf_code {code:<2d}".ljust(53)
                     + f"{s11_worst:.2f} dB at {f_worst / GHZ:.2f} GHz")
    lines.append(f"Wake-up, every bias current within 2 % (wake_ns)     {wake_ns:.1f} ns")
    for name, label in WAKE_NAMES.items():
        result = settled[name]
        lines.append(f"  {label}, final {abs(result.final) * 1e3:.4f} mA".ljust(53) + f"{result.time / NS:.1f} ns")
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"datasheet_record: recorded in {RECORD.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"datasheet_record: {error}")
