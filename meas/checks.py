"""Input checks for measurements."""

import numpy as np


class MeasurementError(ValueError):
    """A measurement input is missing, garbled or out of range."""


def finite_array(values, name):
    """Return values as a one-dimensional finite float or complex array."""
    # Convert and check shape
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not an array: {error}") from error
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, has shape {array.shape}")
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if not np.issubdtype(array.dtype, np.number):
        raise MeasurementError(f"{name} is not numeric (dtype {array.dtype})")
    # Reject NaN and infinity
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    if np.iscomplexobj(array):
        return array.astype(complex)
    return array.astype(float)


def real_array(values, name):
    """Return values as a one-dimensional finite float array."""
    array = finite_array(values, name)
    if np.iscomplexobj(array):
        raise MeasurementError(f"{name} must be real")
    return array


def require_increasing(values, name):
    """Raise unless values rise strictly from point to point."""
    if values.size < 2:
        raise MeasurementError(f"{name} needs at least two points, has {values.size}")
    if np.any(np.diff(values) <= 0):
        index = int(np.argmax(np.diff(values) <= 0))
        raise MeasurementError(
            f"{name} is not increasing at index {index + 1}: "
            f"{values[index]!r} then {values[index + 1]!r}"
        )


def require_same_length(first, second, first_name, second_name):
    """Raise unless two arrays have the same length."""
    if first.size != second.size:
        raise MeasurementError(
            f"{first_name} has {first.size} points but {second_name} has {second.size}"
        )


def positive_number(value, name):
    """Return value as a float, raising unless it is finite and above zero."""
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not a number: {value!r}") from error
    if not np.isfinite(number) or number <= 0:
        raise MeasurementError(f"{name} must be finite and positive, is {value!r}")
    return number


def positive_amplitude(value, name):
    """Return the magnitude of a peak amplitude, raising on zero or negative."""
    # Take the magnitude of a phasor
    if np.iscomplexobj(value):
        value = abs(complex(value))
    return positive_number(value, name)


def whole_number(value, name, minimum=1):
    """Return value as an int, raising unless it is whole and at least minimum."""
    if isinstance(value, (bool, np.bool_)):
        raise MeasurementError(f"{name} must be a whole number, is {value!r}")
    try:
        number = int(value)
        whole = number == value
    except (TypeError, ValueError, OverflowError):
        whole = False
    if not whole:
        raise MeasurementError(f"{name} must be a whole number, is {value!r}")
    if number < minimum:
        raise MeasurementError(f"{name} must be at least {minimum}, is {value!r}")
    return number
