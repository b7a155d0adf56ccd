"""Tests of the tone phasor."""

from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError
from meas.ngspice import read_wrdata
from meas.tone import last_window, tone_phasor

CASES = Path(__file__).parent / "cases" / "meas"

GRID = 250e6


def uneven_time(stop, mean_step, seed=1):
    """Return a time base from 0 to stop with random steps around mean_step."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, int(stop / mean_step * 1.2)) * mean_step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    return np.append(t, stop)


def test_amplitude_and_phase_on_uneven_time():
    t = uneven_time(12e-9, 1e-12)
    # Switch from 0.9 V to 0.37 V at 3 ns; only the last 8 ns count
    amplitude = np.where(t < 3e-9, 0.9, 0.37)
    v = amplitude * np.cos(2 * np.pi * 8e9 * t + 0.6) + 0.2 * np.sin(2 * np.pi * 24e9 * t) + 0.1
    phasor = tone_phasor(t, v, 8e9, GRID, 2)
    print(f"8 GHz tone: {abs(phasor):.6f} V at {np.angle(phasor):.4f} rad")
    assert abs(phasor) == pytest.approx(0.37, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.6, abs=1e-3)
    # Check the other tone and an empty grid point
    other = tone_phasor(t, v, 24e9, GRID, 2)
    assert other == pytest.approx(-0.2j, abs=1e-3)
    assert abs(tone_phasor(t, v, 16e9, GRID, 2)) < 1e-3


def test_ngspice_record():
    vectors = read_wrdata(CASES / "tran_divider.txt")
    # A sine source is a cosine lagging by a quarter period
    phasor = tone_phasor(vectors["time"], vectors["v(b)"], 1e9, 1e9, 2)
    print(f"ngspice divider tone: {phasor:.5f} V")
    assert phasor == pytest.approx(-0.5j, abs=2e-3)


def test_last_window_ends():
    t = np.array([0.0, 1.0, 2.5, 4.0])
    v = np.array([0.0, 2.0, 5.0, 8.0])
    t_window, v_window = last_window(t, v, 1.0 / 3.0, 1)
    np.testing.assert_allclose(t_window, [1.0, 2.5, 4.0])
    np.testing.assert_allclose(v_window, [2.0, 5.0, 8.0])
    t_window, v_window = last_window(t, v, 0.5, 1)
    np.testing.assert_allclose(t_window, [2.0, 2.5, 4.0])
    np.testing.assert_allclose(v_window, [4.0, 5.0, 8.0])


def test_window_that_ends_inside_the_record():
    t = uneven_time(12e-9, 1e-12)
    # The tone halves at 5 ns; a window ending there sees the first amplitude
    amplitude = np.where(t < 5e-9, 0.8, 0.4)
    v = amplitude * np.cos(2 * np.pi * 8e9 * t + 0.3)
    early = tone_phasor(t, v, 8e9, 0.5e9, 1, end=5e-9)
    late = tone_phasor(t, v, 8e9, 0.5e9, 1)
    print(f"8 GHz tone: {abs(early):.5f} V before 5 ns, {abs(late):.5f} V at the end")
    assert abs(early) == pytest.approx(0.8, rel=1e-3)
    assert abs(late) == pytest.approx(0.4, rel=1e-3)
    t_window, v_window = last_window(np.array([0.0, 1.0, 2.5, 4.0]), np.array([0.0, 2.0, 5.0, 8.0]),
                                     0.5, 1, end=3.0)
    np.testing.assert_allclose(t_window, [1.0, 2.5, 3.0])
    np.testing.assert_allclose(v_window, [2.0, 5.0, 6.0])


@pytest.mark.parametrize("end, message", [(13e-9, "after the record"), (1e-9, "shorter than"),
                                          (-1.0, "positive")])
def test_window_end_outside_the_record_raises(end, message):
    t = np.linspace(0, 12e-9, 12001)
    with pytest.raises(MeasurementError, match=message):
        tone_phasor(t, np.sin(2 * np.pi * 8e9 * t), 8e9, 0.5e9, 1, end=end)


@pytest.mark.parametrize(
    "change, message",
    [
        ({"f": 8.1e9}, "whole multiple"),
        ({"f": 0.0}, "positive"),
        ({"periods": 200}, "shorter than the window"),
        ({"periods": 1.5}, "whole number"),
        ({"grid_hz": -GRID}, "positive"),
        ({"points_per_period": 3}, "at least 4"),
    ],
)
def test_bad_arguments_raise(change, message):
    t = np.linspace(0, 4e-9, 4001)
    arguments = {"t": t, "v": np.sin(2 * np.pi * 8e9 * t), "f": 8e9, "grid_hz": GRID, "periods": 1}
    arguments.update(change)
    print(f"tone_phasor with {change}")
    with pytest.raises(MeasurementError, match=message):
        tone_phasor(**arguments)


def test_bad_records_raise():
    t = np.linspace(0, 8e-9, 801)
    v = np.sin(2 * np.pi * 8e9 * t)
    with pytest.raises(MeasurementError, match="not increasing"):
        tone_phasor(t[::-1], v, 8e9, GRID, 1)
    with pytest.raises(MeasurementError, match="signal has 800"):
        tone_phasor(t, v[:-1], 8e9, GRID, 1)
    with pytest.raises(MeasurementError, match="NaN"):
        tone_phasor(t, np.where(t > 7e-9, np.nan, v), 8e9, GRID, 1)
