SSB noise figure over 16 dB at the slow corner
==============================================

Symptom
   The model's SSB noise figure at 28 GHz, an estimate from ``.noise``, is
   18.1 dB at ss (85 C, 1.08 V), against the 16 dB of row nf_28; it is
   15.7 dB at tt, 15.3 dB at ss_cold and 13.2 dB at ff. The quad makes three quarters of the noise factor: its
   equivalent noise current at the IF primary is 7.4e-22 A^2/Hz at every
   corner, against 2.8e-23 A^2/Hz that the source gives at tt.

Cause
   The RF resonator's secondary joins the two pairs' emitters through about
   3.4 ohm at 8 GHz. Whatever the LO phase, the two devices that are on
   (Q1 and Q4, or Q2 and Q3) then pass most of their collector shot noise to
   the IF around that loop, where a tail sink alone would hold it. The
   ``.noise`` runs at 16 frozen phases show it: Q1 and Q4 make 80 % of the
   output noise at phase 0, and all four devices make 81 % at the balanced
   phase. At ss the gain is 2.4 dB lower than at tt, so the same noise
   current weighs 1.7 times as much.

Attempts
   Each ran the model bench's block runs at ss on the extracted core, with
   the change made in a scratch copy of the netlists, and read the model's
   figure at its own trim (RF code 3, IF code 4). They ran with the first
   model, whose quad conversion came from frozen phases alone and which
   read 17.9 dB at ss for the design as it stands (18.1 dB now):

   1. The quad's tail at 62.5 % (six of the sixteen loop-copy fingers
      dropped, 2.7 mA): the quad's noise fell by a third, but the gain fell
      0.76 dB with the quad's higher input resistance, so the figure went
      from 17.9 to 17.4 dB.
   2. An IF trap at the secondary's centre tap, 5 pF across 80 pH with Q 10
      at 8 GHz, the tail fed from the inductor's middle: the quad's noise
      fell from 7.4e-22 to 4.9e-22 A^2/Hz, and the figure to 16.6 dB with
      the gain taken as unchanged. The trap's own loss gives 7 % of the
      output noise, and at the balanced phase the noise does not move.
   3. Both, with the trap's Q raised to 20: 3.3e-22 A^2/Hz and 16.3 dB, with
      the gain of attempt 1, because the trap is not in the model's
      resonator.

   None reaches 16 dB at ss, and each changes the resonator that every
   other row rests on, so none is in the design. The row stands in
   ``signoff/pending`` with its figures.

What would meet it
   The balanced-phase noise needs a faster LO edge at the bases than the
   0.15 to 0.2 V a side that the headroom at ss_cold allows, and the
   switched-phase noise needs a high impedance between the pairs' emitters
   at the IF that costs nothing at RF. Both change the architecture and
   need its review.
