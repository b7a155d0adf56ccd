"""Step study decks.

Writes build/step_study/decks/BENCH_VARIANT.sp for make step-study: each is
the bench's own deck with its step and settling line replaced by the
variant's values. It stops if a deck no longer holds that line once.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/step_study/decks"

# deck, the line that sets its step, and that line's form
STEP_LINE = (r"^\.param step_phase=(\S+) settle_ns=(\S+)$", ".param step_phase={} settle_ns={}")
DECKS = {
    "gain": ("benches/gain.sp",) + STEP_LINE,
    "oip3": ("benches/oip3.sp",) + STEP_LINE,
    "wake": ("benches/wake.sp", r"^\.param step_ns=(\S+)$", ".param step_ns={}"),
}

# variants of each deck: name and values
# step_phase is 2 pi f h at the RF; the reference halves it and starts its
# window 12 ns after the LO, where the bias loops have settled.
VARIANTS = {
    "gain": (("reference", (0.065, 12)), ("phase013_settle3", (0.13, 3)),
             ("phase013_settle12", (0.13, 12)), ("phase018_settle3", (0.18, 3)),
             ("phase018_settle12", (0.18, 12)), ("phase013_settle4", (0.13, 4))),
    "oip3": (("reference", (0.065, 12)), ("phase013_settle3", (0.13, 3))),
    "wake": (("reference", (0.05,)), ("step01", (0.1,)), ("step02", (0.2,))),
}


def ci_setting(bench):
    """Return the values that the committed deck runs in CI, or stop."""
    deck, pattern, _ = DECKS[bench]
    found = re.findall(pattern, (ROOT / deck).read_text(), re.MULTILINE)
    if len(found) != 1:
        sys.exit(f"step study: {deck} does not set its step on one line")
    values = found[0] if isinstance(found[0], tuple) else (found[0],)
    return tuple(float(value) for value in values)


def main():
    """Write every variant deck, or stop if a deck no longer holds its CI line."""
    OUT.mkdir(parents=True, exist_ok=True)
    for bench, (deck, pattern, form) in DECKS.items():
        ci_setting(bench)
        text = (ROOT / deck).read_text()
        for name, values in VARIANTS[bench]:
            path = OUT / f"{bench}_{name}.sp"
            path.write_text(re.sub(pattern, form.format(*values), text, count=1, flags=re.MULTILINE))
            print(f"step study: {path.relative_to(ROOT)} with {form.format(*values)}", flush=True)


if __name__ == "__main__":
    main()
