"""Output third-order intercept."""

from dataclasses import dataclass

import numpy as np

from meas.checks import MeasurementError, positive_amplitude, positive_number
from meas.tone import tone_phasor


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


def oip3_dbm(v_f1, v_f2, v_lower_im3, v_upper_im3, r_load=50.0):
    """Return the Intercept from two tones and their third-order products.

    The tones lie at f1 < f2, the products at 2 f1 - f2 (lower) and
    2 f2 - f1 (upper); all are peak voltages across r_load, real or
    complex. Each side pairs its product with the nearer tone:
    OIP3 = P_tone + (P_tone - P_product) / 2. The result is the lower of
    the two sides. Raises MeasurementError on a zero or negative amplitude.
    """
    amplitudes = {
        "tone f1": v_f1,
        "tone f2": v_f2,
        "lower product": v_lower_im3,
        "upper product": v_upper_im3,
    }
    # Convert each amplitude to dBm
    powers = {}
    for name, value in amplitudes.items():
        try:
            powers[name] = power_dbm(value, r_load)
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from error

    # Extrapolate each side
    lower = powers["tone f1"] + (powers["tone f1"] - powers["lower product"]) / 2.0
    upper = powers["tone f2"] + (powers["tone f2"] - powers["upper product"]) / 2.0
    return Intercept(min(lower, upper), lower, upper)


def two_tone_oip3_dbm(t, v, f1, f2, grid_hz, periods, r_load=50.0):
    """Return the Intercept measured on a transient record of the output.

    f1 < f2 are the output tones; the products at 2 f1 - f2 and 2 f2 - f1
    and both tones must lie on the grid. The amplitudes come from
    tone_phasor over the last `periods` grid periods.
    """
    f1 = positive_number(f1, "tone f1")
    f2 = positive_number(f2, "tone f2")
    if not f1 < f2 < 2.0 * f1:
        raise MeasurementError(
            f"tones must satisfy f1 < f2 < 2 f1 so that 2 f1 - f2 is positive; "
            f"f1 = {f1!r} Hz, f2 = {f2!r} Hz"
        )

    # Measure the four tones
    frequencies = (f1, f2, 2.0 * f1 - f2, 2.0 * f2 - f1)
    phasors = [tone_phasor(t, v, f, grid_hz, periods) for f in frequencies]
    return oip3_dbm(*phasors, r_load=r_load)
