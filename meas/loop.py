"""Loop gain and phase margin from Tian's two injections.

A loop is broken at one node, between a driver side l and a load side r,
by a series voltage source and a shunt current source at the same point:

    vbreak r l dc 0 ac {u}
    iinj 0 r dc 0 ac {1-u}

The series run has u = 1 and the shunt run u = 0. With Vx = v(r) and
Ix = i(vbreak) (the current into r's terminal of the source) in each run,
Tian's formula gives the loop gain with both directions of the loop kept:

    T = -1 / (1 - 1 / (2 (Ix1 Vx2 - Vx1 Ix2) + Vx1 + Ix2))

For a unilateral driver of gain -A, output impedance Zo and a load Zl this
is A Zl / (Zl + Zo), positive at low frequency for negative feedback. The
phase margin is 180 degrees plus the phase of T at a 0 dB crossing, with the
phase unwrapped from the lowest frequency.
"""

from dataclasses import dataclass

import numpy as np

from meas.checks import (
    MeasurementError,
    finite_array,
    positive_number,
    real_array,
    require_increasing,
    require_same_length,
)
from meas.ngspice import read_wrdata

VOLTAGE = "loop_voltage"
CURRENT = "loop_current"
SCALE = "frequency"

# A loop swept from well below its dominant pole sits within this of 0 degrees
LOW_FREQUENCY_PHASE_DEG = 45.0
LEAST_LOW_FREQUENCY_GAIN_DB = 20.0


@dataclass(frozen=True)
class Crossing:
    """One 0 dB crossing of the loop gain: frequency in Hz, phase margin in degrees."""

    frequency: float
    phase_margin_deg: float


@dataclass(frozen=True)
class LoopMargin:
    """Worst phase margin of a loop, at its crossover in Hz, and every crossing."""

    phase_margin_deg: float
    crossover_hz: float
    loop_gain_lf_db: float
    loop_phase_lf_deg: float
    crossings: tuple


def tian_loop_gain(voltage_series, current_series, voltage_shunt, current_shunt):
    """Return T at each point from the series run's and the shunt run's Vx and Ix."""
    # Check the four phasors
    vx1 = _phasor(voltage_series, "series run's voltage")
    ix1 = _phasor(current_series, "series run's current")
    vx2 = _phasor(voltage_shunt, "shunt run's voltage")
    ix2 = _phasor(current_shunt, "shunt run's current")
    for values, name in ((ix1, "series run's current"), (vx2, "shunt run's voltage"),
                         (ix2, "shunt run's current")):
        require_same_length(vx1, values, "series run's voltage", name)

    # Combine the two runs
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        inner = 2.0 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2
        loop_gain = -1.0 / (1.0 - 1.0 / inner)
    if not np.all(np.isfinite(loop_gain)):
        index = int(np.argmin(np.isfinite(loop_gain)))
        raise MeasurementError(
            f"the loop gain is not finite at point {index}: the two runs do not "
            "describe one loop broken at one point")
    return loop_gain


def loop_margin(frequency, loop_gain, least_gain_db=LEAST_LOW_FREQUENCY_GAIN_DB):
    """Return the LoopMargin of a swept loop gain T(f).

    Every 0 dB crossing is interpolated linearly in log frequency, in both
    the gain in dB and the unwrapped phase. The worst margin of all crossings
    and its frequency are returned. Raises MeasurementError when the gain
    never crosses 0 dB, when it still lies above 0 dB at the highest
    frequency, when its low-frequency value is under least_gain_db, when its
    low-frequency phase lies more than 45 degrees from 0 (positive feedback,
    or a sweep that starts above the dominant pole), or on garbled input.
    """
    # Check the sweep
    frequency = real_array(frequency, "frequency")
    loop_gain = finite_array(loop_gain, "loop gain")
    require_same_length(frequency, loop_gain, "frequency", "loop gain")
    require_increasing(frequency, "frequency")
    positive_number(frequency[0], "lowest frequency")
    least_gain_db = float(least_gain_db)
    if np.any(loop_gain == 0):
        raise MeasurementError("the loop gain is zero at some frequency, so it has no phase")

    # Take gain and unwrapped phase
    gain_db = 20.0 * np.log10(np.abs(loop_gain))
    phase_deg = np.degrees(np.unwrap(np.angle(loop_gain)))
    log_frequency = np.log10(frequency)

    # Check the low-frequency end
    lf_db, lf_phase = float(gain_db[0]), float(phase_deg[0])
    if abs(lf_phase) > LOW_FREQUENCY_PHASE_DEG:
        raise MeasurementError(
            f"the loop gain's phase is {lf_phase:.1f} degrees at {frequency[0]:.4g} Hz "
            f"({lf_db:.2f} dB), not near 0: the loop feeds back positively there, "
            "or the sweep starts above its dominant pole")
    if lf_db < least_gain_db:
        raise MeasurementError(
            f"the loop gain is {lf_db:.2f} dB at {frequency[0]:.4g} Hz, under {least_gain_db:g} dB: "
            "no loop is closed through the break")

    # Find every 0 dB crossing
    crossings = []
    above = gain_db > 0
    for index in np.flatnonzero(above[:-1] != above[1:]):
        fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        at = log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])
        phase = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
        crossings.append(Crossing(float(10.0 ** at), float(180.0 + phase)))
    if not crossings:
        raise MeasurementError(
            f"the loop gain never crosses 0 dB between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz "
            f"(least {gain_db.min():.2f} dB)")
    if above[-1]:
        raise MeasurementError(
            f"the loop gain is {gain_db[-1]:.2f} dB at {frequency[-1]:.4g} Hz, above 0 dB: "
            "the sweep ends before the loop's last crossing")

    # Pick the worst crossing
    worst = min(crossings, key=lambda crossing: crossing.phase_margin_deg)
    return LoopMargin(worst.phase_margin_deg, worst.frequency, lf_db, lf_phase, tuple(crossings))


def read_tian_runs(series_path, shunt_path):
    """Return (frequency, T) from the wrdata files of the series and the shunt run.

    Each file holds the complex vectors loop_voltage (Vx) and loop_current
    (Ix) on a frequency scale; both runs must share one sweep.
    """
    series = _read_run(series_path)
    shunt = _read_run(shunt_path)

    # Require one sweep
    frequency = series[SCALE]
    if shunt[SCALE].size != frequency.size or not np.allclose(
            shunt[SCALE], frequency, rtol=1e-9, atol=0.0):
        raise MeasurementError(
            f"{series_path} and {shunt_path} hold different frequency sweeps "
            f"({frequency.size} and {shunt[SCALE].size} points)")
    loop_gain = tian_loop_gain(series[VOLTAGE], series[CURRENT], shunt[VOLTAGE], shunt[CURRENT])
    return frequency, loop_gain


def _read_run(path):
    """Return one run's frequency, loop_voltage and loop_current."""
    vectors = read_wrdata(path)
    missing = [name for name in (SCALE, VOLTAGE, CURRENT) if name not in vectors]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    frequency = real_array(np.real(vectors[SCALE]), f"{path}: frequency")
    require_increasing(frequency, f"{path}: frequency")
    for name in (VOLTAGE, CURRENT):
        if not np.iscomplexobj(vectors[name]):
            raise MeasurementError(f"{path}: {name} is real; write the AC run's complex vector")
    return {SCALE: frequency, VOLTAGE: vectors[VOLTAGE], CURRENT: vectors[CURRENT]}


def _phasor(values, name):
    """Return values as a one-dimensional finite complex array."""
    return finite_array(values, name).astype(complex)
