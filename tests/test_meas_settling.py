"""Tests of the settling time."""

import numpy as np
import pytest

from meas import MeasurementError
from meas.settling import Excursion, Settling, extreme_windows, settling_time, slowest, window_means

NS = 1e-9
T = np.linspace(0, 300 * NS, 30001)


def exponential(tau, final=2e-3, t_step=20 * NS):
    # Rise from zero with one time constant
    x = final * (1 - np.exp(-(T - t_step) / tau))
    return np.where(T < t_step, 0.0, x)


def test_single_pole_settles_in_four_time_constants():
    result = settling_time(T, exponential(10 * NS), 20 * NS)
    print(f"settled after {result.time / NS:.3f} ns to {result.final * 1e3:.4f} mA")
    # 2 % of final after ln(50) time constants
    assert result.time == pytest.approx(10 * NS * np.log(50), rel=2e-3)
    assert result.final == pytest.approx(2e-3, rel=1e-6)


def test_negative_current_settles_alike():
    result = settling_time(T, -exponential(10 * NS), 20 * NS)
    assert result.time == pytest.approx(10 * NS * np.log(50), rel=2e-3)
    assert result.final == pytest.approx(-2e-3, rel=1e-6)


def test_overshoot_counts_its_last_excursion():
    # Ring down: the last excursion beyond 2 % decides
    x = 1e-3 * (1 + 0.5 * np.exp(-(T - 20 * NS) / (20 * NS)) * np.cos(2 * np.pi * (T - 20 * NS) / (40 * NS)))
    x = np.where(T < 20 * NS, 0.0, x)
    result = settling_time(T, x, 20 * NS)
    outside = np.abs(x - 1e-3) > 0.02e-3
    last = T[np.nonzero(outside)[0][-1] + 1] - 20 * NS
    assert result.time == pytest.approx(last)
    assert result.time > 10 * NS * np.log(50)


def test_slowest_either_order():
    fast = Settling(30 * NS, 1.0)
    slow = Settling(90 * NS, 1.0)
    assert slowest({"gm": fast, "tail": slow}) == ("tail", slow)
    assert slowest({"tail": fast, "gm": slow}) == ("gm", slow)


def test_unsettled_record_fails():
    with pytest.raises(MeasurementError):
        settling_time(T, exponential(300 * NS), 20 * NS)


@pytest.mark.parametrize("x, step", [
    (np.zeros(T.size), 20 * NS),
    (exponential(10 * NS)[:-1], 20 * NS),
    (exponential(10 * NS), 295 * NS),
])
def test_garbled_input_fails(x, step):
    with pytest.raises(MeasurementError):
        settling_time(T, x, step)


def test_empty_set_fails():
    with pytest.raises(MeasurementError):
        slowest({})


def test_window_means_of_a_ramp_and_a_step():
    # A ramp's window mean is its value at the window's centre
    t = np.linspace(0, 10 * NS, 2001)
    starts, means = window_means(t, 3e-3 + 1e5 * t, 0.0, 1 * NS)
    print(f"ramp: {len(means)} windows, first {means[0] * 1e3:.6f} mA")
    np.testing.assert_allclose(starts, np.arange(10) * NS, atol=1e-21)
    np.testing.assert_allclose(means, 3e-3 + 1e5 * (starts + 0.5 * NS), rtol=1e-12)
    # A step at 2.25 ns splits its window a quarter to three quarters
    x = np.where(t < 2.25 * NS, 1.0, 2.0)
    starts, means = window_means(t, x, 0.0, 1 * NS)
    assert means[1] == pytest.approx(1.0)
    assert means[2] == pytest.approx(1.75, abs=3e-3)
    assert means[3] == pytest.approx(2.0)


def test_window_means_drop_a_part_window():
    t = np.linspace(0, 10.5 * NS, 2101)
    starts, means = window_means(t, np.ones(t.size), 0.5 * NS, 2 * NS)
    np.testing.assert_allclose(starts, [0.5 * NS, 2.5 * NS, 4.5 * NS, 6.5 * NS, 8.5 * NS])
    np.testing.assert_allclose(means, 1.0)


def test_extreme_windows_either_order():
    starts = np.arange(6) * NS
    means = np.array([1.15, 1.02, 0.99, 0.98, 1.001, 1.0])
    high, low = extreme_windows(starts, means, 1.0)
    print(f"highest {high.fraction:+.3%} at {high.start / NS:.0f} ns, lowest {low.fraction:+.3%}")
    assert high == Excursion(0.0, pytest.approx(0.15))
    assert low == Excursion(3 * NS, pytest.approx(-0.02))
    # Reversed in time, the same windows are picked
    high, low = extreme_windows(starts, means[::-1], 1.0)
    assert high == Excursion(5 * NS, pytest.approx(0.15))
    assert low == Excursion(2 * NS, pytest.approx(-0.02))
    # A negative current overshoots towards larger magnitude
    high, low = extreme_windows(starts, -means, -1.0)
    assert high.start == 0.0 and high.fraction == pytest.approx(0.15)


@pytest.mark.parametrize("t, x, start, width", [
    (np.linspace(0, 10 * NS, 101), np.ones(100), 0.0, NS),
    (np.linspace(0, 10 * NS, 101)[::-1], np.ones(101), 0.0, NS),
    (np.linspace(0, 10 * NS, 101), np.ones(101), 11 * NS, NS),
    (np.linspace(0, 10 * NS, 101), np.ones(101), 0.0, 20 * NS),
    (np.linspace(0, 10 * NS, 101), np.ones(101), 0.0, -NS),
    (np.linspace(0, 10 * NS, 11), np.ones(11), 0.0, NS),
    (np.linspace(0, 10 * NS, 101), np.where(np.arange(101) == 50, np.nan, 1.0), 0.0, NS),
])
def test_window_means_garbled_input_fails(t, x, start, width):
    with pytest.raises(MeasurementError):
        window_means(t, x, start, width)


@pytest.mark.parametrize("starts, means, final", [
    (np.arange(3) * NS, np.ones(3), 0.0),
    (np.arange(3) * NS, np.ones(2), 1.0),
    (np.zeros(3), np.ones(3), 1.0),
    (np.arange(3) * NS, np.ones(3), float("nan")),
])
def test_extreme_windows_garbled_input_fails(starts, means, final):
    with pytest.raises(MeasurementError):
        extreme_windows(starts, means, final)
