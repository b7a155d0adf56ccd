IF pair with merged or split peaks
==================================

Symptom
   The IF injection first showed a single narrow peak (0.55 GHz wide at
   1 dB), and once corrected, two peaks with a dip of more than 1 dB between
   them.

Cause
   The winding capacitance joined like-dotted ends, so it loaded only the
   out-of-phase mode and pulled the two peaks together. Across opposite-dotted
   ends it loads the lower peak alone, as the paper's equation 7 has it, but
   at Q 11 the equalised peaks then split too far for a 1 dB band.

Fix
   The winding capacitance (40 fF) joins opposite-dotted ends in the coil
   model, and a 1.2 kohm rppd across each winding (one in dufband_quad, one in
   dufband_ifarray) damps the pair. The centred 1 dB band is 1.5 GHz at tt for
   about 4 dB less transimpedance than the undamped pair.
