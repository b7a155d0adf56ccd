Bench reference 10 % short
==========================

Symptom
   The wake bench read 90.4 uA in the iref branch at tt and 87.9 to 90.2 uA
   at the other corners, where the pin table asks for 100 uA.

Cause
   The bench's PMOS mirror had its diode at one Vsd and its output at the
   supply less the pin's Vbe, so the two devices sat at different drain
   voltages.

Fix
   ``benches/reference.spice`` is now a wide-swing cascode mirror. A 2 kohm
   resistor between the cascode gates and the mirror gates holds both mirror
   drains 0.2 V below the bench rail. A DC sweep of the pin from 0 to 0.9 V
   at tt, ss and ff (27, -40 and 85 C) gives 100.0 to 100.3 uA from 0 to
   0.70 V, within 1 % at every corner. The macro's iref pin now sits on an
   NMOS diode at 0.40 to 0.53 V, inside that range. The gain and wake benches
   print ``iref_ua``.
