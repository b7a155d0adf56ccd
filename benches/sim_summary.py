"""Summary of the typical conversion run.

Reads the folder that `make sim` gives `signoff sim` (build/sim by default)
and prints the conversion gain, the supply power, the trim codes, the quad's
tail current and the netlists that the run simulated:

    python3 benches/sim_summary.py [RUN_FOLDER]

It stops with a message naming the file when a file or a figure is missing.
"""

import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/sim"
BENCH = "gain"
GAIN_ROW = "convert_tt"
POWER_ROW = "power"
NUMBER = r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?"


class SummaryError(Exception):
    """A file or a figure that the summary needs is missing or garbled."""


def row_value(values_csv, row):
    """Return the one value that values.csv holds for a row."""
    try:
        text = values_csv.read_text()
    except OSError:
        raise SummaryError(f"no {values_csv}; did signoff sim finish?") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise SummaryError(f"{values_csv} is not a signoff values.csv")
    found = [record for record in reader if record["row"] == row]
    if len(found) != 1:
        raise SummaryError(f"{values_csv} holds {len(found)} values of row {row}, not one")
    try:
        return float(found[0]["value"])
    except ValueError:
        raise SummaryError(f"{values_csv}: row {row} has the value {found[0]['value']!r}") from None


def printed(log, name):
    """Return the number that a log printed as name = number."""
    try:
        text = log.read_text()
    except OSError:
        raise SummaryError(f"no {log}; did signoff sim finish?") from None
    # A post script that stopped partway leaves a traceback and no figures to trust
    if "Traceback" in text:
        raise SummaryError(f"{log} ends in a Python error")
    match = re.search(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if match is None:
        raise SummaryError(f"{log} prints no {name}")
    if not re.fullmatch(NUMBER, match.group(1)):
        raise SummaryError(f"{log} prints {name} = {match.group(1)}, which is no number")
    return float(match.group(1))


def run_folder(run):
    """Return the folder of the one gain run."""
    folders = sorted(path for path in (run / "spec" / BENCH).glob("*") if path.is_dir())
    if len(folders) != 1:
        raise SummaryError(f"{run / 'spec' / BENCH} holds {len(folders)} run folders, not one")
    return folders[0]


def condition(deck):
    """Return the corner, supply and temperature from the deck's title, and its RF in GHz."""
    try:
        text = deck.read_text()
    except OSError:
        raise SummaryError(f"no deck {deck}") from None
    title = text.splitlines()[0] if text else ""
    match = re.fullmatch(r"\* run at (.+)", title.strip())
    if match is None:
        raise SummaryError(f"{deck} does not begin with its corner: {title!r}")
    rf = re.search(rf"^\.param rf_ghz=({NUMBER})\s*$", text, re.MULTILINE)
    if rf is None:
        raise SummaryError(f"{deck} sets no rf_ghz")
    return match.group(1), float(rf.group(1))


def netlists(deck):
    """Return the cells of the deck's cell file, each with the view that signoff gave it."""
    cells_file = deck.parent / "cells.spice"
    if f".include {cells_file.name}" not in deck.read_text():
        raise SummaryError(f"{deck} does not include {cells_file.name}")
    try:
        text = cells_file.read_text()
    except OSError:
        raise SummaryError(f"no {cells_file}") from None
    # signoff heads each cell with '* NAME' or '* NAME, extracted by TOOL'
    views = {}
    for match in re.finditer(r"^\* (\w+)(?:, extracted by (\w+))?\s*$", text, re.MULTILINE):
        name, tool = match.groups()
        if not re.search(rf"^\.subckt {name}\s", text, re.MULTILINE | re.IGNORECASE):
            raise SummaryError(f"{cells_file} names {name} but holds no subcircuit of it")
        views[name] = f"extracted layout ({tool})" if tool else "schematic"
    if not views:
        raise SummaryError(f"{cells_file} names no cell")
    return views


def summarise(run):
    """Return the figures of one run as a dict, or raise SummaryError."""
    run = Path(run)

    # read the judged figures
    values_csv = run / "spec" / "values.csv"
    gain_db = row_value(values_csv, GAIN_ROW)
    power_mw = row_value(values_csv, POWER_ROW)

    # read the corner and the cells from the deck
    folder = run_folder(run)
    deck = folder / "run.sp"
    where, rf_ghz = condition(deck)
    views = netlists(deck)

    # read the trim and the tail from the logs
    codes = {name: printed(folder / "run.log", name) for name in ("rf_code", "if_code")}
    for name, code in codes.items():
        if code != int(code):
            raise SummaryError(f"{folder / 'run.log'} prints {name} = {code:g}, which is no code")
    return {
        "folder": folder,
        "condition": where,
        "rf_ghz": rf_ghz,
        "gain_db": gain_db,
        "power_mw": power_mw,
        "rf_code": int(codes["rf_code"]),
        "if_code": int(codes["if_code"]),
        "tail_lo_off_ma": printed(folder / "run.log", "tail_lo_off_ma"),
        "tail_lo_on_ma": printed(folder / "post.log", "tail_lo_on_ma"),
        "netlists": views,
    }


def report(figures):
    """Return the summary as lines of text."""
    lines = [
        f"Conversion at {figures['rf_ghz']:g} GHz, {figures['condition']}",
        f"  conversion gain            {figures['gain_db']:+.2f} dB",
        f"  supply power, LO excluded  {figures['power_mw']:.2f} mW",
        f"  trim codes                 rf_code {figures['rf_code']}, if_code {figures['if_code']}",
        f"  quad tail current          {figures['tail_lo_off_ma']:.2f} mA with the LO off, "
        f"{figures['tail_lo_on_ma']:.2f} mA with it on",
        "Netlists",
    ]
    views = figures["netlists"]
    for view in sorted(set(views.values())):
        lines.append(f"  {view + ':':27}{', '.join(name for name, kind in views.items() if kind == view)}")
    lines.append(f"Run folder {display(figures['folder'])}")
    return lines


def display(path):
    """Return a path relative to the project where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    print(f"sim_summary: reading {display(run)}", flush=True)
    try:
        figures = summarise(run)
    except SummaryError as error:
        sys.exit(f"sim_summary: {error}")
    print("\n".join(report(figures)), flush=True)


if __name__ == "__main__":
    main()
