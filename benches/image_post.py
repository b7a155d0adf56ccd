"""Image rejection and LO leakage from the two IF transients."""

import os
import sys

from report import figure, read, trim_report

from meas import MeasurementError
from meas.gain import conversion_gain_db, image_rejection_db, tone_dbm
from meas.tone import tone_phasor

IF_HZ = 8e9
GRID_HZ = 0.5e9
PERIODS = 2

# Report the trim that both runs share
rf_ghz = float(os.environ["SIGNOFF_RF_GHZ"])
trim_report(rf_ghz)

# Read both transients
main = read("image_main.txt")
image = read("image_tone.txt")
vs_peak = float(main["vs"][-1])
if float(image["vs"][-1]) != vs_peak:
    sys.exit(f"image_post: the image tone's source {image['vs'][-1]!r} V differs from the RF tone's {vs_peak!r} V")

# Take the 8 GHz tone of each run over whole periods of the common grid
# The image sits at RF - 16 GHz, a whole multiple of the grid at 26 and 41 GHz.
try:
    vout = abs(tone_phasor(main["time"], main["v(if_out)"], IF_HZ, GRID_HZ, PERIODS))
    image_vout = abs(tone_phasor(image["time"], image["v(if_out)"], IF_HZ, GRID_HZ, PERIODS))
    figure("gain_db", conversion_gain_db(vout, vs_peak))
    figure("image_gain_db", conversion_gain_db(image_vout, vs_peak))
    figure("image_rejection_db", image_rejection_db(vout, image_vout))

    # Report the LO and 2LO leaking to the IF port, as the gain bench does
    lo_hz = rf_ghz * 1e9 - IF_HZ
    for name, f in (("lo_if_dbm", lo_hz), ("lo2_if_dbm", 2 * lo_hz)):
        figure(name, tone_dbm(tone_phasor(main["time"], main["v(if_out)"], f, GRID_HZ / PERIODS, 1)))
except MeasurementError as error:
    sys.exit(f"image_post: {error}")
