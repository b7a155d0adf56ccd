Gm stage Rollett K below one
============================

Symptom
   Bench ``rollett`` gave K = -0.90 and mu = 0.96 at tt: |S22| of the Gm
   stage's differential output stood at 1.00 to 1.01 from 4 to 60 GHz.

Cause
   A common-base output is nearly lossless, so a small negative conductance
   from Cbc feedback at the top of the band is enough to make the two-port
   potentially unstable with some passive load, although the RF resonator's
   own loss hides it in the mixer.

Fix
   A 3 kohm rppd across the collectors. K is at least 1.2 at ff and 1.6 at
   tt; the conversion gain moved by less than 0.3 dB. Base resistors of 30 and
   80 ohm did not lift K above 0.3.

Crossing
   The fast-HBT slow-passive crossing on the extracted Gm stage gave K 0.953
   at 60 GHz (``make crossings``), because the slow rppd raises the
   collector resistor and with it the stage's output Q. The resistor went
   from 3 to 2.2 kohm (l 11.2 to 8 um). K was then 1.52 at that crossing and
   1.41 at ff, its least at the locked corners, and the gain at 26 GHz at
   ss was -3.14 dB on the extracted core. That bench lacked the core's
   routes; ``gm_routes_stability.rst`` gives what they showed.
