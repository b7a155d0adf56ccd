IF buffer oscillating near 90 GHz
=================================

Symptom
   The first gain run on the drawn arrays, at ss_cold and 41 GHz, showed
   350 mV peak to peak at ``if_out`` after 3 ns, growing from nothing, at
   90.3 GHz, and the supply current rose by 4 mA. The same run on the
   schematic did not oscillate.

Cause
   The IF buffer's source follower presents a negative input resistance at
   high frequency, because its source drives a capacitive load. Its gate is
   AC-coupled through 1 pF to the IF secondary, so at 90 GHz it sees the
   core's 10 pH IF routes and the drawn array's capacitance as a series
   resonator. With the estimated route inductance set to zero the
   oscillation stopped, and so it did with a gate stopper.

Fix
   ``Rstop``, an rppd of about 40 ohm, sits between the coupling capacitor
   and the follower gate. With the follower's bootstrapped gate capacitance
   it adds a pole far above 8 GHz, and it damps the 90 GHz loop. The same
   run then showed 5 mV peak to peak and the expected supply current.
