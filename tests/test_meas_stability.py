"""Tests of the mixed-mode stability factors."""

from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError
from meas.stability import differential_sparameters, differential_stability, read_sparameters

CASES = Path(__file__).parent / "cases" / "meas"

# Map single-ended waves (input p, input n, output p, output n) to mixed-mode
# waves (differential in, differential out, common in, common out)
MIXED = np.array(
    [[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]], dtype=float
) / np.sqrt(2)


def single_ended(mixed):
    """Return single-ended S-parameters, shape (points, 4, 4), from mixed-mode ones."""
    return MIXED.T @ mixed @ MIXED


def network(sdd, frequency=(1e9,)):
    """Return (frequency, s) with the given Sdd and distinct mode conversion."""
    frequency = np.asarray(frequency, dtype=float)
    mixed = np.zeros((frequency.size, 4, 4), dtype=complex)
    mixed[:, :2, :2] = sdd
    mixed[:, 2:, 2:] = [[0.5, 0.1j], [0.1j, 0.6]]
    mixed[:, :2, 2:] = [[0.01, 0.02j], [0.03, 0.04]]
    mixed[:, 2:, :2] = [[0.05j, 0.06], [0.07, 0.08]]
    return frequency, single_ended(mixed)


BAND_EDGES = [1e9, 30e9, 60e9]


def test_port_pairing_recovers_sdd():
    sdd = np.array([[0.2 + 0.1j, 0.05], [2.0 - 0.5j, 0.3]])
    frequency, s = network(sdd)
    result = differential_sparameters(frequency, s)
    print(f"Sdd from scikit-rf: {np.round(result[0], 6).tolist()}")
    np.testing.assert_allclose(result[0], sdd, atol=1e-12)


def test_differential_reference_is_100_ohm():
    # A 300 ohm resistor across each pair: S11 = R / (R + 100), S21 = 100 / (R + 100)
    leg = np.array([[0.75, 0.25], [0.25, 0.75]])
    s = np.zeros((1, 4, 4))
    s[0, :2, :2] = leg
    s[0, 2:, 2:] = leg
    sdd = differential_sparameters([1e9], s)
    print(f"Sdd11 of 300 ohm across the input: {sdd[0, 0, 0]:.6f}")
    # (300 - 100) / (300 + 100)
    assert sdd[0, 0, 0] == pytest.approx(0.5)
    assert sdd[0, 1, 1] == pytest.approx(0.5)


def test_hand_computed_k_and_mu():
    # Delta = -0.04, K = 0.8716 / 0.2, mu = 0.96 / (0.308 + 0.1)
    frequency, s = network(np.array([[0.2, 0.05], [2.0, 0.3]]), BAND_EDGES)
    result = differential_stability(frequency, s)
    print(f"hand network: {result}")
    assert result.k_min == pytest.approx(4.358)
    assert result.mu_min == pytest.approx(0.96 / 0.408)


@pytest.mark.parametrize(
    "order, k_min, mu_min",
    [
        # Matched, Sdd21 = Sdd12 = 0.5: K = (1 + 0.5^4) / (2 * 0.5^2), mu = 1 / 0.5^2
        ([0, 1, 2, 3], 2.125, 4.0),
        # Output p and n swapped: the polarity does not change K or mu
        ([0, 1, 3, 2], 2.125, 4.0),
        # Input n and output p swapped: each pair is one leg, with no path between
        # them, so K is infinite; Sdd11 = Sdd22 = -0.5 gives mu = 0.75 / 0.375
        ([0, 2, 1, 3], np.inf, 2.0),
    ],
)
def test_ngspice_attenuator_port_orders(order, k_min, mu_min):
    frequency, s = read_sparameters(CASES / "sp_attenuator.txt")
    result = differential_stability(frequency, s[:, order][:, :, order])
    print(f"attenuator, port order {order}: {result}")
    assert result.k_min == pytest.approx(k_min, rel=1e-7)
    assert result.mu_min == pytest.approx(mu_min, rel=1e-7)


def test_reader_places_parameters_by_name():
    frequency, s = read_sparameters(CASES / "sp_forward.txt")
    print(f"one-way network at {frequency.tolist()} Hz")
    np.testing.assert_allclose(frequency, [1e9, 2e9, 3e9])
    # Port 1 drives port 3 and port 2 drives port 4, never the reverse
    np.testing.assert_allclose(s[:, 2, 0], 0.25, atol=1e-9)
    np.testing.assert_allclose(s[:, 3, 1], 0.5, atol=1e-9)
    expected = np.zeros((4, 4))
    expected[2, 0] = 0.25
    expected[3, 1] = 0.5
    np.testing.assert_allclose(s, np.broadcast_to(expected, s.shape), atol=1e-9)


def sweep_network(transmission):
    """Return (frequency, s) with Sdd12 = 0.1 and Sdd21 following transmission."""
    sdd = np.zeros((transmission.size, 2, 2))
    sdd[:, 0, 1] = 0.1
    sdd[:, 1, 0] = transmission
    return network(sdd, np.array([0.5, 1.0, 20.0, 40.0, 60.0, 70.0]) * 1e9)


@pytest.mark.parametrize(
    "transmission, at",
    [
        # Products 0.1 to 0.5 inside the band, 0.9 outside it
        (np.array([9.0, 1.0, 2.0, 3.0, 5.0, 9.0]), 60e9),
        (np.array([9.0, 5.0, 3.0, 2.0, 1.0, 9.0]), 1e9),
    ],
)
def test_least_k_at_either_end(transmission, at):
    frequency, s = sweep_network(transmission)
    result = differential_stability(frequency, s)
    print(f"least K {result.k_min:.4f} at {result.k_frequency / 1e9:g} GHz")
    # K = (1 + 0.5^2) / (2 * 0.5), mu = 1 / 0.5
    assert result.k_min == pytest.approx(1.25)
    assert result.k_frequency == at
    assert result.mu_min == pytest.approx(2.0)
    assert result.mu_frequency == at


def test_bad_networks_raise():
    frequency, s = network(np.array([[0.2, 0.05], [2.0, 0.3]]), BAND_EDGES)
    with pytest.raises(MeasurementError, match="does not cover"):
        differential_stability(frequency, s, f_max=70e9)
    with pytest.raises(MeasurementError, match="shape"):
        differential_stability(frequency, s[:, :3, :3])
    with pytest.raises(MeasurementError, match="NaN"):
        differential_stability(frequency, np.where(np.eye(4) == 1, np.nan, s))
    with pytest.raises(MeasurementError, match="not increasing"):
        differential_stability(frequency[::-1], s)
    # Four open ports leave K and mu as 0 / 0
    with pytest.raises(MeasurementError, match="undefined"):
        differential_stability(BAND_EDGES, np.broadcast_to(np.eye(4), (3, 4, 4)))


def test_reader_missing_parameter_raises():
    with pytest.raises(MeasurementError, match="missing S-parameters S_3_2$"):
        read_sparameters(CASES / "sp_missing.txt")
    with pytest.raises(MeasurementError, match="no frequency scale"):
        read_sparameters(CASES / "tran_divider.txt")
