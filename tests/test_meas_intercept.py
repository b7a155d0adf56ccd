"""Tests of the output third-order intercept."""

import numpy as np
import pytest

from meas import MeasurementError
from meas.intercept import (
    ToneLevels,
    floor_margin_db,
    level_slope,
    oip3_dbm,
    power_dbm,
    two_tone_levels_dbm,
    two_tone_oip3_dbm,
)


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


def uneven_record(stop=10e-9, step=1e-12, seed=5):
    """Return a time base from 0 to stop with random steps around step."""
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5, 1.5, int(stop / step) * 2) * step)))
    return np.append(t[t < stop], stop)


def two_tones(t, amplitude):
    """Return two tones of one peak amplitude at 8.0 and 8.1 GHz."""
    return amplitude * (np.cos(2 * np.pi * 8.0e9 * t) + np.cos(2 * np.pi * 8.1e9 * t + 0.5))


def test_levels_known_answer():
    t = uneven_record()
    # Tones of 0.1 and 0.05 V, products of 1 and 2 mV: -10, -16.02, -50 and -43.98 dBm
    v = (
        0.1 * np.cos(2 * np.pi * 8.0e9 * t)
        + 0.05 * np.cos(2 * np.pi * 8.1e9 * t + 1.0)
        + 0.001 * np.cos(2 * np.pi * 7.9e9 * t - 2.0)
        + 0.002 * np.cos(2 * np.pi * 8.2e9 * t + 0.3)
    )
    levels = two_tone_levels_dbm(t, v, 8.0e9, 8.1e9, 100e6, 1)
    print(f"levels: {levels}")
    assert levels.tone_lower_dbm == pytest.approx(-10.0, abs=0.01)
    assert levels.tone_upper_dbm == pytest.approx(-16.0206, abs=0.01)
    assert levels.product_lower_dbm == pytest.approx(-50.0, abs=0.01)
    assert levels.product_upper_dbm == pytest.approx(-43.9794, abs=0.01)
    # Agree with the intercept from the same bins
    intercept = two_tone_oip3_dbm(t, v, 8.0e9, 8.1e9, 100e6, 1)
    lower = levels.tone_lower_dbm + (levels.tone_lower_dbm - levels.product_lower_dbm) / 2
    assert intercept.lower_dbm == pytest.approx(lower, abs=1e-9)


def test_cubic_products_rise_three_to_one():
    # Random steps of 1 ps read the lowest products 0.03 dB off by interpolation; 0.25 ps, 0.002 dB
    t = uneven_record(step=0.25e-12)
    inputs_dbm = np.array([-36.0, -30.0, -24.0])
    rows = []
    for level in inputs_dbm:
        amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
        # Bend the two tones with a cubic: each product is 3/4 of the cube's coefficient times A^3
        x = two_tones(t, amplitude)
        levels = two_tone_levels_dbm(t, x - 20.0 * x**3, 8.0e9, 8.1e9, 100e6, 1)
        print(f"{level:+.0f} dBm a tone: {levels}")
        assert levels.product_lower_dbm == pytest.approx(power_dbm(15.0 * amplitude**3), abs=0.02)
        assert levels.product_upper_dbm == pytest.approx(power_dbm(15.0 * amplitude**3), abs=0.02)
        rows.append(levels)
    slopes = {
        name: level_slope(inputs_dbm, [getattr(row, name) for row in rows])
        for name in ("tone_lower_dbm", "tone_upper_dbm", "product_lower_dbm", "product_upper_dbm")
    }
    print(f"slopes: {slopes}")
    assert slopes["product_lower_dbm"] == pytest.approx(3.0, abs=0.01)
    assert slopes["product_upper_dbm"] == pytest.approx(3.0, abs=0.01)
    # The tones compress by 0.16 dB at the top level
    assert slopes["tone_lower_dbm"] == pytest.approx(1.0, abs=0.02)
    assert slopes["tone_upper_dbm"] == pytest.approx(1.0, abs=0.02)


