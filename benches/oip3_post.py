"""Output intercept from two tones."""

import os

from report import figure, read, trim_report

from meas.intercept import two_tone_oip3_dbm

# Report the trim
trim_report(float(os.environ["SIGNOFF_RF_GHZ"]))

# Measure the tones at 8.0 and 8.1 GHz over one 10 ns period of their grid
run = read("oip3.txt")
result = two_tone_oip3_dbm(run["time"], run["v(if_out)"], 8.0e9, 8.1e9, 0.1e9, 1)
figure("oip3_lower_dbm", result.lower_dbm)
figure("oip3_upper_dbm", result.upper_dbm)
figure("oip3_dbm", result.oip3_dbm)
