"""Tests of the settling time."""

import numpy as np
import pytest

from meas import MeasurementError
from meas.settling import Settling, settling_time, slowest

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