def test_slope_known_answers():
    assert level_slope([-36, -30, -24], [-100, -82, -64]) == pytest.approx(3.0)
    # The least-squares line through 1, 2 and 4 rises 1.5 a step
    assert level_slope([0, 1, 2], [1, 2, 4]) == pytest.approx(1.5)
    assert level_slope([2, 1, 0], [1, 2, 4]) == pytest.approx(-1.5)


@pytest.mark.parametrize(
    "inputs, outputs, match",
    [
        ([-36, -30], [-100, -82, -64], "points"),
        ([-36, -30, float("nan")], [-100, -82, -64], "NaN"),
        ([-30], [-82], "two distinct"),
        ([-30, -30], [-82, -80], "two distinct"),
        (["garbled", -30], [-82, -80], "not numeric|not an array"),
    ],
)
def test_slope_bad_input_raises(inputs, outputs, match):
    print(f"slope of {outputs} against {inputs}")
    with pytest.raises(MeasurementError, match=match):
        level_slope(inputs, outputs)


@pytest.mark.parametrize(
    "products, floor, margin",
    [
        # Margins of 20 and 60 dB; pairing the bins crosswise would give 50 and 30
        ((-100.0, -90.0), (-120.0, -150.0), 20.0),
        ((-90.0, -100.0), (-150.0, -120.0), 20.0),
    ],
)
def test_floor_margin_takes_the_lesser(products, floor, margin):
    levels = ToneLevels(-30.0, -30.0, *products)
    off = ToneLevels(-160.0, -160.0, *floor)
    print(f"products {products}, floor {floor}: {floor_margin_db(levels, off)} dB")
    assert floor_margin_db(levels, off) == pytest.approx(margin)


def test_floor_margin_not_finite_raises():
    with pytest.raises(MeasurementError, match="not finite"):
        floor_margin_db(ToneLevels(-30, -30, -100, float("nan")), ToneLevels(-160, -160, -150, -150))


@pytest.mark.parametrize("phase", [0.0, 2.36, 5.50])
def test_products_under_tones_on_a_simulator_step(phase):
    # Sample at 2 pi f h = 0.13 of 28 GHz, as the bench does, and end on a short step
    step = 0.13 / (2 * np.pi * 28e9)
    t = np.append(np.arange(0, 20e-9, step), 20e-9)
    tone, product = 0.0108, 0.0108 * 10 ** (-64 / 20)
    v = (
        tone * np.cos(2 * np.pi * 8.0e9 * t + phase)
        + tone * np.cos(2 * np.pi * 8.1e9 * t + 1.1)
        + product * np.cos(2 * np.pi * 7.9e9 * t)
        + product * np.cos(2 * np.pi * 8.2e9 * t + 2.0)
    )
    # A resampling at the record's own spacing read these products up to 0.5 dB off
    levels = two_tone_levels_dbm(t, v, 8.0e9, 8.1e9, 100e6, 1)
    print(f"tone phase {phase}: {levels}")
    assert levels.product_lower_dbm == pytest.approx(power_dbm(product), abs=0.01)
    assert levels.product_upper_dbm == pytest.approx(power_dbm(product), abs=0.01)


def test_levels_bad_record_raises():
    t = uneven_record()
    v = two_tones(t, 0.01)
    with pytest.raises(MeasurementError, match="shorter"):
        two_tone_levels_dbm(t[t < 5e-9], v[t < 5e-9], 8.0e9, 8.1e9, 100e6, 1)
    with pytest.raises(MeasurementError, match="not increasing"):
        two_tone_levels_dbm(t[::-1], v, 8.0e9, 8.1e9, 100e6, 1)
    with pytest.raises(MeasurementError, match="f1 < f2"):
        two_tone_levels_dbm(t, v, 8.1e9, 8.0e9, 100e6, 1)
    with pytest.raises(MeasurementError, match="grid"):
        two_tone_levels_dbm(t, v, 8.0e9, 8.15e9, 100e6, 1)
    # A record that holds nothing has no level in any bin
    with pytest.raises(MeasurementError, match="tone f1"):
        two_tone_levels_dbm(t, np.zeros(t.size), 8.0e9, 8.1e9, 100e6, 1)
