"""Centred bandwidth of a swept response."""

from dataclasses import dataclass

import numpy as np

from meas.checks import (
    MeasurementError,
    positive_number,
    real_array,
    require_increasing,
    require_same_length,
)


@dataclass(frozen=True)
class Band:
    """Band of a response around a centre frequency, all frequencies in Hz.

    bandwidth is twice the smaller distance from the centre to an edge;
    width is the full distance between the edges. The edges are None when
    the centre itself lies more than the drop below the peak.
    """

    bandwidth: float
    lower_edge: float | None
    upper_edge: float | None
    width: float
    peak_db: float


def centred_bandwidth(f, mag_db, f_centre=8e9, drop_db=1.0):
    """Return the Band within drop_db of the peak around f_centre.

    The peak is the largest value of mag_db in the sweep. The band is the
    contiguous range around f_centre where the response stays within
    drop_db of the peak; each edge is interpolated linearly between the
    sweep points that straddle the threshold. Raises MeasurementError when
    an edge would lie outside the sweep, f is not increasing, f_centre is
    outside the sweep, or an input holds NaN.
    """
    # Check the sweep
    f = real_array(f, "frequency")
    mag_db = real_array(mag_db, "response")
    require_same_length(f, mag_db, "frequency", "response")
    require_increasing(f, "frequency")
    f_centre = positive_number(f_centre, "centre frequency")
    drop_db = positive_number(drop_db, "drop")
    if not f[0] <= f_centre <= f[-1]:
        raise MeasurementError(
            f"centre {f_centre!r} Hz lies outside the sweep {f[0]!r} to {f[-1]!r} Hz"
        )

    # Compare the centre with the peak
    peak_db = float(np.max(mag_db))
    threshold = peak_db - drop_db
    centre_db = float(np.interp(f_centre, f, mag_db))
    if centre_db < threshold:
        return Band(0.0, None, None, 0.0, peak_db)

    # Walk out to both edges
    below = np.flatnonzero(f < f_centre)[::-1]
    above = np.flatnonzero(f > f_centre)
    lower_edge = _edge(f, mag_db, below, f_centre, centre_db, threshold, "lower")
    upper_edge = _edge(f, mag_db, above, f_centre, centre_db, threshold, "upper")
    bandwidth = 2.0 * min(f_centre - lower_edge, upper_edge - f_centre)
    return Band(bandwidth, lower_edge, upper_edge, upper_edge - lower_edge, peak_db)


def _edge(f, mag_db, indices, f_centre, centre_db, threshold, side):
    """Return the first threshold crossing along indices, walking from the centre."""
    inner_f, inner_db = f_centre, centre_db
    for index in indices:
        if mag_db[index] < threshold:
            # Interpolate across the threshold
            fraction = (inner_db - threshold) / (inner_db - mag_db[index])
            return float(inner_f + fraction * (f[index] - inner_f))
        inner_f, inner_db = f[index], mag_db[index]
    raise MeasurementError(
        f"the {side} band edge lies outside the sweep; the response stays within "
        f"the drop up to {inner_f!r} Hz"
    )
