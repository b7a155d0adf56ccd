"""Record the quad tail's step when the LO starts.

Reads the 24 ns gain runs of make tail-step and writes
doc/records/tail_step.txt: each corner's tail in 1 ns windows against its
final value, its highest and lowest window, when it stays within 0.1 %,
and the gain in the CI window against the run's last window.

    python3 benches/tail_step_record.py [RUNS [RECORD]]
"""

import sys
from pathlib import Path

from report import printed, run_source
from step_study_decks import ci_setting, tail_step_variant

from meas.gain import conversion_gain_db
from meas.ngspice import read_wrdata
from meas.settling import extreme_windows, settling_time, window_means
from meas.tone import tone_phasor

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/tail_step"
RECORD = ROOT / "doc/records/tail_step.txt"
CORNERS = ("ff", "ss_cold")
RF_GHZ = 28
IF_HZ = 8e9
NS = 1e-9

# window of the tail's means, its final span and the settling band
WIDTH_NS = 1.0
FINAL_NS = 2.0
BAND = 0.001


def run_folder(runs, corner):
    """Return the run folder of one corner, or stop where it is missing.

    A value given on signoff's command line names the folder with a decimal
    point (ff_rf_ghz_28.0), so both spellings are tried.
    """
    for name in (f"{corner}_rf_ghz_{RF_GHZ}.0", f"{corner}_rf_ghz_{RF_GHZ}"):
        folder = runs / "spec" / "tail_step" / name
        if (folder / "gain.txt").exists():
            return folder
    sys.exit(f"tail step: no gain.txt of {corner} at {RF_GHZ} GHz under {runs}")


def corner_lines(corner, folder, ci_end_ns):
    """Return the record's lines of one corner and its summary figures."""
    run = read_wrdata(folder / "gain.txt")
    t, itail = run["time"], run["itail"]
    end_ns = t[-1] / NS
    span = float(run["window"][-1])

    # Average the tail in 1 ns windows from the LO's start
    starts, means = window_means(t, itail, 0.0, WIDTH_NS * NS)
    settled = settling_time(starts, means, 0.0, band=BAND, final_span=(FINAL_NS - WIDTH_NS) * NS)
    final = settled.final
    high, low = extreme_windows(starts, means, final)

    # Take the gain in the CI window and in the run's last window
    vs_peak = float(run["vs"][-1])
    grid_hz = 1.0 / span
    gains = []
    for end in (ci_end_ns * NS, None):
        vout = abs(tone_phasor(t, run["v(if_out)"], IF_HZ, grid_hz, 1, end=end))
        gains.append(conversion_gain_db(vout, vs_peak))
    off = printed(folder / "run.log", "tail_lo_off_ma")

    lines = [
        "",
        f"{corner}, {RF_GHZ} GHz, run of {end_ns:.2f} ns",
        f"  {'tail with the LO off, operating point':40s} {off:8.4f} mA",
        f"  {f'final tail, mean of the last {FINAL_NS:g} ns':40s} {final * 1e3:8.4f} mA",
        "  window (ns)    tail (mA)   from final (%)",
    ]
    for start, mean in zip(starts, means):
        lines.append(f"  {start / NS:4.0f} to {start / NS + WIDTH_NS:3.0f}   {mean * 1e3:9.4f}   "
                     f"{(mean - final) / final * 100:+9.3f}")
    lines += [
        f"  highest window {high.fraction * 100:+.2f} % ({high.start / NS:.0f} to "
        f"{high.start / NS + WIDTH_NS:.0f} ns), lowest {low.fraction * 100:+.2f} % "
        f"({low.start / NS:.0f} to {low.start / NS + WIDTH_NS:.0f} ns)",
        f"  within {BAND * 100:g} % of its final value from {settled.time / NS:.0f} ns on",
        f"  gain {gains[0]:.4f} dB in {ci_end_ns - span / NS:g} to {ci_end_ns:g} ns, "
        f"{gains[1]:.4f} dB in {end_ns - span / NS:.0f} to {end_ns:.0f} ns, "
        f"difference {gains[0] - gains[1]:+.4f} dB",
    ]
    summary = (f"{corner}: highest {high.fraction * 100:+.1f} % ({high.start / NS:.0f} to "
               f"{high.start / NS + WIDTH_NS:.0f} ns), lowest {low.fraction * 100:+.2f} % "
               f"({low.start / NS:.0f} to {low.start / NS + WIDTH_NS:.0f} ns), within 0.1 % from "
               f"{settled.time / NS:.0f} ns, final {final * 1e3:.4f} mA, CI window's gain "
               f"{gains[0] - gains[1]:+.4f} dB from the settled one")
    return lines, summary


def main():
    """Write the record from the runs' folder, or stop where a run is missing."""
    runs = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else RUNS
    record = Path(sys.argv[2]).resolve() if len(sys.argv) > 2 else RECORD

    # Take the CI window and the variant's setting from the decks
    method, (phase, settle, window) = ci_setting("gain")
    name, _, (_, long_settle, _) = tail_step_variant()
    ci_end_ns = settle + window

    # Read every corner
    body, summaries = [], []
    for corner in CORNERS:
        folder = run_folder(runs, corner)
        print(f"tail step: reading {folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}",
              flush=True)
        lines, summary = corner_lines(corner, folder, ci_end_ns)
        body += lines
        summaries.append(summary)
        print(f"tail step: {summary}", flush=True)

    # Write the record
    head = [
        "LO-on step of the quad's tail at 28 GHz, extracted core",
        "Written by benches/tail_step_record.py from `make tail-step`; do not edit by hand.",
        "",
        f"Each corner runs the gain bench's CI setting ({method}, 2 pi f h = {phase:g}), with",
        f"its window after {long_settle:g} ns in place of {settle:g} ns, so that the run ends at "
        f"{long_settle + window:g} ns",
        f"(deck gain_{name}.sp from benches/step_study_decks.py, configuration",
        "benches/tail_step.toml). Every source starts from zero at 0 ns, after the",
        "operating point with the LO off, so 0 ns is the LO's start. The tail current",
        f"(itail of gain.txt) is averaged over {WIDTH_NS:g} ns windows and set against its final",
        f"value, its mean over the last {FINAL_NS:g} ns. The gain is read as the bench reads it,",
        f"over the CI window ({settle:g} to {ci_end_ns:g} ns) and over the run's last window.",
        f"Run on commit {run_source()}.",
    ]
    text = "\n".join(head + body + ["", "Summary"] + [f"  {line}" for line in summaries]) + "\n"
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(text)
    print(f"tail step: recorded in {record.relative_to(ROOT) if record.is_relative_to(ROOT) else record}",
          flush=True)


if __name__ == "__main__":
    main()
