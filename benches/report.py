"""Shared helpers of the bench post scripts."""

import os
import re
import subprocess
import sys
from datetime import date
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.ngspice import read_wrdata  # noqa: E402
from meas.peaks import local_peaks, peak_near  # noqa: E402

GHZ = 1e9


def run_folder():
    """Return the folder that the deck wrote its files in."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def read(name):
    """Read one wrdata file of this run."""
    return read_wrdata(run_folder() / name)


def figure(name, value, unit_format="%.4g"):
    """Print one figure in the form that the sign-off reads."""
    print(f"{name} = {unit_format % value}", flush=True)


def printed_or_none(log, name):
    """Return the number that a log printed as name = number, or None where it printed none.

    A log that holds a Python traceback gives no figures at all, because its
    script stopped partway.
    """
    text = log.read_text() if log.exists() else ""
    if "Traceback" in text:
        return None
    match = re.search(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
    return float(match.group(1)) if match else None


def run_figure(folder, name):
    """Return the figure that a run's post script or deck printed, or None."""
    for log in ("post.log", "run.log"):
        value = printed_or_none(folder / log, name)
        if value is not None:
            return value
    return None


def printed(log, name):
    """Return the number that a log printed as name = number, or stop with the log's path."""
    value = printed_or_none(log, name)
    if value is None:
        sys.exit(f"no {name} printed in {log}, or the log ends in a Python error")
    return value


def run_source():
    """Return the commit that a record's runs simulated and the date, for its header.

    The commit is HEAD, marked where the work tree had uncommitted changes to
    tracked files outside doc/ when the record was written. Documents and
    records are left out, because no run reads them.
    """
    root = Path(__file__).resolve().parent.parent
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                            check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"],
                             cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    return f"{commit}{' with uncommitted changes' if changed else ''}, {date.today().isoformat()}"


def trim_report(rf_ghz=None):
    """Print the peaks of the chosen RF and IF codes, and the RF peak nearest rf_ghz."""
    rf = read("rf_trim.txt")
    f, swing = rf["frequency"], rf["rf_swing"]
    swing_db = 20 * np.log10(swing)
    peaks = local_peaks(f, swing_db)
    print("rf trim peaks: " + ", ".join(f"{p / GHZ:.2f} GHz" for p, _ in peaks), flush=True)
    if rf_ghz is not None:
        near = peak_near(f, swing_db, rf_ghz * GHZ)
        if near is not None:
            figure("rf_peak_ghz", near[0] / GHZ)
    if_trim = read("if_trim.txt")
    if_peaks = local_peaks(if_trim["frequency"], if_trim["if_response"])
    print("if trim peaks: " + ", ".join(f"{p / GHZ:.2f} GHz" for p, _ in if_peaks), flush=True)
    return if_trim
