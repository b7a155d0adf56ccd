Conversion gain short at the slow hot corner
============================================

Symptom
   At ss (1.08 V, 85 C) gain_26 came out at -6.1 dB and gain_41 at -7.1 dB,
   while tt gave -2.6 and -4.3 dB.

Cause
   Stage by stage, the RF secondary lost 1.2 dB against tt but the IF primary
   lost 3.5 dB, with the same LO swing at the quad's bases and the same IF
   transimpedance. The quad took less current from the secondary: its tail
   carried 2.0 mA with the LO on against 2.19 mA at tt, and each emitter's re
   is about 19 % higher at 85 C.

Fix
   The tail is 800 um wide and carries 4 mA at tt (40 units of the bias
   block's reference). With the IF damping raised to 2.2 kohm, ss gave -4.3 dB
   at 26 GHz and -4.9 dB at 41 GHz. Nx=2 quad devices then added 2 to 3 dB at
   every corner.
