"""Step study decks.

Writes build/step_study/decks/BENCH_VARIANT.sp for make step-study: each is
the bench's own deck with its step and settling line replaced by the
variant's values. The CI setting is the deck as committed, so the study
stops if that line has changed.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/step_study/decks"

# deck, the line that sets its step, and that line's form
DECKS = {
    "gain": ("benches/gain.sp", ".param step_phase=0.13 settle_ns=3",
             ".param step_phase={} settle_ns={}"),
    "oip3": ("benches/oip3.sp", ".param step_phase=0.13 settle_ns=3",
             ".param step_phase={} settle_ns={}"),
    "wake": ("benches/wake.sp", ".param step_ns=0.1", ".param step_ns={}"),
}

# variants of each deck: name and values
# step_phase is 2 pi f h at the RF; the reference halves it and starts its
# window 15 ns after the LO, where the bias loops have settled.
VARIANTS = {
    "gain": (("reference", (0.065, 15)), ("ci", (0.13, 3)), ("ci_step_settled", (0.13, 15)),
             ("coarse", (0.18, 3))),
    "oip3": (("reference", (0.065, 15)), ("ci", (0.13, 3))),
    "wake": (("reference", (0.05,)), ("ci", (0.1,)), ("coarse", (0.2,))),
}


def main():
    """Write every variant deck, or stop if a deck no longer holds its CI line."""
    OUT.mkdir(parents=True, exist_ok=True)
    for bench, (deck, line, form) in DECKS.items():
        text = (ROOT / deck).read_text()
        if text.count(line + "\n") != 1:
            sys.exit(f"step study: {deck} does not hold the line '{line}' once")
        for name, values in VARIANTS[bench]:
            path = OUT / f"{bench}_{name}.sp"
            path.write_text(text.replace(line + "\n", form.format(*values) + "\n"))
            print(f"step study: {path.relative_to(ROOT)} with {form.format(*values)}", flush=True)


if __name__ == "__main__":
    main()
