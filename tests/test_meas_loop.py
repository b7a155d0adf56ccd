"""Tests of the loop gain and phase margin."""

from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError
from meas.loop import loop_margin, read_tian_runs, tian_loop_gain

CASES = Path(__file__).parent / "cases" / "loop"

GAIN = 1000.0
FIRST_POLE_HZ = 1e6
SECOND_POLE_HZ = 1e9
OUTPUT_OHMS = 1e3

# Sweep as the bench does: 1 kHz to 20 GHz, 20 points a decade
FREQUENCY = np.logspace(3, np.log10(2e10), 147)


def tian_runs(frequency, gain, output_impedance, load_impedance):
    """Return (Vx1, Ix1, Vx2, Ix2) of a broken loop, solved node by node.

    The driver is -gain times v(r) behind output_impedance at l; the load is
    load_impedance from r to ground. The series source runs from l to r and
    the shunt current flows into r, as in benches/tail_loop.sp.
    """
    size = len(frequency)
    gain = np.broadcast_to(gain, (size,)).astype(complex)
    zo = np.broadcast_to(output_impedance, (size,)).astype(complex)
    zl = np.broadcast_to(load_impedance, (size,)).astype(complex)
    results = []
    for series in (1.0, 0.0):
        # Unknowns v(r), v(l), Ix
        matrix = np.zeros((size, 3, 3), dtype=complex)
        right = np.zeros((size, 3), dtype=complex)
        matrix[:, 0, 0], matrix[:, 0, 1], right[:, 0] = 1, -1, series
        matrix[:, 1, 0], matrix[:, 1, 2], right[:, 1] = 1 / zl, 1, 1 - series
        matrix[:, 2, 0], matrix[:, 2, 1], matrix[:, 2, 2] = -gain / zo, -1 / zo, 1
        solution = np.linalg.solve(matrix, right[..., None])[..., 0]
        results += [solution[:, 0], solution[:, 2]]
    return tuple(results)


def two_pole(frequency):
    """Return the driver's gain and the load for T = A0 / ((1 + s/p1)(1 + s/p2))."""
    s = 2j * np.pi * frequency
    driver = GAIN / (1 + s / (2 * np.pi * FIRST_POLE_HZ))
    # The output resistance and the load capacitance make the second pole
    load = 1 / (s / (2 * np.pi * SECOND_POLE_HZ * OUTPUT_OHMS))
    return driver, load


def expected_two_pole():
    """Return the crossover in Hz and the phase margin in degrees, in closed form."""
    # (1 + w^2/p1^2)(1 + w^2/p2^2) = A0^2, a quadratic in w^2
    p1, p2 = FIRST_POLE_HZ, SECOND_POLE_HZ
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - GAIN**2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossover / p1) + np.arctan(crossover / p2))
    return crossover, margin


def test_two_pole_loop_through_driver_and_load():
    driver, load = two_pole(FREQUENCY)
    runs = tian_runs(FREQUENCY, driver, OUTPUT_OHMS, load)
    loop_gain = tian_loop_gain(*runs)
    # Tian's formula returns A Zl / (Zl + Zo)
    np.testing.assert_allclose(loop_gain, driver * load / (load + OUTPUT_OHMS), rtol=1e-9)
    assert_two_pole("two-pole loop", loop_margin(FREQUENCY, loop_gain))


def test_ngspice_two_pole_loop():
    frequency, loop_gain = read_tian_runs(CASES / "two_pole_series.txt", CASES / "two_pole_shunt.txt")
    assert_two_pole("ngspice two-pole loop", loop_margin(frequency, loop_gain))


def assert_two_pole(label, result):
    """Check a measured margin against the two-pole loop's known answer."""
    crossover, margin = expected_two_pole()
    print(f"{label}: margin {result.phase_margin_deg:.3f} deg against {margin:.3f}, "
          f"crossover {result.crossover_hz / 1e6:.2f} MHz against {crossover / 1e6:.2f}, "
          f"{result.loop_gain_lf_db:.3f} dB")
    assert result.phase_margin_deg == pytest.approx(margin, abs=0.05)
    assert result.crossover_hz == pytest.approx(crossover, rel=1e-3)
    assert result.loop_gain_lf_db == pytest.approx(60.0, abs=0.01)
    assert len(result.crossings) == 1


def test_loop_that_never_crosses_fails():
    # Still about 9 dB above 0 at 20 GHz
    driver = GAIN / (1 + 1j * FREQUENCY / 6.3e7)
    loop_gain = tian_loop_gain(*tian_runs(FREQUENCY, driver, 100.0, 1e3))
    print(f"gain at 20 GHz {20 * np.log10(abs(loop_gain[-1])):.1f} dB")
    with pytest.raises(MeasurementError, match="never crosses 0 dB"):
        loop_margin(FREQUENCY, loop_gain)


def test_loop_through_the_wrong_net_fails():
    # A break outside the loop: 30 dB under unity, never near 0 dB
    loop_gain = tian_loop_gain(*tian_runs(FREQUENCY, 0.0316 / (1 + FREQUENCY / 1e6), 100.0, 1e3))
    with pytest.raises(MeasurementError, match="under 20 dB"):
        loop_margin(FREQUENCY, loop_gain)


def test_low_loop_gain_fails():
    # 14 dB at low frequency, with a clean crossing
    driver = 5.5 / (1 + 1j * FREQUENCY / 1e6)
    loop_gain = tian_loop_gain(*tian_runs(FREQUENCY, driver, 100.0, 1e3))
    with pytest.raises(MeasurementError, match="under 20 dB"):
        loop_margin(FREQUENCY, loop_gain)




