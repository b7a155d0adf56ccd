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

   #. A replica loop (third attempt, kept). One tail finger, ``Mreplica`` in
      dufband_quad, runs at the quad's own emitter voltage: a replica pair of
      npn13G2 on the quad's bases sets its drain, and a 640 ohm rppd drops the
      Vbe that the replica saves at a tenth of the quad's current density. The
      bias block forces 100 uA through it with a PMOS source into the replica
      collectors and drives its gate, and the 40-finger tail's gate, from a
      source follower. The tail's reference now comes from iref through MOS
      alone. On the schematic prototype, with the LO off and on, the tail
      carried 4.30 and 4.24 mA at tt, 4.06 and 3.92 mA at ss, 3.88 and
      3.78 mA at ss_cold and 4.65 and 4.58 mA at ff. On the extracted core
      (the gain bench of the whole CI run, at 28 and 41 GHz) it carries 4.30
      and 4.26 mA at tt, 4.04 and 4.04 mA at ss, 3.88 and 3.80 mA at ss_cold
      and 4.62 and 4.61 mA at ff. The LO now moves it by 0 to 2 % instead of
      9 to 15 %, but with the LO on at ss_cold it is 11.6 % under its typical
      value, against the 10 % that the case asks for. Under mismatch
      (``make mismatch``, 24 samples at tt) its sigma is 2.0 %, inside the
      5 % that the case asks for.

Status
   Open after three attempts, and listed in ``signoff/pending`` with the
   figures of the last. The remaining spread is the tail's own drain
   voltage: at ss_cold it runs at 0.17 V with the LO off and 0.25 V with it
   on, where its current still depends on the drain.
