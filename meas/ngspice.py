"""Reader for ngspice wrdata files.

The file must come from ``wrdata`` after ``set wr_singlescale`` and
``set wr_vecnames``. ngspice 45 then writes one header line of names,
whitespace separated, and one row of numbers a point:

* the scale (``time``, ``frequency``, ...) comes first, in one column;
* a real vector takes one column under its name;
* a complex vector takes two adjacent columns, real then imaginary, and
  its name stands twice in the header.

A transient plot holds only real vectors, so under a ``time`` scale two
equal adjacent names are a duplicate, not a complex vector. ``wrdata all``
writes the scale again among the vectors (twice, as a complex vector, in
an AC or S-parameter plot); that copy is checked against the scale and
dropped.
"""

import math
from pathlib import Path

import numpy as np

from meas.checks import MeasurementError

TIME_SCALE = "time"


def read_wrdata(path):
    """Return a dict of vector name to numpy array from a wrdata file.

    The scale is returned under its own name as a float array; complex
    vectors are returned as complex arrays, real ones as float arrays.
    Raises MeasurementError on a missing or empty file, a missing header,
    a row with the wrong number of columns, a non-numeric value, a NaN or
    an infinity, or names that cannot be grouped into vectors.
    """
    path = Path(path)
    # Read the file
    try:
        text = path.read_text()
    except FileNotFoundError as error:
        raise MeasurementError(f"{path}: file not found") from error
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read: {error}") from error
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    # Parse the header and the rows
    names = lines[0][1]
    if _is_number(names[0]):
        raise MeasurementError(
            f"{path}: first line holds numbers, not names; set wr_vecnames before wrdata"
        )
    rows = lines[1:]
    if not rows:
        raise MeasurementError(f"{path}: header but no data rows")
    table = np.empty((len(rows), len(names)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} columns, header has {len(names)}"
            )
        for column, field in enumerate(fields):
            table[row, column] = _parse_value(field, path, number, names[column])

    return _group_columns(names, table, path)


def _is_number(field):
    """Tell whether a field parses as a float."""
    try:
        float(field)
    except ValueError:
        return False
    return True


def _parse_value(field, path, line_number, name):
    """Return one finite value, raising on text, NaN or infinity."""
    try:
        value = float(field)
    except ValueError as error:
        raise MeasurementError(
            f"{path}:{line_number}: non-numeric value {field!r} in column {name}"
        ) from error
    if not math.isfinite(value):
        raise MeasurementError(f"{path}:{line_number}: value {field!r} in column {name}")
    return value


def _group_columns(names, table, path):
    """Group header columns into the scale and real or complex vectors."""
    scale_name = names[0]
    vectors = {scale_name: table[:, 0].copy()}
    column = 1
    while column < len(names):
        name = names[column]
        # Pair equal adjacent names
        paired = (
            scale_name != TIME_SCALE
            and column + 1 < len(names)
            and names[column + 1] == name
        )
        if paired:
            values = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            values = table[:, column].copy()
            column += 1
        # Drop a copy of the scale
        if name == scale_name:
            if not np.allclose(values, vectors[scale_name], rtol=1e-7, atol=0.0):
                raise MeasurementError(
                    f"{path}: column {name} repeats the scale name with other values; "
                    "set wr_singlescale before wrdata"
                )
            continue
        if name in vectors:
            raise MeasurementError(f"{path}: vector {name} appears twice in the header")
        vectors[name] = values
    return vectors
