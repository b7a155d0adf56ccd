Tail current short by 14 %
==========================

Symptom
   With a plain diode-connected reference, the quad's tail carried 1.72 mA
   at tt instead of 2 mA.

Cause
   The tail runs with about 0.2 V across it, because the quad's bases sit at
   vdd and its Vbe takes the rest at the slow cold corner. A short-channel
   reference diode sits at 0.4 V, and the unit's current depends strongly on
   its drain voltage there.

Fix
   The reference unit in dufband_bias has a 1.77 kohm rppd in its drain, with
   the gate at the top of the resistor, so it runs at about 0.21 V like the
   tail. At ss_cold the tail still sits lower than that, so its current
   depends on the LO there (see ``signoff/pending``).
