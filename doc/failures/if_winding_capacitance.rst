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
   The winding capacitance joins opposite-dotted ends in the coil model, at
   25 fF, and a 2.2 kohm rppd across each winding (one in dufband_quad, one in
   dufband_ifarray) damps the pair. With 40 fF and 2.2 kohm the dip reached
   1.25 dB at tt; with 40 fF and 1.2 kohm the band was flat but the IF
   transimpedance was about 2 dB lower.
