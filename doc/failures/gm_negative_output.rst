Gm stage with a negative output resistance
==========================================

Symptom
   In the first AC runs of the core, the RF resonator's secondary showed
   17 dB more current gain than the coupled-resonator equations allow, and
   the collectors of the Gm pair measured a negative differential resistance
   above 30 GHz.

Cause
   The base winding of xfmr_gm was as large as the emitter winding
   (0.45 nH). A common-base stage with that much inductance in its base
   feeds back through Cbc and presents a negative resistance at its
   collector, which the primary tank then regenerated.

Fix
   The base winding is 0.15 nH at k = 0.6 against a 0.45 nH emitter winding,
   which keeps a gm boost of about 1.35 and a positive output resistance to
   60 GHz. Bench ``rollett`` now guards this at every corner.
