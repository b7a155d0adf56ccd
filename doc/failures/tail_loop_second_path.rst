Tail loop gain refused at ss when broken at vg_loop
===================================================

Symptom
   Bench ``tail_loop`` broken at ``vg_loop``, at the quad's pin, gave a loop
   gain of 54.6 dB at -179.8 degrees at 1 kHz at ss, and its post script
   refused it as positive feedback. At tt, ss_cold and ff the same break gave
   69 to 76 degrees of margin.

Cause
   A second path closes on the bias side of that break. The tail's gate
   ``vg_tail`` sets the quad's current, and with it the base current that
   flows through the quad's base resistors; the replica pair shares those
   bases, so its emitters and the replica finger's drain move, and the pair's
   collector current moves ``tail_sense``, which the follower takes back to
   ``vg_loop`` and ``vg_tail``. That path feeds back positively. Its own gain
   at low frequency, found by comparing the two breaks, is about 1.1 at ss and
   0.2 to 0.7 at the other corners, so at ss the loop broken at ``vg_loop``
   has a right-half-plane pole in its open loop and no phase margin can be
   read from its Bode plot.

Fix
   Row tail_loop_margin breaks the loop at ``tail_sense``, at the quad's pin,
   through which both paths pass, with the bias side keeping ``Cloop``, the
   follower, ``Rtail_filter`` and the tail's gate as its load. The closed loop
   is stable there at every corner (69.7 degrees at ss). The break at
   ``vg_loop`` stays as the cross-check of ``make tail-loop-crosscheck``,
   which agrees within 0.6 degrees where it gives a figure
   (``doc/records/tail_loop_crosscheck.txt``).
