"""Tests of the model's parameter extraction."""

import numpy as np
import pytest

from meas.checks import MeasurementError
from meas.model import (
    admittance,
    bit_steps,
    commutation,
    conductance_capacitance,
    endpoints,
    first_half_phases,
    mirror_phases,
    phase_mean,
)


def test_admittance_of_a_resistor_and_capacitor():
    # 50 ohm, then 100 fF at 10 GHz
    z_cap = 1 / (1j * 2 * np.pi * 10e9 * 100e-15)
    y = admittance([50.0, z_cap])
    g, c = conductance_capacitance(y, [10e9, 10e9])
    assert g[0] == pytest.approx(20.0)
    assert c[1] == pytest.approx(100.0)
    assert g[1] == pytest.approx(0.0, abs=1e-12)


def test_admittance_refuses_zero_and_nan():
    with pytest.raises(MeasurementError):
        admittance([50.0, 0.0])
    with pytest.raises(MeasurementError):
        admittance([np.nan])
    with pytest.raises(MeasurementError):
        admittance([])


def test_capacitance_keeps_its_sign():
    # an inductive port reads as negative capacitance
    y = admittance([1j * 2 * np.pi * 10e9 * 1e-9])
    _, c = conductance_capacitance(y, [10e9])
    assert c[0] < 0


def test_bit_steps_of_a_binary_bank():
    # base 50 fF, bits 10, 20, 40 and 80 fF
    base = np.array([1e-3 + 1j * 50e-3])
    by_code = {code: base + 1j * 10e-3 * code for code in (0, 1, 2, 4, 8, 15)}
    found, steps, error = bit_steps(by_code)
    assert found[0] == pytest.approx(base[0])
    assert [s[0].imag for s in steps] == pytest.approx([10e-3, 20e-3, 40e-3, 80e-3])
    assert error == pytest.approx(0.0, abs=1e-12)


def test_bit_steps_report_a_bank_that_does_not_add():
    by_code = {code: np.array([1j * (1.0 + code)]) for code in (0, 1, 2, 4, 8)}
    by_code[15] = np.array([1j * 32.0])
    _, _, error = bit_steps(by_code)
    assert error == pytest.approx(0.5)


def test_bit_steps_refuse_a_missing_code():
    with pytest.raises(MeasurementError):
        bit_steps({0: np.array([1.0]), 1: np.array([2.0])})


def test_commutation_of_a_hard_switch():
    # sign(cos) switching of 10 mS gives 2/pi of it
    phase = 2 * np.pi * np.arange(64) / 64
    transfer = 10e-3 * np.sign(np.cos(phase + 1e-9))
    assert commutation(transfer) == pytest.approx(2 / np.pi * 10e-3, rel=2e-3)


def test_commutation_of_a_sine_switch_and_its_sign():
    # a transfer of g cos(phase) gives g/2, whatever its sign
    phase = 2 * np.pi * np.arange(16) / 16
    assert commutation(4.0 * np.cos(phase)) == pytest.approx(2.0)
    assert commutation(-4.0 * np.cos(phase)) == pytest.approx(2.0)
    # a constant transfer does not convert
    assert commutation(np.full(16, 3.0)) == pytest.approx(0.0, abs=1e-12)


def test_commutation_refuses_too_few_or_garbled_phases():
    with pytest.raises(MeasurementError):
        commutation([1.0, -1.0])
    with pytest.raises(MeasurementError):
        commutation([1.0, np.nan, -1.0, 0.0])


def test_mirrored_half_period_gives_the_whole_commutation():
    # a soft switch g (1 + cos(phase)) / 2 converts g/4; run on half a period
    count = 16
    half = first_half_phases(count)
    assert half == list(range(9))
    g = 8e-3
    transfer = [g * (1 + np.cos(2 * np.pi * k / count)) / 2 for k in half]
    whole = mirror_phases(transfer, count)
    print(f"mirrored transfers: {whole}")
    assert len(whole) == count
    assert commutation(whole) == pytest.approx(g / 4, rel=1e-12)
    # Check that phase N - k repeats phase k, in both orders of unequal values
    assert mirror_phases([1.0, 2.0, 3.0], 4) == [1.0, 2.0, 3.0, 2.0]
    assert mirror_phases([3.0, 2.0, 1.0], 4) == [3.0, 2.0, 1.0, 2.0]
    # Check that complex transfers pass unchanged
    assert mirror_phases([1j, 2.0, -1j], 4) == [1j, 2.0, -1j, 2.0]


@pytest.mark.parametrize(
    "values, count, message",
    [
        ([1.0, 2.0, 3.0], 2, "too few"),
        ([1.0, 2.0, 3.0, 4.0], 7, "odd"),
        ([1.0, 2.0, 3.0, 4.0], 5, "odd"),
        ([1.0, 2.0], 4, "2 values for 4 phases"),
        ([1.0, 2.0, 3.0, 4.0], 4, "4 values for 4 phases"),
    ],
)
def test_mirror_phases_refuses_a_wrong_count(values, count, message):
    print(f"{len(values)} values for {count} phases")
    with pytest.raises(MeasurementError, match=message):
        mirror_phases(values, count)


def test_phase_mean_weights_phases_equally():
    assert phase_mean([1.0, 2.0, 3.0, 6.0]) == pytest.approx(3.0)
    with pytest.raises(MeasurementError):
        phase_mean([1.0, 2.0])


def test_endpoints_pick_both_edges_in_order():
    f = np.array([24.25e9, 26.875e9, 29.5e9])
    v = np.array([1.0, 2.0, 3.0])
    assert endpoints(f, v, 24.25e9, 29.5e9) == [1.0, 3.0]
    assert endpoints(f, v, 29.5e9, 24.25e9) == [3.0, 1.0]
    with pytest.raises(MeasurementError):
        endpoints(f, v, 24.25e9, 30e9)


def test_transient_conversion_of_known_tones():
    # 10 mV at 41 GHz and 50 uA at 8 GHz: 5 mS; drive 1 mA sin against a
    # voltage in phase with it gives 100 mS, real
    from meas.model import transient_conversion

    t = np.linspace(0, 4e-9, 16001)
    v = 10e-3 * np.sin(2 * np.pi * 41e9 * t)
    i = 50e-6 * np.cos(2 * np.pi * 8e9 * t + 0.3)
    conversion, y = transient_conversion(t, v, i, 1e-3, 41e9, 8e9, 0.5e9, 2)
    assert conversion == pytest.approx(5e-3, rel=1e-3)
    assert y.real == pytest.approx(0.1, rel=1e-3)
    assert y.imag == pytest.approx(0.0, abs=1e-4)
    # a voltage that lags the drive current by 90 degrees reads as a capacitance
    v_lag = 10e-3 * np.sin(2 * np.pi * 41e9 * t - np.pi / 2)
    _, y_lag = transient_conversion(t, v_lag, i, 1e-3, 41e9, 8e9, 0.5e9, 2)
    assert y_lag.imag == pytest.approx(0.1, rel=1e-3)


def test_transient_conversion_refuses_an_empty_run():
    from meas.model import transient_conversion

    t = np.linspace(0, 4e-9, 16001)
    with pytest.raises(MeasurementError):
        transient_conversion(t, 0 * t, 0 * t + 1e-6, 1e-3, 41e9, 8e9, 0.5e9, 2)
