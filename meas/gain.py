"""Conversion gain and supply power."""

import numpy as np

from meas.checks import MeasurementError, positive_amplitude, positive_number, real_array
from meas.tone import last_window


def conversion_gain_db(vout_peak, vs_peak, r_source=100.0, r_load=50.0):
    """Return the power gain in dB from the available source power to the load.

    vs_peak is the open-circuit peak voltage of the (differential) source
    behind r_source; vout_peak is the peak voltage across r_load. Either
    may be a complex phasor; only its magnitude counts. With 100 and
    50 ohm the gain is 8 (vout / vs)^2.
    """
    vout = positive_amplitude(vout_peak, "output amplitude")
    vs = positive_amplitude(vs_peak, "source amplitude")
    r_source = positive_number(r_source, "source resistance")
    r_load = positive_number(r_load, "load resistance")

    # Compare load power with available power
    load_power = vout**2 / (2.0 * r_load)
    available_power = vs**2 / (8.0 * r_source)
    return float(10.0 * np.log10(load_power / available_power))


def supply_power_mw(t, i_supply, vdd, grid_hz, periods):
    """Return the supply power in mW over the last window of whole grid periods.

    i_supply is the current into the macro, positive when it draws power.
    The mean is the integral of the linear interpolant over the window.
    Raises MeasurementError when the mean current is negative, which
    points to a sign error in the bench.
    """
    vdd = positive_number(vdd, "supply voltage")
    t_window, i_window = last_window(t, real_array(i_supply, "supply current"), grid_hz, periods)

    # Average the current over the window
    span = t_window[-1] - t_window[0]
    mean_current = float(np.trapezoid(i_window, t_window)) / span
    if mean_current < 0:
        raise MeasurementError(
            f"mean supply current is negative ({mean_current!r} A); "
            "the current must be taken into the macro"
        )
    return vdd * mean_current * 1e3


def tone_dbm(vout_peak, r_load=50.0):
    """Return the power in dBm that a tone of peak voltage vout_peak delivers into r_load."""
    vout = positive_amplitude(vout_peak, "tone amplitude")
    r_load = positive_number(r_load, "load resistance")
    return float(10.0 * np.log10(vout**2 / (2.0 * r_load) / 1e-3))


def image_rejection_db(wanted_if_peak, image_if_peak):
    """Return how far in dB the IF tone from the image lies below the IF tone from the RF tone.

    Both tones come from sources of the same amplitude, so the rejection is
    the ratio of the two IF amplitudes, which is also the wanted conversion
    gain less the image's. It is positive when the image converts less.
    """
    wanted = positive_amplitude(wanted_if_peak, "wanted IF amplitude")
    image = positive_amplitude(image_if_peak, "image IF amplitude")
    return float(20.0 * np.log10(wanted / image))
