"""Tests of the noise contributions and their referral."""

from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError
from meas.noise import (
    BOLTZMANN,
    device_densities,
    group_densities,
    noise_factor,
    noise_transfer,
    phase_average,
    read_noise_raw,
    refer_to_current,
    thermal_ratio,
)

CASES = Path(__file__).parent / "cases" / "noise"
FOUR_KT_27C = 4 * BOLTZMANN * 300.15


def test_resistor_pair_known_answer():
    vectors = read_noise_raw(CASES / "resistor_pair.txt")
    print(f"resistor pair: {sorted(vectors)}")
    np.testing.assert_allclose(vectors["frequency"], [1e6, 2e6])
    for point in (0, 1):
        devices, total = device_densities(vectors, point)
        print(f"point {point}: {devices}, total {total:.6g}")
        # Check 4 k T of 1 kohm parallel to 3 kohm
        assert total == pytest.approx(FOUR_KT_27C * 750, rel=1e-5)
        assert thermal_ratio(total, 750, 27) == pytest.approx(1.0, rel=1e-5)
        assert thermal_ratio(total, 375, 27) == pytest.approx(2.0, rel=1e-5)
        # Check each resistor's share and the path of the one in a subcircuit
        assert sorted(devices) == ["r1", "xload.r2"]
        assert devices["r1"] == pytest.approx(0.75 * total, rel=1e-9)
        assert devices["xload.r2"] == pytest.approx(0.25 * total, rel=1e-9)


def test_kit_device_names_and_groups():
    devices, total = device_densities(read_noise_raw(CASES / "device_names.txt"))
    print(f"kit names: {devices}")
    # Check that generators, spaced and repeated, are dropped
    assert devices == pytest.approx(
        {
            "xdut.xcore.xgm.x9.nr1": 3e-19,
            "xdut.xcore.xbias.x0.nsg13_lv_pmos": 4e-20,
            "xdut.xcore.xquad.xq1.qnpn13g2": 5e-19,
            "rsource_p": 1.6e-19,
        }
    )
    assert total == pytest.approx(1e-18)
    groups = group_densities(
        devices,
        [
            ("source", ["rsource_p"]),
            ("gm", ["xdut.xcore.xgm", "xdut.xcore.xbias"]),
            ("quad", ["xdut.xcore.xquad"]),
        ],
    )
    assert groups == pytest.approx({"source": 1.6e-19, "gm": 3.4e-19, "quad": 5e-19, "others": 0.0})


def test_group_by_whole_instance_path():
    devices = {
        "xdut.xcore.xgm.xq1.qnpn13g2": 1.0,
        "xdut.xcore.xgm.x9.nr1": 2.0,
        "xdut.xcore.xgmx.r1": 4.0,
        "xdut.xifcoil.rpri_p": 8.0,
        "rload": 16.0,
    }
    groups = group_densities(devices, [("gm", ["xdut.xcore.xgm"]), ("ifres", ["xdut.xifcoil"])])
    print(f"groups: {groups}")
    # A path that only begins with the prefix's letters is not under it
    assert groups == {"gm": 3.0, "ifres": 8.0, "others": 20.0}
    rest = group_densities(devices, [("ifres", ["xdut.xifcoil"])], rest="rest")
    assert rest == {"ifres": 8.0, "rest": 23.0}


@pytest.mark.parametrize(
    "groups, message",
    [
        ([("gm", ["xdut.xcore.xgm"]), ("stage", ["xdut.xcore"])], "matches"),
        ([("gm", ["xdut.xcore.xgain"])], "no device under"),
        ([("others", ["xdut.xcore.xgm"])], "repeat or take"),
        ([("gm", ["xdut.xcore.xgm"]), ("gm", ["rload"])], "repeat or take"),
    ],
)
def test_bad_groups_raise(groups, message):
    devices = {"xdut.xcore.xgm.xq1.qnpn13g2": 1.0, "rload": 2.0}
    print(f"groups {groups}")
    with pytest.raises(MeasurementError, match=message):
        group_densities(devices, groups)


def test_phase_average_with_sinusoidal_weights():
    phase = 2 * np.pi * np.arange(16) / 16
    # Check equal weights on a known mean
    assert phase_average(np.cos(phase) ** 2) == pytest.approx(0.5)
    assert phase_average(np.cos(phase)) == pytest.approx(0.0, abs=1e-15)
    # Check that a weight leaning either way moves the mean that way
    lean_up = phase_average(np.cos(phase), 1 + np.cos(phase))
    lean_down = phase_average(np.cos(phase), 1 - np.cos(phase))
    print(f"weighted means: {lean_up:.6f}, {lean_down:.6f}")
    assert lean_up == pytest.approx(0.5)
    assert lean_down == pytest.approx(-0.5)
    assert phase_average([1.0, 3.0], [3.0, 1.0]) == pytest.approx(1.5)
    assert phase_average([3.0, 1.0], [3.0, 1.0]) == pytest.approx(2.5)


