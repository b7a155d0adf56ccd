"""Noise contributions and their referral.

ngspice 45 writes the result of a ``.noise`` run, after ``set sqrnoise`` and
``set filetype=ascii``, with ``write NAME.raw`` in the spectral density plot.
That plot holds ``onoise_spectrum``, ``inoise_spectrum`` and, when the run
gives a points-per-summary count, one vector a device and one a noise
generator within it:

* a device at the top level is ``onoise_NAME``;
* a device in a subcircuit is ``onoise_L.X1.X2.NAME``, where L is the first
  letter of its kind (``r``, ``q``, ``n`` for an OSDI device);
* a generator is the device's vector with ``_GENERATOR`` appended; OSDI
  generator names hold spaces (``onoise_n.x1.nr1_body thermal noise``), and
  a PSP device names two generators alike, which the reader marks ``#2``.

With ``sqrnoise`` every density is in V^2/Hz or A^2/Hz, so the devices add.
"""

import math
from pathlib import Path

import numpy as np

from meas.checks import MeasurementError, finite_array, positive_number

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
OUTPUT_PREFIX = "onoise_"
OUTPUT_TOTAL = "onoise_spectrum"
INPUT_TOTAL = "inoise_spectrum"
SPECTRUM_PLOT = "Noise Spectral Density Curves"
SUM_TOLERANCE = 1e-6


def read_noise_raw(path):
    """Return a dict of vector name to float array from an ASCII raw noise file.

    Raises MeasurementError on a missing file, a plot other than the noise
    spectral densities, complex data, a header count that the body does not
    match, a repeated name, a non-numeric value, NaN or infinity.
    """
    path = Path(path)
    # Read the file
    try:
        text = path.read_text()
    except FileNotFoundError as error:
        raise MeasurementError(f"{path}: file not found") from error
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read: {error}") from error
    lines = text.splitlines()

    # Parse the header
    fields = {}
    variables_at = values_at = None
    for number, line in enumerate(lines):
        if line.strip() == "Variables:":
            variables_at = number
            break
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip()] = value.strip()
    if variables_at is None:
        raise MeasurementError(f"{path}: no Variables section; write with filetype=ascii")
    if not fields.get("Plotname", "").startswith(SPECTRUM_PLOT):
        raise MeasurementError(
            f"{path}: plot is {fields.get('Plotname')!r}, not the noise spectral densities"
        )
    if fields.get("Flags") != "real":
        raise MeasurementError(f"{path}: flags {fields.get('Flags')!r}; expected real data")
    count = _header_count(fields, "No. Variables", path)
    points = _header_count(fields, "No. Points", path)

    # Read the names
    names = []
    for offset in range(count):
        number = variables_at + 1 + offset
        parts = lines[number].split("\t") if number < len(lines) else []
        parts = [part for part in parts if part != ""]
        if len(parts) != 3 or parts[0] != str(offset):
            raise MeasurementError(f"{path}:{number + 1}: variable {offset} is garbled")
        names.append(parts[1])
    names = _number_repeats(names)
    for number in range(variables_at + 1 + count, len(lines)):
        if lines[number].strip() == "Values:":
            values_at = number
            break
        if lines[number].strip():
            raise MeasurementError(f"{path}:{number + 1}: unexpected line {lines[number]!r}")
    if values_at is None:
        raise MeasurementError(f"{path}: no Values section")

    # Read the values, an index and then one value a vector for each point
    tokens = " ".join(lines[values_at + 1 :]).split()
    if len(tokens) != points * (count + 1):
        raise MeasurementError(
            f"{path}: {len(tokens)} values, header asks for {points} points of {count} vectors"
        )
    table = np.empty((points, count))
    for point in range(points):
        row = tokens[point * (count + 1) : (point + 1) * (count + 1)]
        if row[0] != str(point):
            raise MeasurementError(f"{path}: point {point} is numbered {row[0]!r}")
        for column, token in enumerate(row[1:]):
            table[point, column] = _value(token, path, names[column])
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _number_repeats(names):
    """Return names with a repeated name's later copies marked #2, #3 and so on.

    PSP devices name two generators alike (``..._flicker``), so a repeated
    name is kept, not refused; a repeated device vector then breaks the sum
    that device_densities checks.
    """
    seen = {}
    numbered = []
    for name in names:
        seen[name] = seen.get(name, 0) + 1
        numbered.append(name if seen[name] == 1 else f"{name}#{seen[name]}")
    return numbered


