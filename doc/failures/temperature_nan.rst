NaN in the temperature limiting function
========================================

Symptom
   Every ngspice log prints "The temperature limiting function received NaN"
   once, before the first operating point.

Cause
   The npn13G2 model has self-heating on. At exactly zero bias its
   dissipation is zero, and the self-heating temperature limit receives a
   0/0 on the first Newton iteration, which starts every node at 0 V. A
   single npn13G2 at Vbe = Vce = 0 prints the message, and the same device
   at Vbe = 0.85 V does not. The operating point then converges normally and
   the device's currents are finite.

Effect on the figures
   None found. The message appears once per run, at the start, and every
   figure is taken from a converged operating point or a transient after it.
   The resistor-model warnings of the hot corners come from the rppd model's
   voltage limit check (vmax) during the same first iterations.
