Tail loop ringing after the LO starts
=====================================

Symptom
   The gain bench reads its DFT window 3 to 7 ns after an operating point
   with the LO off. A 24 ns run at ss_cold and 28 GHz showed the quad's tail
   current ringing once the LO starts: averaged over 2 ns windows it read
   4.28, 3.94, 3.70, 3.63, 3.69, 3.77 and 3.82 mA in the windows that end at
   3, 5, 7, 9, 11, 13 and 15 ns, and settled at 3.80 mA after about 20 ns.
   The gain moved with it by up to 0.05 dB. The bench's 4 ns window from 3 to
   7 ns averaged the ringing to within 0.3 % of the settled tail by chance,
   so a shorter run could not be checked against it.

Cause
   The LO lifts the quad's emitters, and with them the tail's drain, so the
   tail's current steps up by its output conductance when the LO starts. The
   replica loop corrects it through the source follower ``Mfollower``, which
   drives the 800 um tail's gate (about 3.6 pF) through ``Rtail_filter``. At
   25 uA from ``Mcopy_follower`` (5u/2u) the follower's output pole sat below
   the loop's crossover, so the loop rang.

Fix
   ``Mcopy_follower`` is two copy units (20u/2u), so the follower runs at the
   100 uA of every other copy and its pole moves four times higher. The same
   24 ns run with that follower settles the tail to within 0.5 % by 5 ns and
   0.2 % by 9 ns, with the gain within 0.013 dB of its settled value by 5 ns.
   The tail settles about 1.8 % lower, because the follower's larger
   gate-to-source voltage raises the replica's collectors and lowers the
   loop's PMOS source current; ``Mloop_cascode`` now holds the loop diode's
   drain near the copy's and more than restores it
   (``doc/failures/tail_follows_lo.rst``). The gain bench now takes one
   2 ns window after 3 ns, which ``doc/records/step_study.txt`` sets against
   a settled run.

   These two runs used the extracted core with its parallel MOS fingers
   merged by hand into single instances (electrically the same), a 1 ps
   step, and the deck of ``benches/gain.sp`` as it stood before the step
   study; they were not committed.
