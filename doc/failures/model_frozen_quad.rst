Model gain high in the high range
=================================

Symptom
   The first model, with the quad's conversion taken from 16 frozen LO
   phases alone, agreed with the transistors within 0.3 dB across the low
   range at tt, but read 1.8 dB high at 37 GHz and 3.2 dB high at 43.5 GHz
   against ``doc/records/gain_sweep_tt.txt``.

Cause
   Frozen phases treat the quad as quasi-static: each phase is an operating
   point. With a 29 to 35.5 GHz LO the pairs' switching has a delay and a
   charge that an operating point does not hold. A transient of the quad
   block at 41 GHz gave 10.5 mS of conversion, and the frozen phases 15.0 mS,
   2.7 dB more.

Fix
   The model bench runs one transient of the quad block in each range (27
   and 40 GHz), with its LO, its bias and xfmr_rf's secondary with the drawn
   array, and scales the frozen phases' conversion to it. The frozen phases
   still give its slope across the range, and the noise estimate still
   rests on them, because ngspice has no periodic noise analysis.
