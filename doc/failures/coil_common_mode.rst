Coil models without common mode
===============================

Symptom
   The halves of each winding were uncoupled, and each primary half coupled
   only to the same-side secondary half. Common mode passed between windings
   like the signal, and the quad's 2LO common mode at its collectors was
   whatever that model made of it.

Cause
   The model was written for the differential half circuit alone.

Fix
   Every winding's halves are coupled with ``coil_kh`` = 0.5, and each half
   couples to both halves of the other winding with equal and opposite
   coefficients, so the coupling between windings cancels for common mode.
   Each half's self-inductance and each cross coefficient are scaled so that
   the differential inductance, k and Q are the same as before. With the
   halves coupled, the IF primary's common mode resonates lower, near 2LO, so
   the quad's collectors now have a common-mode path: the 265 fF that tuned
   the IF primary across its ends is drawn as two 530 fF capacitors from each
   collector to vss, which presents the same capacitance to the differential
   signal and about 7.5 ohm to 40 GHz of common mode. The gain bench prints
   the LO and 2LO at ``if_out`` and the least collector-to-base voltage of
   the quad: -0.18 V at tt and 28 GHz and at ss_cold and 41 GHz on the
   schematic, with the 2LO at -54 and -58 dBm, 27 dB below the IF tone.
