"""Peaks of a swept response."""

import numpy as np

from meas.checks import MeasurementError, real_array, require_increasing, require_same_length


def local_peaks(f, mag_db):
    """Return the interior local maxima of a response as (frequency, value) pairs.

    A point counts as a peak when it rises above the point before it and is
    not below the point after it, so a flat top counts once, at its first
    point. The pairs come in rising frequency. A response with no interior
    maximum gives an empty list.
    """
    f = real_array(f, "f")
    mag_db = real_array(mag_db, "mag_db")
    require_same_length(f, mag_db, "f", "mag_db")
    require_increasing(f, "f")
    if f.size < 3:
        raise MeasurementError(f"a peak search needs at least three points, has {f.size}")

    # Find rises followed by no fall
    rising = mag_db[1:-1] > mag_db[:-2]
    holding = mag_db[1:-1] >= mag_db[2:]
    index = np.nonzero(rising & holding)[0] + 1
    return [(float(f[i]), float(mag_db[i])) for i in index]


def peak_near(f, mag_db, f_target):
    """Return the peak closest in frequency to f_target, or None without a peak."""
    peaks = local_peaks(f, mag_db)
    if not peaks:
        return None
    return min(peaks, key=lambda peak: abs(peak[0] - f_target))
