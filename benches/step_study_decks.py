"""Step study decks.

Writes build/step_study/decks/BENCH_VARIANT.sp for make step-study and make
tail-step: each is the bench's own deck with its step line and its method
line replaced by the variant's. It stops if a deck no longer sets either on
one line.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/step_study/decks"

# deck, the line that sets its step, and that line's form
STEP_LINE = (r"^\.param step_phase=(\S+) settle_ns=(\S+)( window_ns=(\S+))?$",
             ".param step_phase={} settle_ns={} window_ns={}")
DECKS = {
    "gain": ("benches/gain.sp",) + STEP_LINE,
    "oip3": ("benches/oip3.sp",) + STEP_LINE,
    "wake": ("benches/wake.sp", r"^\.param step_ns=(\S+)$", ".param step_ns={}"),
}

# the line that sets each deck's method, and its form
METHOD_LINE = (r"^\.options method=(\S+) reltol=1e-4$", ".options method={} reltol=1e-4")

# variants of each deck: name, method and values
# step_phase is 2 pi f h at the RF, settle_ns the time from the LO's start to
# the DFT window and window_ns the window's least length (the gain deck
# rounds it up to whole periods of its grid; the intercept's is 10 ns). The
# reference halves the step and starts its window 12 ns after the LO, where
# the bias loops have settled. The intercept's products sit 64 dB under its
# tones, where the loops' residual settling still shows at 20 ns, so its
# variants are set against a trapezoidal reference that starts at 25 ns.
VARIANTS = {
    "gain": (("reference", "gear", (0.065, 12, 1)),
             ("phase013_settle3", "gear", (0.13, 3, 1)),
             ("phase013_settle12", "gear", (0.13, 12, 1)),
             ("phase018_settle3", "gear", (0.18, 3, 1)),
             ("phase018_settle12", "gear", (0.18, 12, 1)),
             ("phase013_settle4", "gear", (0.13, 4, 1)),
             ("trap_reference", "trap", (0.065, 12, 1)),
             ("trap_phase013_settle12", "trap", (0.13, 12, 1)),
             ("trap_phase013_settle3", "trap", (0.13, 3, 1)),
             ("trap_phase013_settle4", "trap", (0.13, 4, 1)),
             ("trap_phase013_settle3_window2", "trap", (0.13, 3, 2)),
             ("trap_phase020_settle3_window2", "trap", (0.2, 3, 2)),
             ("trap_phase026_settle3_window2", "trap", (0.26, 3, 2))),
    "oip3": (("reference", "gear", (0.065, 12, 10)),
             ("phase013_settle3", "gear", (0.13, 3, 10)),
             ("phase013_settle15", "gear", (0.13, 15, 10)),
             ("trap_reference", "trap", (0.065, 25, 10)),
             ("trap_phase013_settle15", "trap", (0.13, 15, 10)),
             ("trap_phase013_settle20", "trap", (0.13, 20, 10)),
             ("trap_phase013_settle25", "trap", (0.13, 25, 10)),
             ("trap_phase013_settle35", "trap", (0.13, 35, 10))),
    "wake": (("reference", "gear", (0.05,)), ("step01", "gear", (0.1,)),
             ("step02", "gear", (0.2,))),
}


# the tail's LO-on step: the CI setting of the gain deck, run until 24 ns
# make tail-step runs it at 28 GHz, where the window is whole nanoseconds, so
# the run ends at the settling time plus the window.
TAIL_STEP = ("gain", "tail_step", 24)


def ci_setting(bench):
    """Return the method and values that the committed deck runs in CI, or stop."""
    deck, pattern, _ = DECKS[bench]
    text = (ROOT / deck).read_text()
    found = re.findall(pattern, text, re.MULTILINE)
    methods = re.findall(METHOD_LINE[0], text, re.MULTILINE)
    if len(found) != 1 or len(methods) != 1:
        sys.exit(f"step study: {deck} does not set its step and method on one line each")
    values = found[0] if isinstance(found[0], tuple) else (found[0],)
    if len(values) == 4:
        values = values[:2] + ((values[3],) if values[3] else ("10",))
    return methods[0], tuple(float(value) for value in values)


def tail_step_variant():
    """Return the tail step's variant of the gain deck: name, method and values."""
    bench, name, end_ns = TAIL_STEP
    method, (phase, _, window) = ci_setting(bench)
    return name, method, (phase, end_ns - window, window)


def main():
    """Write every variant deck, or stop if a deck no longer sets its step or method."""
    OUT.mkdir(parents=True, exist_ok=True)
    for bench, (deck, pattern, form) in DECKS.items():
        ci_setting(bench)
        text = (ROOT / deck).read_text()
        variants = VARIANTS[bench] + ((tail_step_variant(),) if bench == TAIL_STEP[0] else ())
        for name, method, values in variants:
            varied = re.sub(pattern, form.format(*values), text, count=1, flags=re.MULTILINE)
            varied = re.sub(METHOD_LINE[0], METHOD_LINE[1].format(method), varied, count=1,
                            flags=re.MULTILINE)
            path = OUT / f"{bench}_{name}.sp"
            path.write_text(varied)
            print(f"step study: {path.relative_to(ROOT)} with {method}, {form.format(*values)}",
                  flush=True)


if __name__ == "__main__":
    main()
