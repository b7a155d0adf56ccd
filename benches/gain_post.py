"""Conversion gain from the IF transient."""

import os

import numpy as np

from report import figure, read, trim_report

from meas.gain import conversion_gain_db, supply_power_mw, tone_dbm
from meas.tone import tone_phasor

IF_HZ = 8e9
PERIODS = 1

# Report the trim
rf_ghz = float(os.environ["SIGNOFF_RF_GHZ"])
trim_report(rf_ghz)

# Read the transient
run = read("gain.txt")
t = run["time"]
vs_peak = float(run["vs"][-1])
vdd = float(run["vsup"][-1])

# Take the DFT grid from the window that the deck ran
# Every tone of the run lies on the grid whose one period is that window.
grid_hz = 1.0 / float(run["window"][-1])

# Take the 8 GHz tone over whole periods of the common grid
vout = abs(tone_phasor(t, run["v(if_out)"], IF_HZ, grid_hz, PERIODS))
figure("vout_mv", vout * 1e3)
figure("gain_db", conversion_gain_db(vout, vs_peak))
figure("p_mw", supply_power_mw(t, run["isupply"], vdd, grid_hz, PERIODS))

# Report the quad's tail current with the LO on
window = t >= t[-1] - PERIODS / grid_hz
figure("tail_lo_on_ma", float(np.mean(run["itail"][window])) * 1e3)

# Report the LO and 2LO leaking to the IF port
lo_hz = rf_ghz * 1e9 - IF_HZ
for name, f in (("lo_if_dbm", lo_hz), ("lo2_if_dbm", 2 * lo_hz)):
    figure(name, tone_dbm(tone_phasor(t, run["v(if_out)"], f, grid_hz, PERIODS)))

# Report the quad's least collector-to-base voltage
vcb = np.vstack([run[name][window] for name in ("vcb1", "vcb2", "vcb3", "vcb4")])
figure("quad_vcb_min_v", float(vcb.min()))
