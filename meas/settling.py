"""Settling of bias currents after a step."""

from dataclasses import dataclass

import numpy as np

from meas.checks import (
    MeasurementError,
    positive_number,
    real_array,
    require_increasing,
    require_same_length,
)

# Allow for rounding in the simulator's last time point.
LENGTH_TOLERANCE = 1e-6


@dataclass(frozen=True)
class Settling:
    """Settling of one waveform: seconds after the step, and its final value."""

    time: float
    final: float


def settling_time(t, x, t_step, band=0.02, final_span=10e-9):
    """Return the last time, after t_step, that x lies outside band of its final value.

    The final value is the mean of x over the last final_span seconds of the
    record, which must lie after the step. A waveform that never leaves its
    band after the step settles at zero. Raises MeasurementError when the
    final value is zero, when the waveform drifts by more than half its band
    across the final span (it has not settled), or on garbled input.
    """
    t = real_array(t, "t")
    x = real_array(x, "x")
    require_same_length(t, x, "t", "x")
    require_increasing(t, "t")
    if not 0 < band < 1:
        raise MeasurementError(f"band must lie between 0 and 1, is {band}")
    if not t[0] <= t_step < t[-1] - final_span:
        raise MeasurementError("the step and the final span must both lie inside the record")

    # Average the end of the record
    tail = t >= t[-1] - final_span
    final = float(np.mean(x[tail]))
    if final == 0:
        raise MeasurementError("the final value is zero, so no relative band exists")

    # Refuse a record that still drifts at its end
    drift = abs(x[-1] - np.interp(t[-1] - final_span, t, x))
    if drift > 0.5 * band * abs(final):
        raise MeasurementError(
            f"the waveform drifts by {drift / abs(final):.2%} of its final value "
            "over the final span, so it has not settled")

    # Find the last sample outside the band
    after = t >= t_step
    outside = after & (np.abs(x - final) > band * abs(final))
    if not np.any(outside):
        return Settling(0.0, final)
    last = int(np.nonzero(outside)[0][-1])
    if last == t.size - 1:
        raise MeasurementError("the waveform leaves its band at the last sample")
    return Settling(float(t[last + 1] - t_step), final)


def slowest(settlings):
    """Return the name and Settling of the slowest of a dict of settlings."""
    if not settlings:
        raise MeasurementError("no waveform to compare")
    name = max(settlings, key=lambda key: settlings[key].time)
    return name, settlings[name]


@dataclass(frozen=True)
class Excursion:
    """One window mean against a final value: its start and its relative distance."""

    start: float
    fraction: float


def window_means(t, x, start, width):
    """Return the start times and means of x over consecutive windows of width seconds.

    The windows run from start to the end of the record, and a part window
    at the end is dropped. Each mean is the integral of the linear
    interpolant over the window divided by its width. Raises
    MeasurementError on garbled input, when no whole window fits, or when
    a window holds fewer than two samples of the record.
    """
    t = real_array(t, "t")
    x = real_array(x, "x")
    require_same_length(t, x, "t", "x")
    require_increasing(t, "t")
    width = positive_number(width, "window width")
    if not t[0] <= start < t[-1]:
        raise MeasurementError(f"the first window's start {start!r} s lies outside the record")

    # Count the whole windows
    count = int(np.floor((t[-1] - start) / width + LENGTH_TOLERANCE))
    if count < 1:
        raise MeasurementError(f"no whole window of {width!r} s fits after {start!r} s")
    edges = start + width * np.arange(count + 1)
    edges[-1] = min(edges[-1], t[-1])

    # Integrate each window with its ends interpolated
    means = np.empty(count)
    for k in range(count):
        inside = (t > edges[k]) & (t < edges[k + 1])
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"the window at {edges[k]!r} s holds fewer than two samples")
        tw = np.concatenate(([edges[k]], t[inside], [edges[k + 1]]))
        xw = np.concatenate(([np.interp(edges[k], t, x)], x[inside], [np.interp(edges[k + 1], t, x)]))
        means[k] = np.trapezoid(xw, tw) / (tw[-1] - tw[0])
    return edges[:-1], means


def extreme_windows(starts, means, final):
    """Return the highest and the lowest window mean as Excursions from final.

    Each fraction is (mean - final) / final, so the highest window's is
    positive when it overshoots and the lowest's negative when it
    undershoots. The first of equal windows counts. Raises
    MeasurementError on garbled input or a zero final value.
    """
    starts = real_array(starts, "window starts")
    means = real_array(means, "window means")
    require_same_length(starts, means, "window starts", "window means")
    require_increasing(starts, "window starts")
    final = float(final)
    if not np.isfinite(final) or final == 0:
        raise MeasurementError(f"the final value must be finite and not zero, is {final!r}")

    # Pick both extremes
    fractions = (means - final) / final
    high = int(np.argmax(fractions))
    low = int(np.argmin(fractions))
    return (Excursion(float(starts[high]), float(fractions[high])),
            Excursion(float(starts[low]), float(fractions[low])))
