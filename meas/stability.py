"""Mixed-mode stability of a differential two-port.

The four single-ended ports are, in order: input p, input n, output p,
output n, all referred to 50 ohm. scikit-rf's ``se2gmm(p=2)`` pairs
adjacent ports, (0, 1) and (2, 3), takes the lower index as the positive
side and orders the result as differential 1, differential 2, common 1,
common 2, with 100 ohm differential and 25 ohm common-mode references.
The port order above therefore needs no renumbering; the tests check
this against a hand-built mixed-mode matrix.
"""

from dataclasses import dataclass

import numpy as np
import skrf

from meas.checks import (
    MeasurementError,
    positive_number,
    real_array,
    require_increasing,
    whole_number,
)
from meas.ngspice import read_wrdata

PORT_IMPEDANCE = 50.0
PORT_COUNT = 4


@dataclass(frozen=True)
class Stability:
    """Least Rollett K and least Edwards-Sinsky mu over a band, at their frequencies in Hz."""

    k_min: float
    k_frequency: float
    mu_min: float
    mu_frequency: float


def read_sparameters(path, ports=PORT_COUNT):
    """Return (frequency, s) from a wrdata file of an ngspice ``sp`` analysis.

    ngspice names the parameters S_i_j, the wave out of port i over the wave
    into port j. Each name is placed at s[:, i - 1, j - 1]; a missing one
    raises MeasurementError. s has shape (points, ports, ports).
    """
    ports = whole_number(ports, "ports")
    vectors = read_wrdata(path)
    if "frequency" not in vectors:
        raise MeasurementError(f"{path}: no frequency scale; write the sp analysis plot")
    frequency = vectors["frequency"].real

    # Place each parameter by name
    s = np.empty((frequency.size, ports, ports), dtype=complex)
    missing = []
    for row in range(ports):
        for column in range(ports):
            name = f"S_{row + 1}_{column + 1}"
            if name not in vectors:
                missing.append(name)
                continue
            s[:, row, column] = vectors[name]
    if missing:
        raise MeasurementError(f"{path}: missing S-parameters {', '.join(missing)}")
    return frequency, s


def differential_sparameters(frequency, s):
    """Return Sdd, shape (points, 2, 2), in a 100 ohm differential reference.

    s holds the single-ended four-port in the order input p, input n,
    output p, output n, referred to 50 ohm.
    """
    frequency, s = _check_network(frequency, s)
    network = skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=PORT_IMPEDANCE
    )
    network.se2gmm(p=2)
    return network.s[:, :2, :2]


def rollett_k(sdd):
    """Return the Rollett stability factor K of two-port parameters (points, 2, 2)."""
    s11, s12, s21, s22 = sdd[:, 0, 0], sdd[:, 0, 1], sdd[:, 1, 0], sdd[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1.0 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    # A unilateral point has no feedback path, so K is infinite there.
    with np.errstate(divide="ignore", invalid="ignore"):
        return numerator / (2.0 * abs(s12 * s21))


def edwards_sinsky_mu(sdd):
    """Return the Edwards-Sinsky stability factor mu of two-port parameters."""
    s11, s12, s21, s22 = sdd[:, 0, 0], sdd[:, 0, 1], sdd[:, 1, 0], sdd[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    denominator = abs(s22 - np.conj(s11) * delta) + abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1.0 - abs(s11) ** 2) / denominator


def differential_stability(frequency, s, f_min=1e9, f_max=60e9):
    """Return the Stability of the differential mode over f_min to f_max.

    The sweep must cover the band; only its points inside the band count.
    """
    frequency, s = _check_network(frequency, s)
    f_min = positive_number(f_min, "band start")
    f_max = positive_number(f_max, "band stop")
    if f_min >= f_max:
        raise MeasurementError(f"band start {f_min!r} Hz is not below band stop {f_max!r} Hz")

    # Check the sweep covers the band
    slack = 1e-9 * f_max
    if frequency[0] > f_min + slack or frequency[-1] < f_max - slack:
        raise MeasurementError(
            f"sweep {frequency[0]!r} to {frequency[-1]!r} Hz does not cover "
            f"the band {f_min!r} to {f_max!r} Hz"
        )
    inside = (frequency >= f_min - slack) & (frequency <= f_max + slack)

    # Find the least K and mu in the band
    sdd = differential_sparameters(frequency[inside], s[inside])
    k = rollett_k(sdd)
    mu = edwards_sinsky_mu(sdd)
    undefined = np.isnan(k) | np.isnan(mu)
    if np.any(undefined):
        raise MeasurementError(
            f"K or mu is undefined at {frequency[inside][undefined][0]!r} Hz "
            "(no transmission and a lossless port)"
        )
    k_index = int(np.argmin(k))
    mu_index = int(np.argmin(mu))
    band = frequency[inside]
    return Stability(
        float(k[k_index]), float(band[k_index]), float(mu[mu_index]), float(band[mu_index])
    )


def _check_network(frequency, s):
    """Return frequency and s checked for shape, order and finite values."""
    frequency = real_array(frequency, "frequency")
    if frequency.size > 1:
        require_increasing(frequency, "frequency")
    try:
        s = np.asarray(s, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"S-parameters are not numeric: {error}") from error
    if s.shape != (frequency.size, PORT_COUNT, PORT_COUNT):
        raise MeasurementError(
            f"S-parameters have shape {s.shape}, expected ({frequency.size}, 4, 4)"
        )
    if not np.all(np.isfinite(s)):
        raise MeasurementError("S-parameters hold NaN or infinite values")
    return frequency, s

