IF trim that wandered across its range
======================================

Symptom
   Small changes of the IF fixed capacitance moved the IF code from 12 to 14
   and then to 0, while the band stayed near 8 GHz. A later score held every
   corner at code 0.

Cause
   The first score, the lower response at 7.6 and 8.4 GHz against the peak,
   hardly changes from code to code for a damped, flat IF pair, so numerical
   detail chose the code. The second score, the evenness of those two points,
   picked tilted responses at ff. The third score was right but started from
   -1000 while it is counted in hertz, so no code ever beat the start.

Fix
   The trim takes the middle of each code's 1 dB band as the mean frequency of
   the points within 1 dB of the peak, picks the code whose middle lies
   nearest 8 GHz, and starts its best score at -1e30.