@pytest.mark.parametrize(
    "values, weights, message",
    [
        ([], None, "empty"),
        ([1.0, float("nan")], None, "NaN"),
        ([1.0, 2.0], [1.0], "2 phase values but 1 weights"),
        ([1.0, 2.0], [1.0, -1.0], "negative"),
        ([1.0, 2.0], [0.0, 0.0], "sum to zero"),
        ([1.0 + 1j, 2.0], None, "real"),
    ],
)
def test_bad_phase_average_raises(values, weights, message):
    print(f"phase values {values}, weights {weights}")
    with pytest.raises(MeasurementError, match=message):
        phase_average(values, weights)


def test_refer_to_current_and_noise_factor():
    # Check the square law and the magnitude of a complex transimpedance
    assert refer_to_current(1e-18, 100.0) == pytest.approx(1e-22)
    assert refer_to_current(1e-18, 60.0 + 80.0j) == pytest.approx(1e-22)
    assert refer_to_current(1e-18, -50.0) == pytest.approx(4e-22)
    # Check source plus added over source
    assert noise_factor(1e-19, [1e-19, 2e-19]) == pytest.approx(4.0)
    assert noise_factor(2e-19, [1e-19]) == pytest.approx(1.5)
    assert noise_factor(1e-19, [2e-19]) == pytest.approx(3.0)


@pytest.mark.parametrize(
    "call, message",
    [
        (lambda: refer_to_current(1e-18, 0.0), "transimpedance"),
        (lambda: refer_to_current(-1e-18, 100.0), "not negative"),
        (lambda: refer_to_current(float("nan"), 100.0), "not negative"),
        (lambda: noise_factor(0.0, [1e-19]), "source noise"),
        (lambda: noise_factor(1e-19, [-1e-19]), "not negative"),
        (lambda: thermal_ratio(1e-17, 0.0, 27), "resistance"),
        (lambda: thermal_ratio(1e-17, 750, -300), "absolute temperature"),
    ],
)
def test_bad_referral_raises(call, message):
    with pytest.raises(MeasurementError, match=message):
        call()


@pytest.mark.parametrize(
    "name, message",
    [
        ("absent.txt", "not found"),
        ("garbled.txt", "non-numeric value 'nine'"),
        ("truncated.txt", "values, header asks for 2 points"),
        ("ac_plot.txt", "not the noise spectral densities"),
    ],
)
def test_broken_file_raises(name, message):
    print(f"reading {name}")
    with pytest.raises(MeasurementError, match=message):
        read_noise_raw(CASES / name)


def test_missing_device_fails_the_sum():
    vectors = read_noise_raw(CASES / "missing_device.txt")
    print(f"without r1: {sorted(vectors)}")
    with pytest.raises(MeasurementError, match="missing or garbled"):
        device_densities(vectors)


@pytest.mark.parametrize(
    "vectors, message",
    [
        ({"onoise_r1": np.array([1.0])}, "no onoise_spectrum"),
        ({"onoise_spectrum": np.array([1.0])}, "no device contributions"),
        (
            {"onoise_r1": np.array([2.0]), "onoise_r2": np.array([-1.0]),
             "onoise_spectrum": np.array([1.0])},
            "negative",
        ),
        ({"onoise_r1": np.array([1.0]), "onoise_spectrum": np.array([0.0])}, "not positive"),
        ({"onoise_r1": np.array([np.nan]), "onoise_spectrum": np.array([1.0])}, "NaN"),
        ({"onoise_r1": np.array([1.0]), "onoise_spectrum": np.array([1.0])}, None),
    ],
)
def test_bad_densities_raise(vectors, message):
    print(f"vectors {vectors}")
    if message is None:
        # Check that the good case passes and a point out of range fails
        assert device_densities(vectors) == ({"r1": 1.0}, 1.0)
        with pytest.raises(MeasurementError, match="no point 1"):
            device_densities(vectors, point=1)
        return
    with pytest.raises(MeasurementError, match=message):
        device_densities(vectors)


def test_noise_transfer_of_the_resistor_pair():
    vectors = read_noise_raw(CASES / "resistor_pair.txt")
    # Check 1 A into 1 kohm parallel to 3 kohm at both points
    for point in (0, 1):
        transfer = noise_transfer(vectors, point)
        print(f"point {point}: transfer {transfer:.6g} ohm")
        assert transfer == pytest.approx(750.0, rel=1e-5)


@pytest.mark.parametrize(
    "vectors, message",
    [
        ({"onoise_spectrum": np.array([4.0])}, "no inoise_spectrum"),
        ({"inoise_spectrum": np.array([1.0])}, "no onoise_spectrum"),
        ({"onoise_spectrum": np.array([4.0]), "inoise_spectrum": np.array([0.0])}, "not positive"),
        ({"onoise_spectrum": np.array([-4.0]), "inoise_spectrum": np.array([1.0])}, "not positive"),
        ({"onoise_spectrum": np.array([4.0]), "inoise_spectrum": np.array([np.nan])}, "NaN"),
        ({"onoise_spectrum": np.array([4.0]), "inoise_spectrum": np.array([1.0])}, None),
    ],
)
def test_bad_noise_transfer_raises(vectors, message):
    print(f"vectors {vectors}")
    if message is None:
        # Check output over input, not the reverse, and a point out of range
        assert noise_transfer(vectors) == pytest.approx(2.0)
        with pytest.raises(MeasurementError, match="no point 1"):
            noise_transfer(vectors, point=1)
        return
    with pytest.raises(MeasurementError, match=message):
        noise_transfer(vectors)
