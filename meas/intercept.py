"""Output third-order intercept."""

from dataclasses import dataclass

import numpy as np

from meas.checks import (
    MeasurementError,
    positive_amplitude,
    positive_number,
    real_array,
    require_same_length,
)
from meas.tone import POINTS_PER_PERIOD, harmonic_index, last_window, tone_phasor

# Resample the window this many times finer than the record's own points
# On a grid close to the record's spacing, linear interpolation's error on
# the tones changes slowly across the window and leaks into the neighbouring
# bins, where the products are: at 2 pi f h = 0.13 that leak sat 27 dB under
# the products and moved each side by up to 0.3 dB with the run's length.
RESAMPLING = 16


@dataclass(frozen=True)
class ToneLevels:
    """Output levels in dBm of two tones f1 < f2 and their third-order products.

    The lower product lies at 2 f1 - f2, the upper at 2 f2 - f1.
    """

    tone_lower_dbm: float
    tone_upper_dbm: float
    product_lower_dbm: float
    product_upper_dbm: float


@dataclass(frozen=True)
class Intercept:
    """Output third-order intercept in dBm: the worse side and both sides."""

    oip3_dbm: float
    lower_dbm: float
    upper_dbm: float


def power_dbm(v_peak, r_load=50.0):
    """Return the power in dBm of a tone of peak voltage v_peak across r_load."""
    v_peak = positive_amplitude(v_peak, "amplitude")
    r_load = positive_number(r_load, "load resistance")
    return float(10.0 * np.log10(v_peak**2 / (2.0 * r_load) / 1e-3))


def tone_levels_dbm(v_f1, v_f2, v_lower_im3, v_upper_im3, r_load=50.0):
    """Return the ToneLevels of two tones and their third-order products.

    All are peak voltages across r_load, real or complex, at f1 < f2,
    2 f1 - f2 and 2 f2 - f1. Raises MeasurementError on a zero or negative
    amplitude, naming the bin.
    """
    amplitudes = {
        "tone f1": v_f1,
        "tone f2": v_f2,
        "lower product": v_lower_im3,
        "upper product": v_upper_im3,
    }
    # Convert each amplitude to dBm
    levels = []
    for name, value in amplitudes.items():
        try:
            levels.append(power_dbm(value, r_load))
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from error
    return ToneLevels(*levels)


def oip3_dbm(v_f1, v_f2, v_lower_im3, v_upper_im3, r_load=50.0):
    """Return the Intercept from two tones and their third-order products.

    The tones lie at f1 < f2, the products at 2 f1 - f2 (lower) and
    2 f2 - f1 (upper); all are peak voltages across r_load, real or
    complex. Each side pairs its product with the nearer tone:
    OIP3 = P_tone + (P_tone - P_product) / 2. The result is the lower of
    the two sides. Raises MeasurementError on a zero or negative amplitude.
    """
    levels = tone_levels_dbm(v_f1, v_f2, v_lower_im3, v_upper_im3, r_load)

    # Extrapolate each side
    lower = levels.tone_lower_dbm + (levels.tone_lower_dbm - levels.product_lower_dbm) / 2.0
    upper = levels.tone_upper_dbm + (levels.tone_upper_dbm - levels.product_upper_dbm) / 2.0
    return Intercept(min(lower, upper), lower, upper)


def two_tone_phasors(t, v, f1, f2, grid_hz, periods):
    """Return the phasors of f1, f2, 2 f1 - f2 and 2 f2 - f1 in a transient record.

    f1 < f2 < 2 f1 are the output tones; the products and both tones must
    lie on the grid. The amplitudes come from tone_phasor over the last
    `periods` grid periods, resampled RESAMPLING times finer than the
    record's points in that window.
    """
    f1 = positive_number(f1, "tone f1")
    f2 = positive_number(f2, "tone f2")
    if not f1 < f2 < 2.0 * f1:
        raise MeasurementError(
            f"tones must satisfy f1 < f2 < 2 f1 so that 2 f1 - f2 is positive; "
            f"f1 = {f1!r} Hz, f2 = {f2!r} Hz"
        )

    # Choose a resampling far finer than the record
    frequencies = (f1, f2, 2.0 * f1 - f2, 2.0 * f2 - f1)
    t_window, _ = last_window(t, v, grid_hz, periods)
    cycles = harmonic_index(2.0 * f1 - f2, grid_hz) * periods
    density = max(POINTS_PER_PERIOD, int(np.ceil(RESAMPLING * t_window.size / cycles)))

    # Measure the four tones
    return [tone_phasor(t, v, f, grid_hz, periods, density) for f in frequencies]


def two_tone_oip3_dbm(t, v, f1, f2, grid_hz, periods, r_load=50.0):
    """Return the Intercept measured on a transient record of the output.

    f1 < f2 are the output tones; the products at 2 f1 - f2 and 2 f2 - f1
    and both tones must lie on the grid. The amplitudes come from
    two_tone_phasors over the last `periods` grid periods.
    """
    return oip3_dbm(*two_tone_phasors(t, v, f1, f2, grid_hz, periods), r_load=r_load)


def two_tone_levels_dbm(t, v, f1, f2, grid_hz, periods, r_load=50.0):
    """Return the ToneLevels measured on a transient record of the output.

    The bins are those of two_tone_oip3_dbm. With the tones switched off the
    same call reads the floor in their bins. Raises MeasurementError where a
    bin holds exactly nothing.
    """
    return tone_levels_dbm(*two_tone_phasors(t, v, f1, f2, grid_hz, periods), r_load=r_load)


def level_slope(input_dbm, output_dbm):
    """Return the least-squares slope in dB per dB of output levels against input levels.

    A tone below compression rises 1 dB per dB of its input, a third-order
    product 3 dB per dB. Needs at least two distinct input levels; raises
    MeasurementError on unequal lengths, NaN or a single input level.
    """
    x = real_array(input_dbm, "input levels")
    y = real_array(output_dbm, "output levels")
    require_same_length(x, y, "input levels", "output levels")
    if x.size < 2 or np.ptp(x) == 0:
        raise MeasurementError(f"a slope needs two distinct input levels, has {x.tolist()}")

    # Fit a straight line
    centred = x - x.mean()
    return float(np.sum(centred * (y - y.mean())) / np.sum(centred**2))


def floor_margin_db(levels, floor):
    """Return the lesser margin in dB of the two products over the floor in their bins.

    levels and floor are ToneLevels, the floor from the same run with both
    tones off. Raises MeasurementError on a non-finite level.
    """
    margins = []
    for side in ("lower", "upper"):
        product = getattr(levels, f"product_{side}_dbm")
        level = getattr(floor, f"product_{side}_dbm")
        if not (np.isfinite(product) and np.isfinite(level)):
            raise MeasurementError(f"{side} product bin: a level is not finite")
        margins.append(product - level)
    return float(min(margins))
