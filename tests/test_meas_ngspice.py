"""Tests of the wrdata reader."""

from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError
from meas.ngspice import read_wrdata

CASES = Path(__file__).parent / "cases" / "meas"


def test_real_vectors():
    vectors = read_wrdata(CASES / "tran_divider.txt")
    print(f"transient: {sorted(vectors)} with {vectors['time'].size} points")
    # Check names, types and values
    assert list(vectors) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert all(values.dtype == float for values in vectors.values())
    assert vectors["time"][0] == 0.0
    assert vectors["time"][-1] == pytest.approx(3e-9)
    np.testing.assert_allclose(vectors["v(b)"], vectors["v(a)"] / 2, atol=1e-8)
    np.testing.assert_allclose(vectors["i(v1)"], -vectors["v(a)"] / 2000, atol=1e-11)


def test_complex_vectors_and_scale_copy():
    vectors = read_wrdata(CASES / "ac_lowpass.txt")
    print(f"AC: {sorted(vectors)}")
    # Check the scale is real and its copy dropped
    assert list(vectors) == ["frequency", "a", "b", "v1#branch"]
    assert vectors["frequency"].dtype == float
    assert vectors["frequency"][0] == pytest.approx(1e6)
    # Check the complex low-pass answer
    expected = 1.0 / (1.0 + 2j * np.pi * vectors["frequency"] * 1e-9)
    assert vectors["b"].dtype == complex
    np.testing.assert_allclose(vectors["b"], expected, rtol=1e-7)
    np.testing.assert_allclose(vectors["a"], 1.0)


@pytest.mark.parametrize(
    "name, message",
    [
        ("absent.txt", "not found"),
        ("empty.txt", "empty"),
        ("no_header.txt", "wr_vecnames"),
        ("garbled.txt", "non-numeric"),
        ("missing_column.txt", "3 columns, header has 4"),
        ("nan.txt", "-nan"),
        ("duplicate_name.txt", "appears twice"),
        ("scale_mismatch.txt", "wr_singlescale"),
    ],
)
def test_broken_file_raises(name, message):
    print(f"reading {name}")
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / name)


def test_header_without_rows_raises(tmp_path):
    path = tmp_path / "header_only.txt"
    path.write_text(" time            v(a)           \n")
    with pytest.raises(MeasurementError, match="no data rows"):
        read_wrdata(path)


def test_infinity_raises(tmp_path):
    path = tmp_path / "infinity.txt"
    path.write_text(" time v(a)\n 0.0 1.0\n 1e-12 inf\n")
    with pytest.raises(MeasurementError, match="inf"):
        read_wrdata(path)
