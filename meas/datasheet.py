"""Datasheet figures from swept runs and the model's sweep."""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas.checks import MeasurementError, real_array, require_increasing, require_same_length

SWEEP_COLUMNS = ("range", "rf_code", "if_code", "rf_ghz", "gain_db", "nf_ssb_db")
RANGES = ("low", "high")

# name the wake bench's currents; en steps at 20 ns in benches/wake.sp
EN_STEP = 20e-9
WAKE_NAMES = {
    "i_gm": "Gm collectors",
    "i_tail": "quad tail",
    "i_quad": "quad collectors",
    "i_supply": "supply",
    "i_iref": "iref branch",
}


@dataclass(frozen=True)
class SweepRow:
    """One row of the model's sweep: a range, the codes, an RF frequency and its figures."""

    range: str
    rf_code: int
    if_code: int
    rf_ghz: float
    gain_db: float
    nf_ssb_db: float


def read_sweep(path):
    """Return the rows of a sweep CSV with the columns of SWEEP_COLUMNS.

    Raises MeasurementError on a missing or empty file, a missing column, a
    range other than low or high, a code outside 0 to 15, a value that is not
    a finite number, or a range, RF code and frequency that stand twice.
    """
    path = Path(path)
    # Read the file
    try:
        text = path.read_text()
    except FileNotFoundError as error:
        raise MeasurementError(f"{path}: file not found") from error
    reader = csv.DictReader(text.splitlines())
    missing = [name for name in SWEEP_COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise MeasurementError(f"{path}: missing columns {', '.join(missing)}")

    # Parse each row
    rows, seen = [], set()
    for number, record in enumerate(reader, 2):
        try:
            row = SweepRow(
                range=record["range"].strip(),
                rf_code=_code(record["rf_code"]),
                if_code=_code(record["if_code"]),
                rf_ghz=_finite(record["rf_ghz"]),
                gain_db=_finite(record["gain_db"]),
                nf_ssb_db=_finite(record["nf_ssb_db"]),
            )
        except (AttributeError, ValueError) as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
        if row.range not in RANGES:
            raise MeasurementError(f"{path}:{number}: range {row.range!r} is neither low nor high")
        key = (row.range, row.rf_code, row.rf_ghz)
        if key in seen:
            raise MeasurementError(f"{path}:{number}: range, RF code and frequency {key} stand twice")
        seen.add(key)
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{path}: header but no rows")
    return rows


def _finite(field):
    """Return a field as a finite float."""
    value = float(field)
    if not math.isfinite(value):
        raise ValueError(f"value {field!r} is not finite")
    return value


def _code(field):
    """Return a field as an array code from 0 to 15."""
    value = int(field)
    if not 0 <= value <= 15:
        raise ValueError(f"code {value} lies outside 0 to 15")
    return value


def best_code_points(rows, range_name):
    """Return, for each RF frequency of a range, the row whose RF code gives the most gain.

    The rows come back sorted by frequency. A tie keeps the lower code.
    Raises MeasurementError when the range has no rows.
    """
    best = {}
    for row in rows:
        if row.range != range_name:
            continue
        held = best.get(row.rf_ghz)
        if held is None or row.gain_db > held.gain_db or (
                row.gain_db == held.gain_db and row.rf_code < held.rf_code):
            best[row.rf_ghz] = row
    if not best:
        raise MeasurementError(f"the sweep holds no row of the {range_name} range")
    return [best[f] for f in sorted(best)]


def worst_point(f, values_db):
    """Return the frequency and value of the largest value in a sweep, such as the worst S11."""
    f = real_array(f, "frequency")
    values_db = real_array(values_db, "response")
    require_same_length(f, values_db, "frequency", "response")
    require_increasing(f, "frequency")
    index = int(np.argmax(values_db))
    return float(f[index]), float(values_db[index])


def normalised(x, final):
    """Return a waveform divided by its final value; a zero final value has no scale."""
    x = real_array(x, "waveform")
    if final == 0 or not math.isfinite(final):
        raise MeasurementError(f"final value {final!r} cannot scale a waveform")
    return x / final
