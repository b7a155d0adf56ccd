"""Settling of bias currents after a step."""

from dataclasses import dataclass

import numpy as np

from meas.checks import MeasurementError, real_array, require_increasing, require_same_length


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
