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
   near 23 GHz at tt. With the later Nx=2 quad the upper mode became a broad
   lobe. An earlier version of this note said that code 0 stayed within 3 dB
   of its peak up to 46 GHz at tt; the trim's own sweep was 4.1 dB down
   there.

Skirt as measured on the drawn core
   With the core drawn and the RF array's fixed capacitance lowered for its
   wiring, code 0 at tt shows two peaks again, at 32.5 and 42.0 GHz. From
   the trim sweep of the gain bench at 41 GHz (``make gain-sweep``) it is
   1.4 dB under its peak at 37 GHz, 1.3 dB at 41 GHz, 1.6 dB at 43.5 GHz and
   4.8 dB at 46 GHz. At ss, in the trim of one gain run at 41 GHz, the upper
   peak sits at 41.25 GHz, and the response
   is 1.7 dB under the lower peak at 41 GHz and 3.4 dB at 43.5 GHz. The high
   range runs on code 0 at every frequency and corner.
