"""Output intercept from two tones."""

import os
import sys

from report import figure, read, trim_report

from meas.intercept import oip3_dbm, tone_levels_dbm, two_tone_phasors

# Check the arguments
floor = sys.argv[1:] == ["--floor"]
if sys.argv[1:] not in ([], ["--floor"]):
    sys.exit(f"oip3_post: unknown arguments {sys.argv[1:]}; the one option is --floor")

# Report the trim
trim_report(float(os.environ["SIGNOFF_RF_GHZ"]))

# Measure the tones at 8.0 and 8.1 GHz over one 10 ns period of their grid
# With --floor the run has both tones off, and only the bins' levels mean anything.
run = read("oip3.txt")
phasors = two_tone_phasors(run["time"], run["v(if_out)"], 8.0e9, 8.1e9, 0.1e9, 1)
levels = tone_levels_dbm(*phasors)
figure("tone_lower_dbm", levels.tone_lower_dbm, "%.3f")
figure("tone_upper_dbm", levels.tone_upper_dbm, "%.3f")
figure("product_lower_dbm", levels.product_lower_dbm, "%.3f")
figure("product_upper_dbm", levels.product_upper_dbm, "%.3f")
if not floor:
    result = oip3_dbm(*phasors)
    figure("oip3_lower_dbm", result.lower_dbm)
    figure("oip3_upper_dbm", result.upper_dbm)
    figure("oip3_dbm", result.oip3_dbm)
