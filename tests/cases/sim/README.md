# Typical conversion test inputs

These folders feed `tests/test_sim_summary.py`, which checks `benches/sim_summary.py`. Each holds what `signoff sim` leaves in the folder that `make sim` gives it, cut down to the lines that the summary reads.

| Folder | What it holds | Known answer |
| --- | --- | --- |
| `typical/` | `spec/values.csv` and the run folder `spec/gain/tt_rf_ghz_28.0/` of `make sim` on commit ff59109, 2026-12-21: the deck's first lines, the trim's lines of `run.log`, all of `post.log`, and each cell's heading and subcircuit line of `cells.spice` | +0.70 dB, 19.37 mW, rf_code 5, if_code 9, tail 4.30 mA with the LO off and 4.26 mA with it on; five cells extracted by Magic and two schematics |
| `garbled/` | `spec/values.csv` of `typical/` with `n/a` as the value of row convert_tt | The summary fails and names the row |

The tests also copy `typical/` and remove a file or break a figure in the copy, and the summary must fail on each.
