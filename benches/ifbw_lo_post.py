"""Conversion gain at one IF of the LO-stepped sweep."""

import os

from report import figure, read

from meas.gain import conversion_gain_db
from meas.tone import tone_phasor

# Take the IF tone over one period of a 0.2 GHz grid
if_hz = float(os.environ["SIGNOFF_IF_GHZ"]) * 1e9
run = read("ifbw_lo.txt")
vout = abs(tone_phasor(run["time"], run["v(if_out)"], if_hz, 0.2e9, 1))
figure("lo_gain_db", conversion_gain_db(vout, float(run["vs"][-1])))
