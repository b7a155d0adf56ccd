"""Phase margin of the tail's replica loop."""

import sys

from report import figure, run_folder

from meas import MeasurementError
from meas.loop import loop_margin, read_tian_runs

MHZ = 1e6

# Combine the series and the shunt run
folder = run_folder()
try:
    frequency, loop_gain = read_tian_runs(folder / "tail_loop_series.txt", folder / "tail_loop_shunt.txt")
    margin = loop_margin(frequency, loop_gain)
except MeasurementError as error:
    sys.exit(f"tail_loop: {error}")

# Report every crossing, then the worst
print(f"tail_loop: {frequency.size} points, {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
      f"low-frequency phase {margin.loop_phase_lf_deg:.2f} degrees", flush=True)
for crossing in margin.crossings:
    print(f"tail_loop: 0 dB at {crossing.frequency / MHZ:.4g} MHz, "
          f"margin {crossing.phase_margin_deg:.2f} degrees", flush=True)
figure("phase_margin_deg", margin.phase_margin_deg)
figure("crossover_mhz", margin.crossover_hz / MHZ)
figure("loop_gain_lf_db", margin.loop_gain_lf_db)
