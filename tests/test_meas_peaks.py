"""Tests of the peak search."""

import numpy as np
import pytest

from meas import MeasurementError
from meas.peaks import local_peaks, peak_near

GHZ = 1e9
F = np.linspace(15, 60, 181) * GHZ


def two_peaks(f_low, f_high, low_db, high_db):
    # Sum two resonances on a dB scale
    x = f_low / F
    low = low_db - 40 * np.log10(1 + ((F - f_low) / (0.1 * f_low)) ** 2) / 2
    high = high_db - 40 * np.log10(1 + ((F - f_high) / (0.1 * f_high)) ** 2) / 2
    return np.maximum(low, high) + 0 * x


def test_finds_both_peaks_in_order():
    peaks = local_peaks(F, two_peaks(26e9, 38e9, 3.0, -2.0))
    print("peaks", [(round(f / GHZ, 2), round(v, 2)) for f, v in peaks])
    assert [round(f / GHZ, 2) for f, _ in peaks] == [26.0, 38.0]
    assert peaks[0][1] == pytest.approx(3.0)
    assert peaks[1][1] == pytest.approx(-2.0)


def test_picks_nearest_peak_either_way():
    response = two_peaks(26e9, 38e9, -2.0, 3.0)
    assert peak_near(F, response, 28e9)[0] == pytest.approx(26e9)
    assert peak_near(F, response, 41e9)[0] == pytest.approx(38e9)
    response = two_peaks(26e9, 38e9, 3.0, -2.0)
    assert peak_near(F, response, 41e9)[1] == pytest.approx(-2.0)


def test_flat_top_counts_once():
    f = np.arange(6) * GHZ
    assert local_peaks(f, [0.0, 1.0, 2.0, 2.0, 1.0, 0.0]) == [(2 * GHZ, 2.0)]


def test_monotonic_response_has_no_peak():
    assert local_peaks(F, np.linspace(0, 10, F.size)) == []
    assert peak_near(F, np.linspace(0, 10, F.size), 30e9) is None


@pytest.mark.parametrize("f, values", [
    ([1.0, 2.0], [0.0, 1.0]),
    ([1.0, 2.0, 3.0], [0.0, float("nan"), 1.0]),
    ([1.0, 3.0, 2.0], [0.0, 1.0, 0.0]),
    ([1.0, 2.0, 3.0], [0.0, 1.0]),
])
def test_rejects_garbled_input(f, values):
    with pytest.raises(MeasurementError):
        local_peaks(f, values)