def _header_count(fields, key, path):
    """Return a whole positive count from the raw file's header."""
    try:
        value = int(fields[key])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path}: header line {key!r} missing or garbled") from error
    if value < 1:
        raise MeasurementError(f"{path}: {key} is {value}")
    return value


def _value(token, path, name):
    """Return one finite value, raising on text, NaN or infinity."""
    try:
        value = float(token)
    except ValueError as error:
        raise MeasurementError(f"{path}: non-numeric value {token!r} in {name}") from error
    if not math.isfinite(value):
        raise MeasurementError(f"{path}: value {token!r} in {name}")
    return value


def device_densities(vectors, point=0):
    """Return (dict of device path to output density, total output density) at one point.

    The device path is the instance path in lower case, ``xdut.xcore.xgm.xq1.qnpn13g2``
    or ``rsource_p``. Generator vectors are dropped, since their device's
    vector already holds their sum. Raises MeasurementError when the total
    is missing, a density is negative or not finite, or the devices do not
    add up to the total within one part in a million, which is how a
    missing or misnamed contribution shows.
    """
    if OUTPUT_TOTAL not in vectors:
        raise MeasurementError(f"no {OUTPUT_TOTAL} among the vectors")
    total = _point(vectors, OUTPUT_TOTAL, point)
    names = [
        name for name in vectors if name.startswith(OUTPUT_PREFIX) and name != OUTPUT_TOTAL
    ]
    if not names:
        raise MeasurementError("no device contributions; give .noise a points-per-summary count")
    name_set = set(names)

    # Keep each device and drop its generators
    devices = {}
    for name in names:
        if _is_generator(name, name_set):
            continue
        path = name[len(OUTPUT_PREFIX) :].lower()
        if len(path) > 2 and path[1] == ".":
            path = path[2:]
        if path in devices:
            raise MeasurementError(f"device {path} appears twice")
        devices[path] = _point(vectors, name, point)

    # Check the signs and the sum
    negative = {path: value for path, value in devices.items() if value < 0}
    if negative:
        path, value = min(negative.items(), key=lambda item: item[1])
        raise MeasurementError(f"device {path} has a negative noise density {value:.4g}")
    if total <= 0:
        raise MeasurementError(f"{OUTPUT_TOTAL} is {total!r}, not positive")
    summed = math.fsum(devices.values())
    if abs(summed - total) > SUM_TOLERANCE * total:
        raise MeasurementError(
            f"devices add up to {summed:.6g}, {OUTPUT_TOTAL} is {total:.6g}; "
            "a contribution is missing or garbled"
        )
    return devices, total


def _is_generator(name, name_set):
    """Tell whether name is another vector's name with _GENERATOR appended."""
    cut = name.find("_", len(OUTPUT_PREFIX))
    while cut != -1:
        if name[:cut] in name_set:
            return True
        cut = name.find("_", cut + 1)
    return False


def _point(vectors, name, point):
    """Return one finite value of a vector."""
    values = finite_array(vectors[name], name)
    if not 0 <= point < values.size:
        raise MeasurementError(f"{name} has {values.size} points, no point {point}")
    value = values[point]
    if np.iscomplexobj(value):
        raise MeasurementError(f"{name} is complex; a density must be real")
    return float(value)


