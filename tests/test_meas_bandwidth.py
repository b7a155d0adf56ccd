"""Tests of the centred bandwidth."""

import numpy as np
import pytest

from meas import MeasurementError
from meas.bandwidth import centred_bandwidth

GHZ = 1e9

# Band from 7.05 to 8.15 GHz around a 12.3 dB peak at 8 GHz
LOW_SIDE_F = np.array([6.0, 7.0, 7.1, 8.0, 8.1, 8.2, 9.0]) * GHZ
LOW_SIDE_DB = 12.3 + np.array([-5.0, -1.5, -0.5, 0.0, -0.7, -1.3, -6.0])


def test_off_centre_band_low_side():
    band = centred_bandwidth(LOW_SIDE_F, LOW_SIDE_DB)
    print(f"band {band.lower_edge / GHZ:.4f} to {band.upper_edge / GHZ:.4f} GHz, "
          f"bandwidth {band.bandwidth / GHZ:.4f} GHz")
    assert band.lower_edge == pytest.approx(7.05 * GHZ)
    assert band.upper_edge == pytest.approx(8.15 * GHZ)
    assert band.width == pytest.approx(1.1 * GHZ)
    assert band.bandwidth == pytest.approx(0.3 * GHZ)
    assert band.peak_db == pytest.approx(12.3)


def test_off_centre_band_high_side():
    # Mirror the response about 8 GHz: band from 7.85 to 8.95 GHz
    f = (16.0 * GHZ - LOW_SIDE_F)[::-1]
    band = centred_bandwidth(f, LOW_SIDE_DB[::-1])
    print(f"mirrored band {band.lower_edge / GHZ:.4f} to {band.upper_edge / GHZ:.4f} GHz")
    assert band.lower_edge == pytest.approx(7.85 * GHZ)
    assert band.upper_edge == pytest.approx(8.95 * GHZ)
    assert band.bandwidth == pytest.approx(0.3 * GHZ)


def test_centred_band_and_drop():
    f = np.linspace(4, 12, 81) * GHZ
    # Fall 1 dB per GHz from a flat top between 7.5 and 8.5 GHz
    mag_db = -np.maximum(np.abs(f / GHZ - 8.0) - 0.5, 0.0)
    band = centred_bandwidth(f, mag_db)
    assert band.bandwidth == pytest.approx(3.0 * GHZ)
    assert band.width == pytest.approx(3.0 * GHZ)
    band = centred_bandwidth(f, mag_db, drop_db=3.0)
    print(f"3 dB bandwidth {band.bandwidth / GHZ:.4f} GHz")
    assert band.bandwidth == pytest.approx(7.0 * GHZ)


def test_notch_closes_band():
    f = np.array([6.0, 7.0, 8.0, 8.4, 8.5, 8.6, 9.0, 10.0]) * GHZ
    mag_db = np.array([-3.0, -0.5, 0.0, -0.5, -1.5, -0.2, -0.4, -3.0])
    band = centred_bandwidth(f, mag_db)
    print(f"upper edge before the notch: {band.upper_edge / GHZ:.4f} GHz")
    assert band.upper_edge == pytest.approx(8.45 * GHZ)
    assert band.bandwidth == pytest.approx(0.9 * GHZ)


def test_centre_below_peak_gives_zero():
    f = np.linspace(6, 12, 61) * GHZ
    mag_db = -np.abs(f / GHZ - 10.0)
    band = centred_bandwidth(f, mag_db)
    print(f"centre 2 dB below the peak: bandwidth {band.bandwidth}")
    assert band.bandwidth == 0.0
    assert band.lower_edge is None and band.upper_edge is None


FLAT_LOW_DB = np.array([-0.5, -0.6, -0.5, 0.0, -0.7, -1.3, -6.0])


@pytest.mark.parametrize(
    "f, mag_db, message",
    [
        (LOW_SIDE_F, FLAT_LOW_DB, "lower band edge lies outside"),
        (LOW_SIDE_F[:-2], LOW_SIDE_DB[:-2], "upper band edge lies outside"),
        (LOW_SIDE_F[::-1], LOW_SIDE_DB, "not increasing"),
        (LOW_SIDE_F, np.where(LOW_SIDE_F > 8.5 * GHZ, np.nan, LOW_SIDE_DB), "NaN"),
        (LOW_SIDE_F[:4], LOW_SIDE_DB[:5], "has 4 points"),
        (LOW_SIDE_F[4:], LOW_SIDE_DB[4:], "centre .* outside the sweep"),
    ],
)
def test_bad_sweeps_raise(f, mag_db, message):
    print(f"expecting: {message}")
    with pytest.raises(MeasurementError, match=message):
        centred_bandwidth(f, mag_db)
