RF resonator with one peak
==========================

Symptom
   With the quad on the secondary and a step-down of four, the RF sweep
   showed one broad peak for every code, and code 15 reached only 27 GHz.

Cause
   The quad loads each secondary end with about 45 ohm. At a quarter of the
   primary's inductance the secondary's loaded Q sits near 1/k, so the two
   peaks of the coupled pair merged. The banks also had no fixed
   capacitance, so the capacitance ratio between the windings was wrong at
   low codes.

Fix
   xfmr_rf steps down by six, the secondary carries six times the primary's
   capacitance, and fixed caps on both windings set code 0 above the top of
   the range. With Nx=1 quad devices the sweep showed two peaks about 1.4
   apart, code 0 put the upper peak near 45 GHz and code 15 the lower peak
   near 23 GHz at tt. With the later Nx=2 quad the upper peak is a broad lobe
   at most corners (a separate maximum only at ss): at code 0 and tt the
   response stays within 3 dB of its peak from 32 to 46 GHz.
