"""Tests of conversion gain and supply power."""

import numpy as np
import pytest

from meas import MeasurementError
from meas.gain import conversion_gain_db, image_rejection_db, supply_power_mw, tone_dbm
from meas.tone import tone_phasor


def test_gain_reference_points():
    gain = conversion_gain_db(0.1 / np.sqrt(8), 0.1)
    print(f"gain at vout = vs / sqrt(8): {gain:.6f} dB")
    assert gain == pytest.approx(0.0, abs=1e-12)
    # Check the factor of 8 and the order of the arguments
    assert conversion_gain_db(0.2, 0.2) == pytest.approx(10 * np.log10(8))
    assert conversion_gain_db(0.1, 0.2) == pytest.approx(10 * np.log10(2))
    assert conversion_gain_db(0.2, 0.1) == pytest.approx(10 * np.log10(32))


def test_gain_with_phasors_and_resistances():
    # Take only the magnitude of a phasor
    assert conversion_gain_db(0.3j, -0.3 + 0j) == pytest.approx(10 * np.log10(8))
    # Check a matched single-ended 50 ohm case
    assert conversion_gain_db(0.5, 1.0, r_source=50.0, r_load=50.0) == pytest.approx(0.0)


@pytest.mark.parametrize("vout, vs", [(0.0, 0.1), (0.1, 0.0), (-0.1, 0.1), (0.1, float("nan"))])
def test_gain_bad_amplitude_raises(vout, vs):
    print(f"gain of vout {vout}, vs {vs}")
    with pytest.raises(MeasurementError):
        conversion_gain_db(vout, vs)


def test_tone_dbm_reference_points():
    # Put 1 mW into 50 ohm with a 0.3162 V peak
    level = tone_dbm(np.sqrt(0.1))
    print(f"tone of 0.3162 V peak into 50 ohm: {level:.6f} dBm")
    assert level == pytest.approx(0.0, abs=1e-9)
    # Check the factor of 2 in peak power and the square law
    assert tone_dbm(0.1) == pytest.approx(-10.0, abs=1e-9)
    assert tone_dbm(0.2) - tone_dbm(0.1) == pytest.approx(20 * np.log10(2))
    assert tone_dbm(0.1j) == pytest.approx(-10.0, abs=1e-9)
    assert tone_dbm(0.1, r_load=100.0) == pytest.approx(-13.0103, abs=1e-4)


@pytest.mark.parametrize("vout", [0.0, -0.1, float("nan"), "garbled"])
def test_tone_dbm_bad_amplitude_raises(vout):
    print(f"tone of {vout!r}")
    with pytest.raises(MeasurementError):
        tone_dbm(vout)


def uneven_time(stop, mean_step, seed=2):
    """Return a time base from 0 to stop with random steps around mean_step."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, int(stop / mean_step) * 2) * mean_step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def test_supply_power():
    t = uneven_time(6e-9, 2e-12)
    # Draw 50 mA for 1.5 ns, then 5 mA with a 1 GHz ripple
    current = np.where(t < 1.5e-9, 50e-3, 5e-3 + 2e-3 * np.sin(2 * np.pi * 1e9 * t))
    power = supply_power_mw(t, current, 1.2, 250e6, 1)
    print(f"supply power: {power:.5f} mW")
    assert power == pytest.approx(6.0, rel=1e-5)


def test_supply_power_negative_current_raises():
    t = np.linspace(0, 4e-9, 401)
    with pytest.raises(MeasurementError, match="negative"):
        supply_power_mw(t, np.full(t.size, -5e-3), 1.2, 250e6, 1)
    with pytest.raises(MeasurementError, match="shorter"):
        supply_power_mw(t, np.full(t.size, 5e-3), 1.2, 250e6, 2)
    with pytest.raises(MeasurementError, match="supply voltage"):
        supply_power_mw(t, np.full(t.size, 5e-3), 0.0, 250e6, 1)


def test_image_rejection_reference_points():
    rejection = image_rejection_db(0.1, 0.001)
    print(f"image rejection of 0.1 V against 1 mV: {rejection:.6f} dB")
    assert rejection == pytest.approx(40.0, abs=1e-9)
    # Check the square law and the sign in both orders
    assert image_rejection_db(0.2, 0.1) == pytest.approx(20 * np.log10(2))
    assert image_rejection_db(0.1, 0.2) == pytest.approx(-20 * np.log10(2))
    assert image_rejection_db(0.3j, -0.03 + 0j) == pytest.approx(20.0)


def test_image_rejection_matches_gain_difference():
    # Take both IF tones from records with an interfering tone
    t = uneven_time(6e-9, 1e-12)
    interferer = 0.05 * np.cos(2 * np.pi * 10e9 * t)
    wanted = tone_phasor(t, 0.02 * np.cos(2 * np.pi * 8e9 * t + 0.3) + interferer, 8e9, 0.5e9, 2)
    image = tone_phasor(t, 0.0004 * np.cos(2 * np.pi * 8e9 * t - 1.1) + interferer, 8e9, 0.5e9, 2)
    rejection = image_rejection_db(wanted, image)
    print(f"image rejection from records: {rejection:.4f} dB")
    assert rejection == pytest.approx(20 * np.log10(50), abs=0.01)
    difference = conversion_gain_db(wanted, 0.1) - conversion_gain_db(image, 0.1)
    assert rejection == pytest.approx(difference, abs=1e-9)


@pytest.mark.parametrize("wanted, image", [(0.0, 0.1), (0.1, 0.0), (-0.1, 0.1), (0.1, float("nan")), ("garbled", 0.1)])
def test_image_rejection_bad_amplitude_raises(wanted, image):
    print(f"image rejection of {wanted!r} against {image!r}")
    with pytest.raises(MeasurementError):
        image_rejection_db(wanted, image)
