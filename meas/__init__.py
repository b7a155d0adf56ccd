"""Mixer measurement package.

The bench post scripts import the functions from the modules: ngspice,
tone, gain, bandwidth, intercept, stability, loop, settling, noise, model and datasheet.
"""

from meas.checks import MeasurementError

__all__ = ["MeasurementError"]
