"""Datasheet plots of the mixer.

Plots the IF response, S11 and the wake-up from the runs of `make
datasheet-runs`, and the gain over the RF codes and the noise figure from
the model's sweep. Each plot is a function that you can run alone:

    python3 doc/plots/plot_datasheet.py                      every plot
    python3 doc/plots/plot_datasheet.py --only gain,nf       the model's two
    python3 doc/plots/plot_datasheet.py --only model --sweep tests/cases/datasheet/sweep.csv --out build/plots

A plot whose input is missing or garbled is not written, and the script
then exits non-zero after the others.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from meas import MeasurementError  # noqa: E402
from meas.bandwidth import centred_bandwidth  # noqa: E402
from meas.datasheet import (  # noqa: E402
    EN_STEP,
    RANGES,
    WAKE_NAMES,
    best_code_points,
    normalised,
    read_sweep,
    worst_point,
)
from meas.ngspice import read_wrdata  # noqa: E402
from meas.settling import settling_time  # noqa: E402

GHZ = 1e9
NS = 1e-9
RUNS = ROOT / "build/datasheet"
SWEEP = ROOT / "build/model_sweep/sweep.csv"
S11_LIMIT_DB = -7.0
SIZE = (6.4, 4.0)
MAX_BYTES = 100 * 1024
RANGE_SPANS = {"low": (24.25, 29.5), "high": (37.0, 43.5)}
WAKE_END_NS = 120
WAKE_APART = ("i_iref",)


def run_folder(runs, bench, point):
    """Return one run's folder, or stop with the path that is missing."""
    folder = runs / bench / "spec" / bench / point
    if not folder.is_dir():
        raise MeasurementError(f"no run folder {folder}; run make datasheet-runs")
    return folder


def printed_code(folder, name):
    """Return a code that the trim printed in a run's log."""
    log = folder / "run.log"
    text = log.read_text() if log.exists() else ""
    match = re.search(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if match is None:
        raise MeasurementError(f"no {name} printed in {log}")
    return int(match.group(1))


def new_figure():
    """Return a figure of about 640 by 400 pixels and its axes."""
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.grid(True, alpha=0.3)
    return figure, axes


def save(figure, out, name, source):
    """Write a figure with its source as a footnote."""
    figure.text(0.01, 0.01, source, fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = out / name
    figure.savefig(path)
    plt.close(figure)
    # Store in a palette of 256 colours, which keeps a line plot well under 100 kB
    Image.open(path).convert("RGB").quantize(256).save(path, optimize=True)
    if path.stat().st_size > MAX_BYTES:
        raise MeasurementError(f"{path} takes {path.stat().st_size // 1024} kB, over the datasheet's 100 kB")
    print(f"plot_datasheet: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} "
          f"({path.stat().st_size // 1024} kB)", flush=True)


def plot_if_response(runs, out):
    """Plot the IF response at if_out from the ifbw bench's IF injection, with its 1 dB band."""
    folder = run_folder(runs, "ifbw", "tt")
    data = read_wrdata(folder / "if_trim.txt")
    f, response = data["frequency"], data["if_response"]
    band = centred_bandwidth(f, response, f_centre=8e9, drop_db=1.0)
    if band.lower_edge is None:
        raise MeasurementError("the IF response at 8 GHz lies more than 1 dB under its peak")
    relative = response - band.peak_db
    figure, axes = new_figure()
    axes.plot(f / GHZ, relative, color="tab:blue")
    axes.axvspan(band.lower_edge / GHZ, band.upper_edge / GHZ, color="tab:green", alpha=0.15,
                 label=f"1 dB band {band.lower_edge / GHZ:.2f} to {band.upper_edge / GHZ:.2f} GHz")
    axes.axhline(-1.0, color="tab:green", linestyle="--", linewidth=0.8)
    axes.axvline(8.0, color="0.5", linestyle=":", linewidth=0.8)
    axes.set_xlim(4, 12)
    axes.set_ylim(max(-25.0, relative.min() - 1), 2)
    axes.set_xlabel("IF frequency (GHz)")
    axes.set_ylabel("response at if_out re peak (dB)")
    axes.set_title("IF response around 8 GHz", fontsize=10)
    axes.legend(fontsize=8, loc="lower center")
    codes = f"rf_code {printed_code(folder, 'rf_code')}, if_code {printed_code(folder, 'if_code')}"
    save(figure, out, "if_response.png",
         f"extracted core, tt, bench ifbw: IF injection at the trimmed codes ({codes}), RF at 26 GHz")
    return band


def plot_s11(runs, out):
    """Plot S11 over both ranges with the specification's limit."""
    figure, axes = new_figure()
    worst = {}
    for range_name, point, colour in (("low", "tt_range_hi_0.0", "tab:blue"), ("high", "tt_range_hi_1.0", "tab:orange")):
        folder = run_folder(runs, "s11", point)
        data = read_wrdata(folder / "s11.txt")
        f, s11 = data["frequency"], data["s11_db_f"]
        worst[range_name] = worst_point(f, s11)
        axes.plot(f / GHZ, s11, color=colour,
                  label=f"{range_name} range, rf_code {printed_code(folder, 'rf_code')}: "
                        f"worst {worst[range_name][1]:.1f} dB at {worst[range_name][0] / GHZ:.2f} GHz")
    axes.axhline(S11_LIMIT_DB, color="tab:red", linestyle="--", label="limit, -7 dB")
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("S11 (dB), 100 ohm differential")
    axes.set_ylim(-40, 0)
    axes.set_title("Input match over both ranges", fontsize=10)
    axes.legend(fontsize=8, loc="lower center")
    save(figure, out, "s11.png", "extracted core, tt, bench s11 at range low and high, LO off")
    return worst


def span(traces, least, greatest):
    """Return axis limits that hold every trace and the given range, with a margin."""
    low = min(least, *(float(trace.min()) for trace in traces))
    high = max(greatest, *(float(trace.max()) for trace in traces))
    margin = 0.05 * (high - low)
    return low - margin, high + margin


def plot_wake(runs, out):
    """Plot every bias current that the wake bench records, normalised to its final value.

    The iref branch has a panel of its own, because its spike as the
    reference path opens reaches about ten times its final value.
    """
    folder = run_folder(runs, "wake", "tt")
    data = read_wrdata(folder / "wake.txt")
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], 5.6), dpi=100,
                                          gridspec_kw={"height_ratios": (3, 2)})
    shown = data["time"] <= WAKE_END_NS * NS
    settled = {}
    traces = {upper: [], lower: []}
    for index, (name, label) in enumerate(WAKE_NAMES.items()):
        if name not in data:
            raise MeasurementError(f"{folder / 'wake.txt'} holds no {name}")
        result = settling_time(data["time"], data[name], EN_STEP)
        settled[name] = result
        trace = normalised(data[name], result.final)
        axes = lower if name in WAKE_APART else upper
        axes.plot(data["time"] / NS, trace, color=f"C{index}", linewidth=1.2,
                  label=f"{label}: {result.time / NS:.1f} ns")
        traces[axes].append(trace[shown])

    # mark the 2 % band and the enable on both panels
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
        axes.axhspan(0.98, 1.02, color="tab:green", alpha=0.2, label="2 % band")
        axes.axvline(EN_STEP / NS, color="0.3", linestyle="--", linewidth=0.8)
        axes.set_ylim(*span(traces[axes], -0.1, 1.2))
        axes.set_ylabel("current / final value")
        axes.legend(fontsize=7, loc="lower right")
    upper.text(EN_STEP / NS - 1, 0.5, "en rises", fontsize=8, color="0.3", ha="right")
    lower.set_xlim(0, WAKE_END_NS)
    lower.set_xlabel("time (ns)")
    upper.set_title("Wake-up of the bias currents, settled after en rises", fontsize=10)
    save(figure, out, "wake.png", "extracted core, tt, bench wake: LO and RF off, en steps at 20 ns")
    return settled


