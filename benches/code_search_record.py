"""Record the RF code search against a full sweep at the range edges."""

from pathlib import Path

from report import printed, run_source

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/code_search/spec/code_search"
RECORD = ROOT / "doc/records/code_search.txt"
CORNERS = ("tt", "ff", "ss", "ss_cold")
FREQUENCIES_GHZ = (24.25, 29.5, 37.0, 43.5)

# Read each corner and frequency
rows = []
for corner in CORNERS:
    for rf_ghz in FREQUENCIES_GHZ:
        log = RUNS / f"{corner}_rf_ghz_{rf_ghz}" / "run.log"
        search = int(printed(log, "rf_code"))
        sweep = int(printed(log, "rf_code_sweep"))
        loss = printed(log, "search_loss_db")
        rows.append((corner, rf_ghz, search, sweep, loss))
        print(f"code_search: {corner:7s} {rf_ghz:5.2f} GHz, search {search:2d}, sweep {sweep:2d}, "
              f"loss {loss:.3f} dB", flush=True)

# Write the record
differ = [row for row in rows if row[2] != row[3]]
lines = [
    "RF code search against a sweep of all sixteen codes, extracted core",
    "Written by benches/code_search_record.py from `make code-search`; do not edit by hand.",
    "",
    "Each point runs benches/code_search.sp from benches/code_search.toml: the trim",
    "of benches/trim.spice, whose search halves the codes on the slope between two",
    "neighbours, then an AC run of every code at the test frequency. The loss is the",
    "secondary swing of the sweep's best code over that of the search's code. The",
    "five drawn blocks are extracted; the IF buffer and the logic are schematics.",
    f"Run on commit {run_source()}.",
    "",
    "corner   RF (GHz)  search code  sweep code  loss (dB)",
    *[f"{c:7s}  {f:8.2f}  {s:11d}  {w:10d}  {loss:9.3f}" for c, f, s, w, loss in rows],
    "",
    (f"The search chose the sweep's code at all {len(rows)} points." if not differ else
     f"The search chose another code than the sweep at {len(differ)} of {len(rows)} points."),
]
RECORD.parent.mkdir(parents=True, exist_ok=True)
RECORD.write_text("\n".join(lines) + "\n")
print(lines[-1], flush=True)
print(f"code_search: recorded in {RECORD.relative_to(ROOT)}", flush=True)
