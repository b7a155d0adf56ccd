"""Tests of the output third-order intercept."""

import numpy as np
import pytest

from meas import MeasurementError
from meas.intercept import oip3_dbm, power_dbm, two_tone_oip3_dbm


def test_power_reference():
    # 0.1 V peak in 50 ohm is 0.1 mW
    assert power_dbm(0.1) == pytest.approx(-10.0)
    assert power_dbm(np.sqrt(0.1)) == pytest.approx(0.0)


def test_equal_sides():
    intercept = oip3_dbm(0.1, 0.1, 0.001, 0.001)
    print(f"OIP3 {intercept.oip3_dbm:.4f} dBm")
    assert intercept.oip3_dbm == pytest.approx(10.0)
    assert intercept.lower_dbm == pytest.approx(10.0)
    assert intercept.upper_dbm == pytest.approx(10.0)


@pytest.mark.parametrize(
    "lower_im3, upper_im3, lower_dbm, upper_dbm",
    [
        # A product of 0.002 V sits at -43.98 dBm: that side falls to 6.99 dBm
        (0.002, 0.001, 6.9897, 10.0),
        (0.001, 0.002, 10.0, 6.9897),
    ],
)
def test_worse_side_wins(lower_im3, upper_im3, lower_dbm, upper_dbm):
    intercept = oip3_dbm(0.1, 0.1, lower_im3, upper_im3)
    print(f"products {lower_im3} and {upper_im3} V: {intercept}")
    assert intercept.lower_dbm == pytest.approx(lower_dbm, abs=1e-4)
    assert intercept.upper_dbm == pytest.approx(upper_dbm, abs=1e-4)
    assert intercept.oip3_dbm == min(intercept.lower_dbm, intercept.upper_dbm)
    assert intercept.oip3_dbm == pytest.approx(6.9897, abs=1e-4)


def test_side_formula():
    intercept = oip3_dbm(0.1, 0.1, 0.002, 0.001)
    assert intercept.lower_dbm == pytest.approx(-10.0 + (-10.0 - power_dbm(0.002)) / 2)


def test_products_pair_with_nearer_tone():
    # Correct pairing gives 10.0 and 3.979 dBm; swapped pairing would give 13.01 and 0.969 dBm
    intercept = oip3_dbm(0.1, 0.05, 0.001, 0.0005)
    print(f"unequal tones: {intercept}")
    assert intercept.lower_dbm == pytest.approx(10.0)
    assert intercept.upper_dbm == pytest.approx(3.9794, abs=1e-4)
    assert intercept.oip3_dbm == pytest.approx(3.9794, abs=1e-4)


@pytest.mark.parametrize(
    "amplitudes", [(0.0, 0.1, 0.001, 0.001), (0.1, -0.1, 0.001, 0.001), (0.1, 0.1, 0j, 0.001)]
)
def test_bad_amplitude_raises(amplitudes):
    print(f"amplitudes {amplitudes}")
    with pytest.raises(MeasurementError, match="amplitude"):
        oip3_dbm(*amplitudes)


def test_two_tone_record():
    rng = np.random.default_rng(3)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5, 1.5, 12000) * 1e-12)))
    t = np.append(t[t < 10e-9], 10e-9)
    # Tones at 7.9 and 8.1 GHz, products at 7.7 and 8.3 GHz, upper side worse
    v = (
        0.1 * np.cos(2 * np.pi * 7.9e9 * t)
        + 0.1 * np.cos(2 * np.pi * 8.1e9 * t + 1.0)
        + 0.001 * np.cos(2 * np.pi * 7.7e9 * t + 2.0)
        + 0.002 * np.cos(2 * np.pi * 8.3e9 * t - 1.0)
    )
    intercept = two_tone_oip3_dbm(t, v, 7.9e9, 8.1e9, 100e6, 1)
    print(f"two-tone record: {intercept}")
    assert intercept.lower_dbm == pytest.approx(10.0, abs=0.01)
    assert intercept.upper_dbm == pytest.approx(6.9897, abs=0.01)
    assert intercept.oip3_dbm == intercept.upper_dbm
    with pytest.raises(MeasurementError, match="f1 < f2"):
        two_tone_oip3_dbm(t, v, 8.1e9, 7.9e9, 100e6, 1)