def group_densities(devices, groups, rest="others"):
    """Return a dict of group name to summed density, with the unmatched devices under rest.

    groups is a sequence of (name, prefixes). A prefix is an instance path:
    it matches the device of that path and every device below it, so
    ``xdut.xcore.xgm`` takes ``xdut.xcore.xgm.xq1.qnpn13g2`` but not
    ``xdut.xcore.xgmx.r1``. Raises MeasurementError when a prefix matches no
    device (a renamed instance) or a device matches two groups.
    """
    names = [name for name, _ in groups]
    if rest in names or len(set(names)) != len(names):
        raise MeasurementError(f"group names {names} repeat or take the name {rest!r}")
    sums = {name: [] for name in names}
    sums[rest] = []
    used = set()

    # Assign each device to one group
    for path, density in devices.items():
        owners = [
            (name, prefix)
            for name, prefixes in groups
            for prefix in prefixes
            if path == prefix.lower() or path.startswith(prefix.lower() + ".")
        ]
        if len(owners) > 1:
            raise MeasurementError(f"device {path} matches {owners}")
        if owners:
            sums[owners[0][0]].append(density)
            used.add(owners[0][1])
        else:
            sums[rest].append(density)

    # Reject a prefix that matched nothing
    for name, prefixes in groups:
        for prefix in prefixes:
            if prefix not in used:
                raise MeasurementError(f"group {name}: no device under {prefix}")
    return {name: math.fsum(values) for name, values in sums.items()}


def phase_average(values, weights=None):
    """Return the weighted mean of per-phase figures.

    With weights None every phase weighs the same, which is right for phases
    equally spaced in time over one period. Raises MeasurementError on an
    empty, non-finite or complex input, a length mismatch, a negative
    weight or weights that sum to zero.
    """
    values = finite_array(values, "phase values")
    if np.iscomplexobj(values):
        raise MeasurementError("phase values must be real")
    if weights is None:
        return float(np.mean(values))
    weights = finite_array(weights, "phase weights")
    if np.iscomplexobj(weights):
        raise MeasurementError("phase weights must be real")
    if weights.size != values.size:
        raise MeasurementError(f"{values.size} phase values but {weights.size} weights")
    if np.any(weights < 0):
        raise MeasurementError("a phase weight is negative")
    if weights.sum() <= 0:
        raise MeasurementError("the phase weights sum to zero")
    return float(np.sum(weights * values) / np.sum(weights))


def noise_transfer(vectors, point=0):
    """Return the magnitude of the transfer from a .noise run's input source to its output.

    A .noise run refers its output density to its input source through the
    squared magnitude of that transfer, so the transfer is the square root of
    onoise_spectrum over inoise_spectrum: ohms for a current source, V/V for
    a voltage source whose AC magnitude is 1. This spares an AC run, and with
    it an operating point, beside the .noise run. Raises MeasurementError
    when either total is missing, not finite or not positive.
    """
    totals = []
    for name in (OUTPUT_TOTAL, INPUT_TOTAL):
        if name not in vectors:
            raise MeasurementError(f"no {name} among the vectors")
        value = _point(vectors, name, point)
        if value <= 0:
            raise MeasurementError(f"{name} is {value!r}, not positive")
        totals.append(value)
    return math.sqrt(totals[0] / totals[1])


def refer_to_current(output_density, transimpedance):
    """Return the input current density in A^2/Hz that gives output_density in V^2/Hz.

    transimpedance is the output voltage over the input current, complex or
    real; only its magnitude counts.
    """
    density = _density(output_density, "output noise density")
    magnitude = positive_number(abs(complex(transimpedance)), "transimpedance magnitude")
    return density / magnitude**2


def noise_factor(source_density, added_densities):
    """Return the noise factor (source plus added noise) over source noise, linear."""
    source = positive_number(source_density, "source noise density")
    added = [_density(value, "added noise density") for value in added_densities]
    return (source + math.fsum(added)) / source


def thermal_ratio(density, resistance, temp_celsius):
    """Return a voltage noise density over 4 k T R, 1.0 for a resistor's full thermal noise."""
    density = _density(density, "noise density")
    resistance = positive_number(resistance, "resistance")
    kelvin = positive_number(float(temp_celsius) + ZERO_CELSIUS, "absolute temperature")
    return density / (4.0 * BOLTZMANN * kelvin * resistance)


def _density(value, name):
    """Return a finite, non-negative density."""
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number) or number < 0:
        raise MeasurementError(f"{name} must be finite and not negative, is {value!r}")
    return number
