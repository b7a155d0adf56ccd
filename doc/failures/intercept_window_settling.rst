Intercept read before the loops settle
======================================

Symptom
   Bench oip3 read +10.6 dBm on its lower side and +2.83 dBm on its upper
   side 3 ns after the LO started, with gear at 2 pi f h = 0.13. Read later,
   the lower side fell to about +3 dBm, and under the trapezoidal rule each
   side still moved by up to 0.3 dB with the run's length.

Cause
   Two things, both in the product bins 64 dB under the tones. The bias loops
   settle for more than 20 ns after the LO starts, and a 10 ns window on the
   100 MHz grid turns a drift of a few hundredths of a percent into a line in
   those bins; read over a 60 ns run, the figure swung with a 10 ns period as
   the window moved and came within 0.1 dB of its final value from 22 ns on.
   The DFT also resampled the window onto a grid close to ngspice's own
   steps, so the linear interpolation's error on the tones drifted across the
   window and leaked into the neighbouring bins, about 27 dB under the
   products.

Fix
   ``meas/intercept.py`` resamples the window sixteen times finer than the
   record, within 0.003 dB of an exact integral of it, and its tests hold a
   record of the old spacing to 0.01 dB. The bench reads its window 25 ns
   after the LO starts, with the trapezoidal rule at 2 pi f h = 0.13, within
   0.01 dB of a run at half the step and within 0.05 dB of one read after
   35 ns (``doc/records/step_study.txt``). Gear at that step read the two
   sides 1.8 dB high and 1.0 dB low after 15 ns.
