"""Model parameters from the block runs.

The real-number model (model/dufband_mixer.sv) takes each block as a few
numbers that AC runs of the block in place give: the admittance of each coil
port, split into its base value and one step for each bit of the code; the
Gm stage's short-circuit output current per volt of source; the quad's
conversion from LO phases frozen over one period; the buffer's gain. The
functions below turn the runs' phasors into those numbers, and refuse
anything that a wrong run would give.
"""

import numpy as np

from meas.checks import MeasurementError

CODES = (0, 1, 2, 4, 8)
CHECK_CODE = 15


def admittance(impedance):
    """Return the admittance of a port from its impedance under a 1 A test current.

    Raises MeasurementError on a zero, NaN or infinite impedance.
    """
    z = np.asarray(impedance, dtype=complex)
    if z.size == 0 or not np.all(np.isfinite(z)) or np.any(z == 0):
        raise MeasurementError("port impedance is empty, zero or not finite")
    return 1.0 / z


def bit_steps(by_code):
    """Return a port's base admittance and one step for each bit, with the code-15 error.

    by_code maps each code of CODES and CHECK_CODE to an array of
    admittances over frequency. The base is code 0, and each step is
    code 2^bit minus code 0. The error is the largest relative difference
    between code 15 as measured and as the base plus all four steps give it.
    """
    missing = [code for code in CODES + (CHECK_CODE,) if code not in by_code]
    if missing:
        raise MeasurementError(f"no port run for codes {missing}")
    base = np.asarray(by_code[0], dtype=complex)
    steps = [np.asarray(by_code[1 << bit], dtype=complex) - base for bit in range(4)]
    if any(step.shape != base.shape for step in steps):
        raise MeasurementError("port runs of different lengths")

    # Compare the full code with the sum of its bits
    predicted = base + sum(steps)
    measured = np.asarray(by_code[CHECK_CODE], dtype=complex)
    error = float(np.max(np.abs(predicted - measured) / np.abs(measured)))
    return base, steps, error


def conductance_capacitance(y, frequency_hz):
    """Return the conductance in mS and the capacitance in fF of an admittance."""
    y = np.asarray(y, dtype=complex)
    f = np.asarray(frequency_hz, dtype=float)
    if np.any(f <= 0):
        raise MeasurementError("frequency must be positive")
    return y.real * 1e3, y.imag / (2 * np.pi * f) * 1e15


def lo_phases(count):
    """Return the LO phases in radians of count points equally spaced over one period."""
    if count < 4:
        raise MeasurementError(f"{count} LO phases are too few to resolve the fundamental")
    return 2 * np.pi * np.arange(count) / count


def first_half_phases(count):
    """Return the phase indices 0 to count/2, which are all a frozen run needs.

    A frozen run forces the quad's bases by the cosine of its phase alone,
    and cos(2 pi k / N) = cos(2 pi (N - k) / N), so phase N - k repeats
    phase k. Raises MeasurementError unless count is even and at least 4.
    """
    lo_phases(count)
    if count % 2:
        raise MeasurementError(f"{count} LO phases are odd; the half period needs an even count")
    return list(range(count // 2 + 1))


def mirror_phases(values, count):
    """Return count per-phase values from those of phases 0 to count/2.

    The value of phase count - k is that of phase k (see first_half_phases).
    Raises MeasurementError on a count that first_half_phases refuses or on
    a list that does not hold count/2 + 1 values.
    """
    half = first_half_phases(count)
    values = list(values)
    if len(values) != len(half):
        raise MeasurementError(f"{len(values)} values for {count} phases; expected {len(half)}")
    return values + values[-2:0:-1]


def commutation(transfer_by_phase):
    """Return the quad's conversion, IF current per volt of RF, from frozen LO phases.

    transfer_by_phase holds, for phases equally spaced in time over one LO
    period, the quad's output current per volt across its emitters, each
    from an AC run at the RF frequency with the LO frozen at that phase and
    the base at its rest value plus the LO's amplitude times the cosine of
    the phase. The IF output is the component one LO harmonic below the RF,
    so the conversion is the magnitude of the mean of transfer times
    exp(j phase). Equal weights suit phases equally spaced in time. A hard
    switch of transfer g gives 2 g / pi.
    """
    s = np.asarray(transfer_by_phase, dtype=complex)
    if s.ndim != 1 or not np.all(np.isfinite(s)):
        raise MeasurementError("quad transfers must be one finite value a phase")
    phase = lo_phases(s.size)
    return float(abs(np.mean(s * np.exp(1j * phase))))


def phase_mean(values_by_phase):
    """Return the time average over one LO period of values at equally spaced phases."""
    v = np.asarray(values_by_phase)
    lo_phases(v.size)
    if not np.all(np.isfinite(v)):
        raise MeasurementError("phase values must be finite")
    return np.mean(v)


def endpoints(frequency_hz, values, start_hz, stop_hz):
    """Return the values at the two frequencies that bound a band, which the run must hold."""
    f = np.asarray(frequency_hz, dtype=float)
    v = np.asarray(values)
    picked = []
    for target in (start_hz, stop_hz):
        index = int(np.argmin(np.abs(f - target)))
        if abs(f[index] - target) > 1e-6 * target:
            raise MeasurementError(f"run holds no point at {target / 1e9:g} GHz")
        picked.append(v[index])
    return picked


def transient_conversion(t, v_sec, i_if, drive_peak, rf_hz, if_hz, grid_hz, periods):
    """Return the quad's conversion and its RF admittance under the LO, from a transient.

    The run drives a sine current of drive_peak amperes at rf_hz into the
    secondary's terminals, drive_peak sin(2 pi rf_hz t), with the LO on and
    the collectors shorted at the IF. The conversion is the IF current's
    amplitude at if_hz over the RF voltage's amplitude across the emitters;
    the admittance is the drive's phasor over the RF voltage's phasor, both
    from DFTs over the last whole periods of the grid.
    """
    from meas.tone import tone_phasor

    v = tone_phasor(t, v_sec, rf_hz, grid_hz, periods)
    i = tone_phasor(t, i_if, if_hz, grid_hz, periods)
    if not np.isfinite(abs(v)) or abs(v) == 0 or not np.isfinite(abs(i)):
        raise MeasurementError("the quad's transient holds no RF voltage across its emitters")
    if drive_peak <= 0:
        raise MeasurementError("the RF drive must be a positive amplitude")
    drive = -1j * drive_peak
    return abs(i) / abs(v), drive / v
