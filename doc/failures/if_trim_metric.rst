IF trim that wandered across its range
======================================

Symptom
   Small changes of the IF fixed capacitance moved the IF code from 12 to 14
   and then to 0, while the band stayed near 8 GHz.

Cause
   The trim scored each code by its lower response at 7.6 and 8.4 GHz against
   its own peak. With the damped, flat IF pair that score hardly changes from
   code to code, so numerical detail chose the code.

Fix
   The trim picks the code whose response is most even at 7.6 and 8.4 GHz,
   which is what centring on 8 GHz means for this response.
