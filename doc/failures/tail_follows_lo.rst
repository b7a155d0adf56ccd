Tail current that follows the LO
================================

Symptom
   The gain bench prints the quad's tail current from an operating point
   with the LO off and as a mean over the transient with it on. With Nx=1
   quad devices and an 800 um tail, ss_cold gave 3.06 mA off and 3.46 mA on,
   against 4 mA intended.

Cause
   The quad's bases sit at vdd less a little, so at ss_cold the emitters, and
   with them the tail's drain, sit near 0.13 V. The LO lifts the emitters on
   each half cycle, and the tail's output conductance at 0.5 um turns that
   into current.

Attempts
   #. Nx=2 quad devices, for about 30 mV less Vbe: 3.16 mA off and 3.62 mA on
      at ss_cold. Kept, because the gain rose by 2 to 3 dB at every corner.
   #. Twice the width in the tail and in the bias block's reference unit, for
      a lower saturation voltage at the same current: 3.21 and 3.83 mA at
      ss_cold and 4.27 and 4.79 mA at tt. Worse, and reverted.

Status
   Open, and listed in ``signoff/pending``. A longer tail, for more output
   resistance at the same saturation voltage, is the next thing to try.
