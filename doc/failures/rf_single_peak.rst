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
   the range. The sweep now shows two peaks about 1.4 apart, code 0 puts the
   upper peak near 45 GHz and code 15 puts the lower peak near 23 GHz at tt.
