"""Tone phasors from transient records.

Every tone of a bench lies on a common frequency grid, so a window of
whole grid periods holds whole periods of every tone, and a DFT over it
separates the tones without leakage.
"""

import numpy as np

from meas.checks import (
    MeasurementError,
    positive_number,
    real_array,
    require_increasing,
    require_same_length,
    whole_number,
)

POINTS_PER_PERIOD = 64

# Allow for rounding in the simulator's last time point.
LENGTH_TOLERANCE = 1e-9


def harmonic_index(f, grid_hz):
    """Return f / grid_hz as an integer, raising unless f is a whole multiple."""
    f = positive_number(f, "tone frequency")
    grid_hz = positive_number(grid_hz, "grid frequency")
    ratio = f / grid_hz
    harmonic = round(ratio)
    if harmonic < 1 or abs(ratio - harmonic) > 1e-6:
        raise MeasurementError(
            f"tone frequency {f!r} Hz is not a whole multiple of the grid {grid_hz!r} Hz"
        )
    return harmonic


def window_span(grid_hz, periods):
    """Return the length in seconds of a window of whole grid periods."""
    grid_hz = positive_number(grid_hz, "grid frequency")
    return whole_number(periods, "periods") / grid_hz


def last_window(t, v, grid_hz, periods, end=None):
    """Return the samples of the last window of whole grid periods.

    The window ends at the last time point, or at end when it is given;
    its first point, and a last point at end, are interpolated. Returns
    (t_window, v_window).
    """
    # Check the record
    t = real_array(t, "time")
    v = real_array(v, "signal")
    require_same_length(t, v, "time", "signal")
    require_increasing(t, "time")
    span = window_span(grid_hz, periods)

    # Place the window's end inside the record
    if end is None:
        end = t[-1]
    else:
        end = positive_number(end, "window end")
        if end > t[-1] + LENGTH_TOLERANCE * span:
            raise MeasurementError(f"window end {end!r} s lies after the record's end {t[-1]!r} s")
        end = min(end, t[-1])

    # Place the window before its end
    start = end - span
    if start < t[0] - LENGTH_TOLERANCE * span:
        raise MeasurementError(
            f"record lasts {end - t[0]!r} s up to the window's end, shorter than the window of {span!r} s"
        )
    start = max(start, t[0])
    inside = (t > start) & (t < end)
    t_window = np.concatenate(([start], t[inside], [end]))
    v_window = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(end, t, v)]))
    return t_window, v_window


def tone_phasor(t, v, f, grid_hz, periods, points_per_period=POINTS_PER_PERIOD, end=None):
    """Return the complex peak amplitude of the tone at f in a record.

    The DFT runs over the last `periods` whole periods of the grid
    (period 1 / grid_hz) before end, or before the record's end, on a
    uniform resampling of the record by linear interpolation. The resampling takes `points_per_period` points per
    period of f, and never fewer points than the record has in the window.
    The phase is that of a cosine referred to t = 0: a record
    A cos(2 pi f t + phi) gives A exp(j phi).
    """
    harmonic = harmonic_index(f, grid_hz)
    t_window, v_window = last_window(t, v, grid_hz, periods, end)
    span = window_span(grid_hz, periods)

    # Choose the number of uniform points
    cycles = harmonic * whole_number(periods, "periods")
    density = whole_number(points_per_period, "points_per_period", minimum=4)
    count = max(density * cycles, t_window.size)

    # Resample and take one DFT bin
    uniform = t_window[0] + span * np.arange(count) / count
    samples = np.interp(uniform, t_window, v_window)
    phase = 2.0 * np.pi * float(f) * uniform
    return complex(2.0 / count * np.sum(samples * np.exp(-1j * phase)))