def plot_gain_codes(sweep, out):
    """Plot the gain against RF for every RF code in both ranges, from the model's sweep."""
    rows = read_sweep(sweep)
    figure, axes = new_figure()
    colours = plt.get_cmap("viridis")
    for range_name in RANGES:
        for code in range(16):
            points = sorted((r.rf_ghz, r.gain_db) for r in rows if r.range == range_name and r.rf_code == code)
            if points:
                axes.plot([p[0] for p in points], [p[1] for p in points], color=colours(code / 15),
                          linewidth=0.9, label=f"code {code}" if range_name == "low" else None)
    for low, high in RANGE_SPANS.values():
        axes.axvspan(low, high, color="0.5", alpha=0.08)
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Gain over the RF codes, IF code from the trim", fontsize=10)
    axes.legend(fontsize=6, ncol=4, loc="lower center")
    save(figure, out, "gain_codes.png", f"model, tt, sweep {display(sweep)}")


def plot_nf_rf(sweep, out):
    """Plot the SSB noise figure at the RF code of most gain against RF, from the model's sweep."""
    rows = read_sweep(sweep)
    figure, axes = new_figure()
    for range_name, colour in zip(RANGES, ("tab:blue", "tab:orange")):
        points = best_code_points(rows, range_name)
        axes.plot([p.rf_ghz for p in points], [p.nf_ssb_db for p in points], "o-", color=colour,
                  label=f"{range_name} range")
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("SSB noise figure (dB)")
    axes.set_title("SSB noise figure at the RF code of most gain, an estimate from .noise", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, out, "nf_rf.png", f"model, tt, frozen LO phases in .noise, sweep {display(sweep)}")


def display(path):
    """Return a path relative to the project where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


PLOTS = {
    "if": lambda args: plot_if_response(args.runs, args.out),
    "s11": lambda args: plot_s11(args.runs, args.out),
    "wake": lambda args: plot_wake(args.runs, args.out),
    "gain": lambda args: plot_gain_codes(args.sweep, args.out),
    "nf": lambda args: plot_nf_rf(args.sweep, args.out),
}
GROUPS = {"runs": ["if", "s11", "wake"], "model": ["gain", "nf"]}


def main():
    parser = argparse.ArgumentParser(description="Plot the datasheet's figures.")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of make datasheet-runs")
    parser.add_argument("--sweep", type=Path, default=SWEEP, help="the model's sweep CSV")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots", help="folder for the PNGs")
    parser.add_argument("--only", default="runs,model", help="plots or groups, with commas between them")
    args = parser.parse_args()
    names = []
    for item in args.only.split(","):
        names += GROUPS.get(item, [item])
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        sys.exit(f"plot_datasheet: unknown plots {', '.join(unknown)}; choose from {', '.join([*PLOTS, *GROUPS])}")
    args.out.mkdir(parents=True, exist_ok=True)

    # Draw each plot and keep going past a missing input
    failed = []
    for name in names:
        try:
            PLOTS[name](args)
        except MeasurementError as error:
            print(f"plot_datasheet: {name} not plotted: {error}", flush=True)
            failed.append(name)
    if failed:
        sys.exit(f"plot_datasheet: {len(failed)} of {len(names)} plots not written: {', '.join(failed)}")
    print(f"plot_datasheet: all {len(names)} plots written", flush=True)


if __name__ == "__main__":
    main()