def test_positive_feedback_fails():
    driver, load = two_pole(FREQUENCY)
    loop_gain = tian_loop_gain(*tian_runs(FREQUENCY, -driver, OUTPUT_OHMS, load))
    with pytest.raises(MeasurementError, match="not near 0"):
        loop_margin(FREQUENCY, loop_gain)


@pytest.mark.parametrize("slip", ["current negated", "voltage negated", "runs swapped"])
def test_sign_slips_cannot_pass(slip):
    driver, load = two_pole(FREQUENCY)
    voltage_1, current_1, voltage_2, current_2 = tian_runs(FREQUENCY, driver, OUTPUT_OHMS, load)
    runs = {
        "current negated": (voltage_1, -current_1, voltage_2, -current_2),
        "voltage negated": (-voltage_1, current_1, -voltage_2, current_2),
        "runs swapped": (voltage_2, current_2, voltage_1, current_1),
    }[slip]
    print(f"{slip}: low-frequency phase {np.degrees(np.angle(tian_loop_gain(*runs)[0])):.1f} deg")
    with pytest.raises(MeasurementError, match="not near 0"):
        loop_margin(FREQUENCY, tian_loop_gain(*runs))


def three_crossings(phase_nodes):
    """Return (frequency, T) crossing 0 dB down at 100 MHz, up at 316 MHz, down at 1 GHz.

    The gain and the phase are linear in log frequency between their nodes,
    so the crossings and their margins are exact.
    """
    decade = np.log10(FREQUENCY) + 0.013
    gain_db = np.interp(decade, [3, 8.25, 8.75, 10.3], [50, -2.5, 2.5, -13])
    phase = np.interp(decade, [3, 7.5, 9.5], phase_nodes)
    return 10**decade, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phase_nodes, margins, worst_hz", [
    # Phase falls: 75, 65 and 55 degrees, worst at the last crossing
    ([-1, -95, -135], [75, 65, 55], 1e9),
    # Phase rises: 65, 75 and 85 degrees, worst at the first crossing
    ([-1, -125, -85], [65, 75, 85], 1e8),
])
def test_worst_of_several_crossings(phase_nodes, margins, worst_hz):
    frequency, loop_gain = three_crossings(phase_nodes)
    result = loop_margin(frequency, loop_gain)
    for crossing in result.crossings:
        print(f"0 dB at {crossing.frequency / 1e6:.1f} MHz, margin {crossing.phase_margin_deg:.3f} deg")
    np.testing.assert_allclose([c.frequency for c in result.crossings], [1e8, 10**8.5, 1e9], rtol=1e-9)
    np.testing.assert_allclose([c.phase_margin_deg for c in result.crossings], margins, atol=1e-9)
    assert result.phase_margin_deg == pytest.approx(min(margins))
    assert result.crossover_hz == pytest.approx(worst_hz)


def test_sweep_that_ends_above_0_db_fails():
    # Cut after the rising crossing at 316 MHz
    frequency, loop_gain = three_crossings([-1, -95, -135])
    kept = frequency < 5e8
    with pytest.raises(MeasurementError, match="ends before"):
        loop_margin(frequency[kept], loop_gain[kept])


def test_missing_garbled_and_mismatched_files_fail():
    series = CASES / "two_pole_series.txt"
    with pytest.raises(MeasurementError, match="file not found"):
        read_tian_runs(series, CASES / "absent_shunt.txt")
    with pytest.raises(MeasurementError, match="non-numeric"):
        read_tian_runs(series, CASES / "garbled_shunt.txt")
    with pytest.raises(MeasurementError, match="missing loop_current"):
        read_tian_runs(CASES / "no_current_series.txt", CASES / "two_pole_shunt.txt")
    with pytest.raises(MeasurementError, match="different frequency sweeps"):
        read_tian_runs(series, CASES / "short_shunt.txt")
    # A transient's file has no frequency scale
    with pytest.raises(MeasurementError, match="missing frequency"):
        read_tian_runs(series, Path(__file__).parent / "cases" / "meas" / "tran_divider.txt")


def test_bad_arrays_fail():
    driver, load = two_pole(FREQUENCY)
    runs = tian_runs(FREQUENCY, driver, OUTPUT_OHMS, load)
    loop_gain = tian_loop_gain(*runs)
    with pytest.raises(MeasurementError, match="points"):
        tian_loop_gain(runs[0][:-1], *runs[1:])
    with pytest.raises(MeasurementError, match="NaN"):
        tian_loop_gain(np.where(FREQUENCY > 1e6, np.nan, runs[0]), *runs[1:])
    with pytest.raises(MeasurementError, match="not finite"):
        # Runs that carry no current give an infinite loop gain
        tian_loop_gain(np.ones(3), np.zeros(3), np.ones(3), np.zeros(3))
    with pytest.raises(MeasurementError, match="points"):
        loop_margin(FREQUENCY[:-1], loop_gain)
    with pytest.raises(MeasurementError, match="not increasing"):
        loop_margin(FREQUENCY[::-1], loop_gain)
    with pytest.raises(MeasurementError, match="NaN"):
        loop_margin(FREQUENCY, np.where(FREQUENCY > 1e9, np.nan, loop_gain))
    with pytest.raises(MeasurementError, match="empty"):
        loop_margin([], [])
